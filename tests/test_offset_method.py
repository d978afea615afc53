# ============================================================================
# test_offset_method.py: bench tau of sync2_1 against the offset method
# ============================================================================
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from dimple_sync import metastability as ms

ROOT      = Path(__file__).resolve().parent.parent
CELL      = "sky130_ds_sc_7t__sync2_1"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
CORNER    = "tt"
AGREEMENT = 0.30

# Comparisons that miss, kept in as listed misses with the figures of their run.
LISTED_MISSES = {
    "s1": "on the extracted sync2_1 with two-finger loops and clock buffer, the short-pulse slave run "
          "gives an offset slope of 24.5 ps against the bench's 46.2 ps at tt (47 %); the one-finger "
          "cell agreed within 23 %",
}


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    # extraction keeps the labelled q1 that the method times, so both methods
    # see the drawn cell's wiring
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; run make extract")
    work = tmp_path_factory.mktemp("offset")
    netlist = EXTRACTED.read_text()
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

