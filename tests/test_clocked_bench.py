# ============================================================================
# test_clocked_bench.py: sync2 energy and reset benches and their parsers
# ============================================================================
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from dimple_sync import clocked_bench as bench
from dimple_sync import size, sync2
from dimple_sync.spice import SPICEINIT, SpiceError
from dimple_sync.sync2 import Latch

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases" / "clocked"
KIT_FLOP  = ROOT / "build" / "extracted" / f"{bench.KIT_FLOP}.spice"

VDD       = 1.8
CANDIDATE = "sync2_candidate"
WIRING    = 0.2e-15
KNOWN     = 20e-15

# storage pairs of the default Choice, as the reset case was run
LATCHES = (Latch("M1", "m1", "m1b", 1), Latch("S1", "s1", "q1", 1),
           Latch("M2", "m2", "m2b", 1), Latch("S2", "s2", "q2", 1))


def case(name):
    return (CASES / name).read_text()


def with_value(log, name, value):
    changed, count = re.subn(rf"^({name}\s+=\s+)\S+", rf"\g<1>{value}", log, flags=re.MULTILINE)
    assert count == 1, f"{name} is printed {count} times"
    return changed


def without(log, name):
    changed, count = re.subn(rf"^{name}\s+=.*\n", "", log, flags=re.MULTILINE)
    assert count == 1
    return changed


# ----------------------------------------------------------------------------
# Energy deck
# ----------------------------------------------------------------------------
def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_own_cell_alone():
    text = bench.energy_deck({"own": CANDIDATE})
    assert instances(text) == [["Xown", "clk_own", "d_own", "rst", "q_own", "0", "0", "pb_own", "pwr_own",
                                CANDIDATE]]
    assert "ref_" not in text
    assert text.splitlines()[0] == "sky130_ds_sc_7t clocked energy bench"


def test_kit_flops_in_series():
    first, second = instances(bench.energy_deck({"ref": bench.KIT_FLOP}))
    assert first[1:4] == ["clk_ref", "d_ref", "rst"] and first[-2] == "q1_ref"
    assert second[1:4] == ["clk_ref", "q1_ref", "rst"] and second[-2] == "q_ref"
    assert first[-1] == second[-1] == bench.KIT_FLOP


def test_parts_as_pairs_and_the_default_flop():
    assert bench.energy_deck([("ref", None)]) == bench.energy_deck({"ref": bench.KIT_FLOP})
    assert bench.energy_deck([("ref", None), ("own", CANDIDATE)]) == bench.energy_deck(
        {"own": CANDIDATE, "ref": bench.KIT_FLOP})


def test_d_changes_only_at_falling_clock_edges():
    clock = bench.clock_points()
    falls = {clock[index][0] for index in range(1, len(clock) - 1) if clock[index + 1][1] < clock[index][1]}
    changes = {time for time, _ in bench.d_points()[1::2]}
    assert changes and changes <= falls


def test_each_window_takes_whole_cycles_and_one_d_rise_when_toggling():
    text = bench.energy_deck({"own": CANDIDATE})
    rows = re.findall(r"^\.meas tran\s+(own_q_\w+)\s+integ\s.*\sfrom=(\S+)\s+to=(\S+)$", text, re.MULTILINE)
    measured = {name: (start, stop) for name, start, stop in rows}
    assert [name for name in measured if name.endswith("_d1")] == ["own_q_toggle_d1"]
    for window in bench.WINDOWS:
        assert measured[f"own_q_{window}"] == (f"{{t_{window}-lead}}", f"{{t_{window}+2*period-lead}}")
        assert f"own_q_{window}_clk{bench.CYCLES}" in measured


@pytest.mark.parametrize("parts", [{}, {"own": CANDIDATE, "kit": bench.KIT_FLOP}, [("own", None)]])
def test_bad_parts_raise(parts):
    with pytest.raises(ValueError, match="part"):
        bench.energy_deck(parts)


# ----------------------------------------------------------------------------
# Energy figures
# ----------------------------------------------------------------------------
def test_energy_figures_of_a_run():
    figures = bench.energy_figures(case("energy_tt.txt"), ("own", "ref"))
    assert figures["own"] == {"fj": 98.6113, "clock0_fj": 36.6854, "clock1_fj": 34.3717, "clock_fj": 36.6854,
                              "i_leak": 5.354105e-11}
    assert figures["ref"]["clock_fj"] == 100.359


@pytest.mark.parametrize("low, high", [(40.0, 30.0), (30.0, 40.0)])
def test_larger_held_figure_in_either_order(low, high):
    log = with_value(with_value(case("energy_tt.txt"), "own_clock0_fj", low), "own_clock1_fj", high)
    assert bench.energy_figures(with_value(log, "own_clock_fj", 40.0), ("own",))["own"]["clock_fj"] == 40.0
    with pytest.raises(SpiceError, match="not the larger held figure 40"):
        bench.energy_figures(with_value(log, "own_clock_fj", 30.0), ("own",))


def test_larger_held_figure_just_past_the_match():
    log = case("energy_tt.txt")
    assert bench.energy_figures(with_value(log, "own_clock_fj", 36.6854 * (1 + 0.5e-6)), ("own",))
    with pytest.raises(SpiceError, match="own_clock_fj"):
        bench.energy_figures(with_value(log, "own_clock_fj", 36.6854 * (1 + 2e-6)), ("own",))


@pytest.mark.parametrize("name", ["own_fj", "ref_clock1_fj", "ref_i_leak"])
def test_figure_at_zero_fails(name):
    log = case("energy_tt.txt")
    assert bench.energy_figures(with_value(log, name, 1e-18), ("own", "ref"))
    with pytest.raises(SpiceError, match=f"{name} is 0, not above 0"):
        bench.energy_figures(with_value(log, name, 0.0), ("own", "ref"))


def test_missing_part_fails_and_the_other_part_alone_passes():
    log = case("energy_tt.txt")
    for name in ("ref_fj", "ref_clock0_fj", "ref_clock1_fj", "ref_clock_fj", "ref_i_leak"):
        log = without(log, name)
    assert set(bench.energy_figures(log, ("own",))) == {"own"}
    with pytest.raises(SpiceError, match="no figure ref_fj"):
        bench.energy_figures(log, ("own", "ref"))


@pytest.mark.parametrize("edit, match", [
    (lambda log: with_value(log, "own_fj", "failed"), "no figure own_fj"),
    (lambda log: with_value(log, "ref_i_leak", "1.8e-1x"), "no figure ref_i_leak"),
    (lambda log: with_value(log, "own_clock0_fj", "nan"), "own_clock0_fj is nan"),
    (lambda log: log + "Error: measure  own_fj  integ : out of interval\n", "Error"),
    (lambda log: "", "no figure"),
])
def test_garbled_energy_log_fails(edit, match):
    with pytest.raises(SpiceError, match=match):
        bench.energy_figures(edit(case("energy_tt.txt")), ("own", "ref"))


# ----------------------------------------------------------------------------
# Reset deck
# ----------------------------------------------------------------------------
def test_reset_deck_steers_every_storage_node_once_released():
    text = bench.reset_deck(CANDIDATE, LATCHES)
    assert len(instances(text)) == 12
    nodesets = re.findall(r"^\.nodeset v\(x(\w+)\.(\w+)\)=(\S+)$", text, re.MULTILINE)
    assert len(nodesets) == 8 * 8
    assert ("stored1_d0_clk0", "s1", "0") in nodesets and ("stored1_d0_clk0", "q1", "{vdd}") in nodesets
    assert ("stored0_d1_clk1", "m2", "{vdd}") in nodesets and ("stored0_d1_clk1", "m2b", "0") in nodesets
    assert not any(name.startswith("reset") for name, _, _ in nodesets)
    # the open first master takes D, every other latch the stored value
    assert ("stored1_d0_clk0", "m1", "{vdd}") in nodesets and ("stored1_d0_clk0", "m1b", "0") in nodesets
    assert ("stored1_d0_clk0", "m2", "0") in nodesets and ("stored1_d0_clk0", "m2b", "{vdd}") in nodesets
    assert ("stored1_d0_clk1", "m1", "0") in nodesets


# ----------------------------------------------------------------------------
# Reset figures
# ----------------------------------------------------------------------------
def test_reset_figures_of_a_run():
    figures = bench.reset_figures(case("reset_tt.txt"), LATCHES)
    assert figures["reset_a"] == 5.355213e-11
    assert figures["running_a"] == 1.104254e-10
    assert figures["ratio"] == pytest.approx(5.355213e-11 / 1.104254e-10, rel=1e-12)


@pytest.mark.parametrize("first, second", [(3e-9, 2e-9), (2e-9, 3e-9)])
def test_largest_current_in_either_order(first, second):
    log = case("reset_tt.txt")
    log = with_value(with_value(log, "reset_d0_clk0_i", first), "reset_d1_clk1_i", second)
    log = with_value(with_value(log, "stored0_d0_clk1_i", 2 * first), "stored1_d1_clk0_i", 2 * second)
    figures = bench.reset_figures(log, LATCHES)
    assert figures == {"reset_a": 3e-9, "running_a": 6e-9, "ratio": 0.5}


# (name, level held, just inside, just past) at a 1.8 V supply, rails within 0.18 V
LEVELS = [
    ("reset_d1_clk0_q", 0, 0.179, 0.181),
    ("reset_d1_clk1_q1", 0, 0.179, 0.181),
    ("reset_d1_clk0_m1_x", 1, 1.621, 1.619),
    ("reset_d0_clk1_s2_xb", 0, 0.179, 0.181),
    ("stored1_d0_clk0_q", 1, 1.621, 1.619),
    ("stored0_d1_clk0_q1", 0, 0.179, 0.181),
    ("stored1_d1_clk0_s2_x", 0, 0.179, 0.181),
    ("stored0_d1_clk1_m1_x", 1, 1.621, 1.619),
    ("stored1_d0_clk1_m2_xb", 1, 1.621, 1.619),
]


@pytest.mark.parametrize("name, level, inside, past", LEVELS, ids=[row[0] for row in LEVELS])
def test_state_just_past_its_rail_fails(name, level, inside, past):
    log = case("reset_tt.txt")
    assert bench.reset_figures(with_value(log, name, inside), LATCHES)
    state, label = re.match(r"(\w+_clk\d)_(\w+)", name).groups()
    with pytest.raises(SpiceError, match=f"{state}: {label} is at {past:g} V, not {level}"):
        bench.reset_figures(with_value(log, name, past), LATCHES)


def test_supply_current_at_zero_fails():
    log = case("reset_tt.txt")
    assert bench.reset_figures(with_value(log, "stored1_d0_clk1_i", 1e-18), LATCHES)
    with pytest.raises(SpiceError, match="stored1_d0_clk1: supply current is 0 A"):
        bench.reset_figures(with_value(log, "stored1_d0_clk1_i", 0.0), LATCHES)


@pytest.mark.parametrize("edit, match", [
    (lambda log: without(log, "stored0_d1_clk0_s1_x"), "no figure stored0_d1_clk0_s1_x"),
    (lambda log: with_value(log, "reset_d1_clk1_i", "5.3e-1l"), "no figure reset_d1_clk1_i"),
    (lambda log: with_value(log, "stored1_d1_clk1_q", "nan"), "q is at nan V"),
    (lambda log: with_value(log, "supply", "0"), "supply is 0 V"),
    (lambda log: log.replace("No. of Data Rows", "Error: no convergence in op\nNo. of Data Rows"), "Error"),
    (lambda log: "", "no figure supply"),
])
def test_garbled_reset_log_fails(edit, match):
    with pytest.raises(SpiceError, match=match):
        bench.reset_figures(edit(case("reset_tt.txt")), LATCHES)


# ----------------------------------------------------------------------------
# Energy of ideal parts against the hand calculation
# ----------------------------------------------------------------------------
# Each stub takes 10 fF on CLK, 20 fF on D, 1 uA from VPWR and 1 uS times
# V(CLK) from VPB. Per cycle that is C V^2 on CLK, half of it on D when D
# toggles, and the conductance over half a period; the leakage must cancel.
STUBS = """\
.subckt stub_sync CLK D RESET_B Q VGND VNB VPB VPWR
Rleak  VPWR  VGND  1.8meg
Cclk   CLK   VGND  10f
Cd     D     VGND  20f
Gclk   VPB   VGND  CLK VGND  1u
Rq     Q     VGND  1meg
.ends stub_sync
.subckt stub_flop CLK D RESET_B VGND VNB VPB VPWR Q
Rleak  VPWR  VGND  1.8meg
Cclk   CLK   VGND  10f
Cd     D     VGND  20f
Gclk   VPB   VGND  CLK VGND  1u
Rq     Q     VGND  1meg
.ends stub_flop
"""


def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


def test_ideal_parts_give_the_hand_calculation(tmp_path):
    ngspice()
    parts = {"own": "stub_sync", "ref": "stub_flop"}
    title, body = bench.energy_deck(parts).split("\n", 1)
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    (tmp_path / "cells.spice").write_text(STUBS)
    (tmp_path / "run.sp").write_text("\n".join([title, ".temp 25", f".param vdd={VDD}", ".include cells.spice",
                                                body]))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = bench.energy_figures(result.stdout + result.stderr, parts)

    clock = 10e-15 * VDD**2 * 1e15
    data = 20e-15 * VDD**2 / 2 * 1e15
    conductance = 1e-6 * VDD**2 * bench.PERIOD * 1e-9 / 2 * 1e15
    assert figures["own"]["clock0_fj"] == pytest.approx(clock + conductance, rel=1e-3)
    assert figures["own"]["clock1_fj"] == pytest.approx(clock + conductance, rel=1e-3)
    assert figures["own"]["fj"] == pytest.approx(clock + conductance + data, rel=1e-3)
    assert figures["own"]["i_leak"] == pytest.approx(1e-6, rel=1e-4)

    # the second flop's D is the first's Q, which no source drives
    assert figures["ref"]["clock_fj"] == pytest.approx(2 * (clock + conductance), rel=1e-3)
    assert figures["ref"]["fj"] == pytest.approx(2 * (clock + conductance) + data, rel=1e-3)
    assert figures["ref"]["i_leak"] == pytest.approx(2e-6, rel=1e-4)


# ----------------------------------------------------------------------------
# Runs on the sync2 candidate and the extracted dfrtp_1
# ----------------------------------------------------------------------------
def with_known_loads(text):
    """KNOWN on the own cell's D and on the kit pair's Q."""
    changed, count = re.subn(r"^\.end$", f"Cknown_d  d_own  0  {KNOWN}\nCknown_q  q_ref  0  {KNOWN}\n.end",
                             text, flags=re.MULTILINE)
    assert count == 1
    return changed


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    ngspice()
    if not KIT_FLOP.is_file():
        pytest.fail(f"{KIT_FLOP} is missing; run make extract")
    folder = tmp_path_factory.mktemp("clocked")
    choice = sync2.Choice()
    candidate = folder / "sync2.spice"
    candidate.write_text(sync2.subckt(CANDIDATE, sync2.circuit(choice, 1), WIRING))

    parts = {"own": CANDIDATE, "ref": bench.KIT_FLOP}
    energy = bench.energy_deck(parts)
    reset = bench.reset_deck(CANDIDATE, sync2.latches(choice))
    jobs = {
        "energy": (energy, [candidate, KIT_FLOP], "tt"),
        "loaded": (with_known_loads(energy), [candidate, KIT_FLOP], "tt"),
        "reset_tt": (reset, [candidate], "tt"),
        "reset_ss": (reset, [candidate], "ss"),
    }
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        started = {name: pool.submit(size.run_deck, folder / name, text, netlists, corner, name)
                   for name, (text, netlists, corner) in jobs.items()}
        return {name: future.result() for name, future in started.items()}


def test_known_loads_add_their_energy(runs):
    parts = ("own", "ref")
    base = bench.energy_figures(runs["energy"], parts)
    loaded = bench.energy_figures(runs["loaded"], parts)

    # D rises, and Q rises, once in every two cycles
    added = KNOWN * VDD**2 / 2 * 1e15
    assert loaded["own"]["fj"] - base["own"]["fj"] == pytest.approx(added, rel=0.005)
    assert loaded["ref"]["fj"] - base["ref"]["fj"] == pytest.approx(added, rel=0.03)
    for label in parts:
        assert loaded[label]["clock_fj"] == pytest.approx(base[label]["clock_fj"], rel=0.005)
        assert base[label]["fj"] > base[label]["clock_fj"]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_default_choice_holds_every_state_and_draws_leakage_in_reset(runs, corner):
    figures = bench.reset_figures(runs[f"reset_{corner}"], sync2.latches(sync2.Choice()))

    # a path between the rails in reset would draw microamperes
    assert figures["reset_a"] < 1e-8
    assert figures["ratio"] < 2
