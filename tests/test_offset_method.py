# ============================================================================
# test_offset_method.py: bench tau of sync2_1 against the offset method
# ============================================================================
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from dimple_sync import metastability as ms
from dimple_sync.schematics import xschem_netlist

ROOT      = Path(__file__).resolve().parent.parent
CELL      = "sky130_ds_sc_7t__sync2_1"
CORNER    = "tt"
AGREEMENT = 0.30

# Comparisons that miss, kept in as listed misses with the figures of their run
LISTED_MISSES = {
    "s1": "listed miss: on f38573d the short-pulse slope was 19.71 ps against the bench's 31.25 ps "
          "(-36.9 %). When CLK falls, the first slave's node has not settled near its balance, and the "
          "master, open again, is driven by D while the slave's input closes, so the delay follows that "
          "race as well as the slave's growth (datasheet, section 4.5)",
}


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    work = tmp_path_factory.mktemp("offset")
    netlist_path = xschem_netlist(CELL, ROOT / "schematics", work / "netlist")
    netlist = Path(netlist_path).read_text()
    header, vdd = ms.corner_header(CORNER)
    setup = ms.setup_of(CELL, netlist)

    def kick():
        return ms.measure(setup, header, netlist, vdd, work / "kick", window=False).taus

    def offset(slave, name):
        bench = ms.Bench(setup, header, netlist, vdd, work / name)
        try:
            return bench.offset_slope(bench.slave_pulse() if slave else None)
        finally:
            bench.close()

    # one ngspice process each, side by side
    with ThreadPoolExecutor(max_workers=3) as pool:
        taus = pool.submit(kick)
        master = pool.submit(offset, False, "master")
        slave = pool.submit(offset, True, "slave")
        return {"taus": taus.result(), "master": master.result(), "slave": slave.result()}


def compare(figures, latch, run):
    bench = figures["taus"][latch]
    slope = figures[run]["tau"]
    error = abs(slope - bench) / bench
    print(f"{CELL} {CORNER}: bench tau {latch} {bench * 1e12:.2f} ps, offset slope {slope * 1e12:.2f} ps "
          f"({error * 100:.1f} %)")
    if latch in LISTED_MISSES:
        # a listed miss that now agrees must leave the list, so the list stays true
        assert error > AGREEMENT, f"{latch} agrees within {AGREEMENT:.0%}: remove it from LISTED_MISSES"
        pytest.xfail(LISTED_MISSES[latch])
    assert error <= AGREEMENT


def test_first_master_agrees_with_the_offset_slope(figures):
    compare(figures, "m1", "master")


def test_first_slave_agrees_with_a_short_clock_pulse(figures):
    compare(figures, "s1", "slave")

