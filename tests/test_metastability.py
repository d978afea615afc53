# ============================================================================
# test_metastability.py: tau fit, T_w and MTBF
# ============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from dimple_sync import metastability as ms
from dimple_sync.storage import read_circuit

CASES = Path(__file__).parent / "cases" / "metastability"
YEAR  = 365.25 * 86400


# ----------------------------------------------------------------------------
# Storage pairs
# ----------------------------------------------------------------------------
def test_a_storage_error_reaches_the_bench_as_its_own():
    netlist = (CASES / "one_latch.spice").read_text()
    with pytest.raises(ms.MetastabilityError, match="1 latches"):
        ms.setup_for("latch", read_circuit(netlist, "latch"))
    with pytest.raises(ms.MetastabilityError, match="no subcircuit kit__latch"):
        ms.setup_of("kit__latch", netlist)


# ----------------------------------------------------------------------------
# Tau fit
# ----------------------------------------------------------------------------
def growth(tau, start=1e-6, stop=3e-9, points=3000):
    times = np.linspace(0, stop, points)
    return times, start * np.exp(times / tau)


def test_fit_recovers_tau():
    times, difference = growth(50e-12)
    assert ms.fit_tau(times, difference) == pytest.approx(50e-12, rel=1e-3)


def test_fit_takes_the_magnitude_of_a_falling_difference():
    times, difference = growth(80e-12)
    assert ms.fit_tau(times, -difference) == pytest.approx(80e-12, rel=1e-3)


def test_fit_over_too_few_decades_fails():
    times, difference = growth(50e-12)
    difference = np.minimum(difference, 0.99 * ms.FIT_FROM * 10 ** ms.DECADES)
    with pytest.raises(ms.MetastabilityError, match="short of 2 decades"):
        ms.fit_tau(times, difference)


def test_fit_just_reaching_its_decades_passes():
    times, difference = growth(50e-12)
    difference = np.minimum(difference, 1.01 * ms.FIT_FROM * 10 ** ms.DECADES)
    assert ms.fit_tau(times, difference) == pytest.approx(50e-12, rel=1e-2)


def test_fit_of_a_difference_that_starts_too_large_fails():
    times, difference = growth(50e-12, start=2 * ms.FIT_FROM)
    with pytest.raises(ms.MetastabilityError, match="never lay below"):
        ms.fit_tau(times, difference)


def two_rates(first_tau, second_tau, points=6000):
    """Growth at one tau up to the middle of the window and another after it."""
    times = np.linspace(0, 3e-9, points)
    middle = ms.FIT_FROM * 10 ** (ms.DECADES / 2)
    turn = first_tau * math.log(middle / 1e-6)
    logs = np.where(times < turn, np.log(1e-6) + times / first_tau,
                    np.log(middle) + (times - turn) / second_tau)
    return times, np.exp(logs)


@pytest.mark.parametrize("second, passes", [(1.04, True), (1.06, False), (0.96, True), (0.94, False)])
def test_fit_halves_must_agree(second, passes):
    times, difference = two_rates(80e-12, second * 80e-12)
    if passes:
        assert ms.fit_tau(times, difference) == pytest.approx(80e-12, rel=0.05)
    else:
        with pytest.raises(ms.MetastabilityError, match="not exponential"):
            ms.fit_tau(times, difference)


def test_fit_of_linear_growth_fails():
    times = np.linspace(0, 3e-9, 3000)
    with pytest.raises(ms.MetastabilityError, match="not exponential"):
        ms.fit_tau(times, 1e-5 + times * 1e7)


@pytest.mark.parametrize("times, difference", [([], []), ([0.0, 1e-12], [1e-6])])
def test_fit_of_garbled_waves_fails(times, difference):
    with pytest.raises(ms.MetastabilityError):
        ms.fit_tau(times, difference)


# ----------------------------------------------------------------------------
# T_w and MTBF
# ----------------------------------------------------------------------------
# Two taken points of a bisection that ended with a 0.092 ps bracket: the
# near one 0.06 ps from a boundary at 50 ps, the far one four brackets out.
# Their delays follow t_cq + 80 ps ln(20 ps / dt) with t_cq = 300 ps.
NEAR, BRACKET = 50e-12 + 6e-14, 9.2e-14
FAR = NEAR + 4 * BRACKET
GROWTH_NEAR = 80e-12 * math.log(20e-12 / 6e-14)              # 464.73 ps
GROWTH_FAR = 80e-12 * math.log(20e-12 / (FAR - 50e-12))      # 307.55 ps
EDGE = {"nominal": 300e-12, "near": NEAR, "delay": 300e-12 + GROWTH_NEAR, "far": FAR,
        "far_delay": 300e-12 + GROWTH_FAR, "bracket": BRACKET}


def written_out(master, slave, near=GROWTH_NEAR, far=GROWTH_FAR):
    """The formulas worked step by step for two stages at 200 MHz and 20 MHz."""
    tw = (FAR - NEAR) / (math.exp(-far / master) - math.exp(-near / master))
    boundary = NEAR - tw * math.exp(-near / master)
    setup = boundary + tw * math.exp(-0.1 * 300e-12 / master)
    exponent = (2.5e-9 - 300e-12) / master + (2.5e-9 - setup) / slave
    return tw, math.exp(exponent) / (tw * 200e6 * 20e6) / YEAR


def test_boundary_from_two_delays():
    assert ms.boundary_distance(NEAR, EDGE["delay"], FAR, EDGE["far_delay"], 300e-12, 80e-12,
                                BRACKET) == pytest.approx(6e-14, rel=1e-9)


def test_far_delay_not_shorter_fails():
    with pytest.raises(ms.MetastabilityError, match="not longer than"):
        ms.boundary_distance(NEAR, EDGE["far_delay"], FAR, EDGE["delay"], 300e-12, 80e-12, BRACKET)


@pytest.mark.parametrize("share, passes", [(1.49, True), (1.51, False)])
def test_boundary_outside_the_bracket_fails(share, passes):
    # delays that put the boundary share brackets behind the near point
    near_growth = 80e-12 * math.log(20e-12 / (share * BRACKET))
    far_growth = 80e-12 * math.log(20e-12 / (share * BRACKET + 4 * BRACKET))
    args = (NEAR, 300e-12 + near_growth, FAR, 300e-12 + far_growth, 300e-12, 80e-12, BRACKET)
    if passes:
        assert ms.boundary_distance(*args) == pytest.approx(share * BRACKET, rel=1e-9)
    else:
        with pytest.raises(ms.MetastabilityError, match="outside the final bracket"):
            ms.boundary_distance(*args)


def test_tw_uses_the_first_master():
    # 1e-13 exp(400 / 80) = 14.84 ps
    assert ms.window_tw(1e-13, 700e-12, 300e-12, 80e-12) == pytest.approx(14.8413e-12, rel=1e-4)
    # 20.0 ps with the master's 80 ps, 8.47 ps if the slave's 107 ps were taken
    for master, slave in ((80e-12, 107e-12), (107e-12, 80e-12)):
        window = ms.window_of("cell", {"m1": master, "s1": slave}, EDGE, 2)
        assert window.tw == pytest.approx(written_out(master, slave)[0], rel=1e-9)
    assert ms.window_of("cell", {"m1": 80e-12, "s1": 107e-12}, EDGE, 2).tw == pytest.approx(20e-12)


def test_mtbf_against_the_formula_in_both_orders():
    slow_slave = ms.window_of("cell", {"m1": 80e-12, "s1": 107e-12}, EDGE, 2)
    slow_master = ms.window_of("cell", {"m1": 107e-12, "s1": 80e-12}, EDGE, 2)
    # 2.687e9 years with the slower slave, 1.467e10 with the slower master
    assert slow_slave.mtbf_years == pytest.approx(written_out(80e-12, 107e-12)[1], rel=1e-9)
    assert slow_master.mtbf_years == pytest.approx(written_out(107e-12, 80e-12)[1], rel=1e-9)
    assert slow_slave.mtbf_years == pytest.approx(2.687e9, rel=1e-3)
    assert slow_master.mtbf_years == pytest.approx(1.467e10, rel=1e-3)
    taus = {"m1": 80e-12, "s1": 107e-12}
    assert ms.summarise("cell", taus, {"rise": EDGE, "fall": EDGE}, 2).tau == 107e-12


# ----------------------------------------------------------------------------
# Both D edges
# ----------------------------------------------------------------------------
# A falling edge whose window is 15 times that of EDGE: the same boundary
# and t_cq, with delays that follow t_cq + 80 ps ln(300 ps / dt).
WIDE_GROWTH_NEAR = 80e-12 * math.log(300e-12 / 6e-14)
WIDE_GROWTH_FAR = 80e-12 * math.log(300e-12 / (FAR - 50e-12))
WIDE = {**EDGE, "delay": 300e-12 + WIDE_GROWTH_NEAR, "far_delay": 300e-12 + WIDE_GROWTH_FAR}


NARROW_GROWTHS = (GROWTH_NEAR, GROWTH_FAR)
WIDE_GROWTHS = (WIDE_GROWTH_NEAR, WIDE_GROWTH_FAR)


def two_edges_written_out(*growths, master=80e-12, slave=107e-12):
    """Mean failure rate of alternating edges, each with its own window and setup."""
    rates = [1 / written_out(master, slave, near, far)[1] for near, far in growths]
    return 1 / (sum(rates) / 2)


@pytest.mark.parametrize("edges", [{"rise": EDGE, "fall": WIDE}, {"rise": WIDE, "fall": EDGE}])
def test_mtbf_of_both_edges_in_both_orders(edges):
    taus = {"m1": 80e-12, "s1": 107e-12}
    figures = ms.summarise("cell", taus, edges, 2)
    assert {edge: window.tw for edge, window in figures.windows.items()} == {
        edge: pytest.approx(20e-12 if found is EDGE else 300e-12, rel=1e-9) for edge, found in edges.items()}
    # 2.687e9 years for the narrow edge alone, 2.97e7 for the wide one
    # (setup 256 ps against 64 ps), and 2 / (1 / 2.687e9 + 1 / 2.97e7) for both
    assert figures.mtbf_years == pytest.approx(two_edges_written_out(NARROW_GROWTHS, WIDE_GROWTHS), rel=1e-9)
    assert figures.mtbf_years == pytest.approx(5.87e7, rel=2e-3)
    wide, narrow = sorted(window.mtbf_years for window in figures.windows.values())
    assert narrow == pytest.approx(2.687e9, rel=1e-3)
    assert wide == pytest.approx(2.97e7, rel=2e-3)


def test_equal_edges_give_the_one_edge_figure():
    taus = {"m1": 80e-12, "s1": 107e-12}
    figures = ms.summarise("cell", taus, {"rise": EDGE, "fall": EDGE}, 2)
    assert figures.mtbf_years == pytest.approx(two_edges_written_out(NARROW_GROWTHS, NARROW_GROWTHS), rel=1e-9)
    assert figures.mtbf_years == pytest.approx(2.687e9, rel=1e-3)


@pytest.mark.parametrize("missing", ["rise", "fall"])
def test_a_missing_edge_fails(missing):
    edges = {edge: EDGE for edge in ms.EDGES if edge != missing}
    with pytest.raises(ms.MetastabilityError, match=f"no capture window of D {missing}"):
        ms.summarise("cell", {"m1": 80e-12, "s1": 107e-12}, edges, 2)


def test_an_edge_that_does_not_grow_fails_the_pair():
    # the falling edge's delay near the boundary is its nominal one
    flat = {**EDGE, "delay": 300e-12 + 1e-12, "far_delay": 300e-12 + 0.5e-12}
    for edges, named in (({"rise": EDGE, "fall": flat}, "fall"), ({"rise": flat, "fall": EDGE}, "rise")):
        with pytest.raises(ms.MetastabilityError, match=f"cell, D {named}: "):
            ms.summarise("cell", {"m1": 80e-12, "s1": 107e-12}, edges, 2)


@pytest.mark.parametrize("years", [[], [1e9, 0.0], [-1e9, 1e9]])
def test_both_edges_refuse_empty_or_non_positive_figures(years):
    with pytest.raises(ms.MetastabilityError):
        ms.both_edges(years)


def test_a_slower_slave_lowers_mtbf_by_its_phase():
    fast = ms.mtbf_years(ms.phases(5e-9, [80e-12, 80e-12], 0.3e-9, 0.1e-9), 20e-12)
    slow = ms.mtbf_years(ms.phases(5e-9, [80e-12, 107e-12], 0.3e-9, 0.1e-9), 20e-12)
    assert fast / slow == pytest.approx(math.exp(2.4e-9 / 80e-12 - 2.4e-9 / 107e-12), rel=1e-9)


def test_phases_take_clock_to_output_first_and_setup_last():
    assert ms.phases(5e-9, [1.0, 2.0], 0.3e-9, 0.1e-9) == [(2.2e-9, 1.0), (2.4e-9, 2.0)]


@pytest.mark.parametrize("taus", [[], [80e-12]])
def test_phases_need_master_and_slave(taus):
    with pytest.raises(ms.MetastabilityError, match="not master and slave"):
        ms.phases(5e-9, taus, 0.3e-9, 0.1e-9)


def test_phases_refuse_a_clock_to_output_past_the_half_period():
    with pytest.raises(ms.MetastabilityError, match="leave no time"):
        ms.phases(5e-9, [80e-12, 80e-12], 2.6e-9, 0.1e-9)


def test_delay_that_does_not_grow_fails():
    # Q of a synchroniser keeps its normal clock-to-output near the boundary
    with pytest.raises(ms.MetastabilityError, match="not the output of the resolving stage"):
        ms.window_tw(1e-13, 300.5e-12, 300e-12, 80e-12)


@pytest.mark.parametrize("growth, passes", [(0.99, False), (1.01, True)])
def test_least_growth_is_one_tau(growth, passes):
    delay = 300e-12 + growth * ms.GROWTH_TAUS * 80e-12
    if passes:
        assert ms.window_tw(1e-13, delay, 300e-12, 80e-12) > 1e-13
    else:
        with pytest.raises(ms.MetastabilityError):
            ms.window_tw(1e-13, delay, 300e-12, 80e-12)


def test_summary_without_a_master_fails():
    with pytest.raises(ms.MetastabilityError, match="no tau of the first master"):
        ms.summarise("cell", {"s1": 80e-12}, {"rise": EDGE, "fall": EDGE}, 2)


def test_mtbf_refuses_a_zero_window():
    with pytest.raises(ms.MetastabilityError):
        ms.mtbf_years([(2e-9, 80e-12)], 0.0)


# ----------------------------------------------------------------------------
# ngspice output and the signoff command
# ----------------------------------------------------------------------------
class Scripted(ms.Bench):
    """A bench whose ngspice writes a fixed text in place of each run's data."""

    def __init__(self, folder, text):
        self.folder = Path(folder)
        self.text = text
        self.runs = 0
        self.setup = ms.Setup("cell", None, None, [], [])
        self.vdd = 1.8

    def command(self, text):
        for line in text.splitlines():
            if line.startswith("wrdata "):
                if self.text is not None:
                    (self.folder / line.split()[1]).write_text(self.text)
        return ""


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("0 0.1 0 0.2\n1e-12 garbled 1e-12 0.3\n", "cannot read"),
    ("0 0.1\n1e-12 0.2\n", "not 4 columns"),
])
def test_missing_or_garbled_ngspice_output_fails(tmp_path, text, message):
    with pytest.raises(ms.MetastabilityError, match=message):
        Scripted(tmp_path, text).waves(["v(a)", "v(b)"], ["tran 1p 1n"])


def first_stage_output(first, last, crossing=None):
    """wrdata text of CLK and q1: q1 from first to last, through half the supply at crossing."""
    stop = ms.T_EDGE + ms.SETTLE
    times = np.linspace(0, stop, 20001)
    output = np.full(times.shape, first)
    if crossing is not None:
        ramp = 20e-12
        share = np.clip((times - crossing) / ramp + 0.5, 0, 1)
        output = first + (last - first) * share
    clock = np.where(times > ms.T_EDGE, 1.8, 0.0)
    return "".join(f"{t:.9e} {c:.4f} {t:.9e} {q:.6f}\n" for t, c, q in zip(times, clock, output))


SAMPLING = ms.T_EDGE + ms.RAMP / 2


@pytest.mark.parametrize("edge, first, last", [("rise", 0.0, 1.8), ("fall", 1.8, 0.0)])
def test_trial_times_its_own_edge(tmp_path, edge, first, last):
    bench = Scripted(tmp_path, first_stage_output(first, last, SAMPLING + 300e-12))
    taken, delay = bench.trial(0.5e-9, edge=edge)
    assert taken and delay == pytest.approx(300e-12, abs=0.3e-12)


@pytest.mark.parametrize("edge, first, last, stored", [("rise", 1.8, 0.0, "1"), ("fall", 0.0, 1.8, "0")])
def test_an_output_in_the_other_sense_fails(tmp_path, edge, first, last, stored):
    # the storing pulse left the level of the other edge's end
    bench = Scripted(tmp_path, first_stage_output(first, last, SAMPLING + 300e-12))
    with pytest.raises(ms.MetastabilityError, match=f"held {stored} before the sampling edge"):
        bench.trial(0.5e-9, edge=edge)


@pytest.mark.parametrize("edge, level", [("rise", 0.0), ("fall", 1.8)])
def test_an_output_that_keeps_its_level_is_not_taken(tmp_path, edge, level):
    taken, delay = Scripted(tmp_path, first_stage_output(level, level)).trial(0.5e-9, edge=edge)
    assert not taken and math.isnan(delay)


def test_an_unknown_edge_fails(tmp_path):
    with pytest.raises(ms.MetastabilityError, match="not one of rise, fall"):
        Scripted(tmp_path, first_stage_output(0.0, 0.0)).trial(0.5e-9, edge="both")


@pytest.mark.parametrize("room, passes", [(1.01, True), (0.99, False)])
def test_an_offset_into_the_storing_pulse_fails(tmp_path, room, passes):
    # D's edge must start after CLK of the storing pulse has fallen
    offset = ms.T_EDGE - (ms.T_STORE + ms.STORE_HIGH + ms.RAMP) * room
    bench = Scripted(tmp_path, first_stage_output(0.0, 0.0))
    if passes:
        assert bench.trial(offset) == (False, pytest.approx(math.nan, nan_ok=True))
    else:
        with pytest.raises(ms.MetastabilityError, match="reaches into the storing pulse"):
            bench.trial(offset)


def test_signoff_command_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(ms.MetastabilityError, match="is not set"):
        ms.run_signoff([])


def test_signoff_command_refuses_a_cell_missing_from_its_netlist(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text((CASES / "flop_pass_gates.spice").read_text())
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(ms.MetastabilityError, match=f"no subcircuit {ms.FLOP}"):
        ms.run_signoff([])
