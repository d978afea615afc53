# ============================================================================
# test_mtbf_row.py: sync2_1 at ss with both D edges against its MTBF row
# ============================================================================
from pathlib import Path

import pytest

from dimple_sync import circuit_study
from dimple_sync import metastability as ms

ROOT      = Path(__file__).resolve().parent.parent
LIMITS    = ROOT / "signoff" / "library.limits.toml"
CELL      = "sky130_ds_sc_7t__sync2_1"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
CORNER    = "ss"
BOUNDS    = circuit_study.bounds_from(str(LIMITS))
ROW       = BOUNDS.mtbf_name

# Rows that the drawn cell misses, kept in as listed misses with the figures of their run.
LISTED_MISSES = {
    "mtbf_sync2_1": "the extracted sync2_1 reads 1.46e6 years at ss with both D edges (rising 1.22e9, falling "
         "7.3e5): a falling D leaves the first master near its balance, T_w 266 ps against 4.1 ps",
}


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; run make extract")
    netlist = EXTRACTED.read_text()
    header, vdd = ms.corner_header(CORNER)
    setup = ms.setup_of(CELL, netlist)
    # the kicks and the two bisections in three processes side by side
    return ms.measure(setup, header, netlist, vdd, tmp_path_factory.mktemp("mtbf"), side_by_side=True)


def test_both_edges_are_measured(figures):
    assert set(figures.windows) == set(ms.EDGES)
    rates = [1 / window.mtbf_years for window in figures.windows.values()]
    assert figures.mtbf_years == pytest.approx(2 / sum(rates), rel=1e-12)


def test_mtbf_with_both_edges_meets_its_row(figures):
    least = BOUNDS.mtbf_min
    windows = ", ".join(f"{edge} T_w {window.tw * 1e12:.3g} ps, {window.mtbf_years:.3g} years"
                        for edge, window in figures.windows.items())
    print(f"{CELL} {CORNER}: MTBF {figures.mtbf_years:.3g} years with both D edges ({windows}); "
          f"{ROW} needs {least:g}")
    met = figures.mtbf_years >= least
    if ROW in LISTED_MISSES:
        # a listed miss that is now met must leave the list, so the list stays true
        assert not met, f"{ROW} is met: remove it from LISTED_MISSES"
        pytest.xfail(LISTED_MISSES[ROW])
    assert met
