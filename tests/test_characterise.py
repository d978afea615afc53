# ============================================================================
# test_characterise.py: jobs, hand checks and Liberty of the characteriser
# ============================================================================
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from dimple_sync.characterise import CharacteriseError
from dimple_sync.characterise import corners, decks, liberty, runner
from dimple_sync.characterise.functions import FUNCTIONS, function_of

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
INV_1 = "sky130_ds_sc_7t__inv_1"
VDD   = 1.8


@pytest.fixture(scope="module", autouse=True)
def ngspice_present():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


def job(tmp_path, case, corner="tt", max_load=50e-15):
    return runner.Job(INV_1, corner, str(CASES / f"{case}.spice"), str(tmp_path / case / corner), max_load)


def one_tour(tmp_path, case, slew, load, corner="tt"):
    started = job(tmp_path, case, corner)
    started.start()
    try:
        return started.tour(slew, load)
    finally:
        started.stop()


# ----------------------------------------------------------------------------
# Functions
# ----------------------------------------------------------------------------
def test_c2_tour_visits_every_arc_once():
    c2 = FUNCTIONS["c2"]
    arcs = c2.arcs()
    assert len(arcs) == 4
    switching = [(state, index) for index, state in c2.tour() if c2.toggle(state, index)[1] != state[1]]
    assert sorted(switching) == sorted(arcs)


def test_c2_arc_conditions():
    c2 = FUNCTIONS["c2"]
    found = {(c2.inputs[index], c2.when(state, index), c2.toggle(state, index)[1]) for state, index in c2.arcs()}
    assert found == {("A", "B", 1), ("A", "!B", 0), ("B", "A", 1), ("B", "!A", 0)}


def test_c2_holds_when_inputs_differ():
    c2 = FUNCTIONS["c2"]
    assert c2.next_output((0, 1), 1) == 1
    assert c2.next_output((1, 0), 0) == 0
    assert len(c2.states()) == 6


def test_unknown_function_is_refused():
    with pytest.raises(CharacteriseError, match="nokit_1"):
        function_of("sky130_ds_sc_7t__nokit_1")


# ----------------------------------------------------------------------------
# Corners and netlists
# ----------------------------------------------------------------------------
def test_corner_names():
    assert corners.corner("tt").library == "tt_025C_1v80"
    assert corners.corner("ss").library == "ss_100C_1v60"


def test_unknown_corner_stops_the_job(tmp_path):
    with pytest.raises(CharacteriseError, match="unknown corner 'nokit'"):
        job(tmp_path, "inv_1_plain", corner="nokit")


def test_missing_netlist_stops_the_job(tmp_path):
    with pytest.raises(CharacteriseError, match=f"{INV_1}: cannot read"):
        job(tmp_path, "inv_1_not_there")


@pytest.mark.parametrize("case, message", [
    ("inv_1_no_ends", "1 .subckt and 0 .ends"),
    ("inv_1_wrong_ports", "ports A Z"),
    ("inv_1_no_devices", "no transistor"),
])
def test_garbled_netlist_stops_the_job(tmp_path, case, message):
    with pytest.raises(CharacteriseError, match=message) as error:
        job(tmp_path, case)
    assert INV_1 in str(error.value)


def test_load_index_ends_at_the_largest_load():
    loads = runner.load_index(80e-15)
    assert loads[0] == runner.MIN_LOAD and loads[-1] == 80e-15
    assert all(low < high for low, high in zip(loads, loads[1:]))
    with pytest.raises(CharacteriseError):
        runner.load_index(0.4e-15)


# ----------------------------------------------------------------------------
# Runs that fail
# ----------------------------------------------------------------------------
def test_output_that_never_switches_stops_the_job(tmp_path):
    with pytest.raises(CharacteriseError, match=f"{INV_1} tt A rise .* Y does not fall through 0.9 V"):
        one_tour(tmp_path, "inv_1_stuck", 0.05e-9, 5e-15)


def test_ngspice_error_stops_the_job(tmp_path):
    with pytest.raises(CharacteriseError, match=f"{INV_1}: ngspice: .*sqrt"):
        one_tour(tmp_path, "inv_1_aborts", 0.05e-9, 5e-15)


def test_run_that_stops_early_is_refused():
    names = ["v(a)", "v(y)", "i(va)", "i(vvpwr)", "i(vvpb)"]
    with pytest.raises(CharacteriseError, match="stopped at 1.0000 ns, before 2.0000 ns"):
        runner.read_waves(CASES / "inv_1_stopped.txt", names, 2e-9, INV_1)
    runner.read_waves(CASES / "inv_1_stopped.txt", names, 1e-9, INV_1)


def test_ngspice_that_quits_stops_the_job(tmp_path):
    started = job(tmp_path, "inv_1_plain")
    started.start()
    try:
        with pytest.raises(CharacteriseError, match="ngspice stopped early"):
            started.session.command("quit")
    finally:
        started.stop()


# ----------------------------------------------------------------------------
# Hand checks
# ----------------------------------------------------------------------------
def test_energy_of_a_charged_capacitor(tmp_path):
    """Charging a load through inv_1 and discharging it draws C V^2 from the supply."""
    small, large = 0.5e-15, 200e-15
    events = {load: one_tour(tmp_path, "inv_1_plain", 0.05e-9, load) for load in (small, large)}
    cycle = {load: sum(event["supplied"] for event in events[load]) for load in events}
    assert cycle[large] - cycle[small] == pytest.approx((large - small) * VDD * VDD, rel=0.02)

    # the supply pays on the rising output only
    rising = next(event for event in events[large] if event["out_rising"])
    falling = next(event for event in events[large] if not event["out_rising"])
    assert rising["supplied"] == pytest.approx(large * VDD * VDD, rel=0.05)
    assert abs(falling["supplied"]) < 0.05 * large * VDD * VDD


def test_pin_capacitance_of_a_known_capacitor(tmp_path):
    """A 10 fF capacitor added on A raises the charge-over-swing capacitance by 10 fF."""
    def capacitance(case):
        events = one_tour(tmp_path, case, 0.05e-9, 5e-15)
        rise = [event["charge"] / VDD for event in events if event["in_rising"]]
        fall = [-event["charge"] / VDD for event in events if not event["in_rising"]]
        return np.mean(rise), np.mean(fall)

    plain = capacitance("inv_1_plain")
    loaded = capacitance("inv_1_known_cap")
    for before, after in zip(plain, loaded):
        assert after - before == pytest.approx(10e-15, rel=0.01)
    assert 0.5e-15 < plain[0] < 5e-15


# ----------------------------------------------------------------------------
# Whole jobs and Liberty
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def two_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("runs")
    results = []
    for attempt in ("first", "second"):
        results.append(runner.Job(INV_1, "ss", str(CASES / "inv_1_plain.spice"),
                                  str(folder / attempt), None).run())
    return folder, results


def test_largest_load_gives_the_target_slew(two_runs, tmp_path):
    _, (result, _) = two_runs
    largest = result["max_load"]
    for load, inside in ((largest, True), (largest * 1.05, False)):
        events = runner.Job(INV_1, "ss", str(CASES / "inv_1_plain.spice"), str(tmp_path / f"{load:.3e}"), largest)
        events.start()
        try:
            measured = events.tour(runner.SLEWS[-1], load)
        finally:
            events.stop()
        worst = max(event["slew"] for event in measured)
        if inside:
            assert worst == pytest.approx(runner.TARGET_SLEW, rel=0.01)
        else:
            assert worst > runner.TARGET_SLEW


def test_two_characterisations_give_identical_liberty(two_runs):
    folder, results = two_runs
    texts = []
    for number, result in enumerate(results):
        path = folder / f"run{number}.lib"
        liberty.write_library(path, "sky130_ds_sc_7t", "ss", [result], {INV_1: 3.2844}, "the test")
        texts.append(path.read_text())
    assert texts[0] == texts[1]
    assert 'cell ("sky130_ds_sc_7t__inv_1")' in texts[0]
    assert len(re.findall(r"cell_(rise|fall) \(", texts[0])) == 2


def test_tables_hold_no_hole(two_runs):
    _, (result, _) = two_runs
    for arc in result["timing"]:
        for name in ("delay", "slew", "energy"):
            assert np.all(np.isfinite(arc[name])) and np.shape(arc[name]) == (5, 5)
        assert np.all(np.array(arc["slew"]) > 0)
    assert all(state["power"] > 0 for state in result["leakage"])


def test_liberty_needs_an_area_and_full_tables(two_runs, tmp_path):
    _, (result, _) = two_runs
    with pytest.raises(CharacteriseError, match="no area"):
        liberty.write_library(tmp_path / "x.lib", "sky130_ds_sc_7t", "ss", [result], {}, "the test")
    short = dict(result, loads=result["loads"][:4])
    with pytest.raises(CharacteriseError, match="5 by 5"):
        liberty.write_library(tmp_path / "x.lib", "sky130_ds_sc_7t", "ss", [short], {INV_1: 1.0}, "the test")
    with pytest.raises(CharacteriseError, match="corner ss in the tt library"):
        liberty.write_library(tmp_path / "x.lib", "sky130_ds_sc_7t", "tt", [result], {INV_1: 1.0}, "the test")


def test_negative_zero_is_written_as_zero():
    assert liberty.number(-1e-12) == "0.0000000"
    assert liberty.number(-2e-7) == "-0.0000002"


def test_leakage_deck_sets_every_held_state():
    c2 = FUNCTIONS["c2"]
    ports = ["A", "B", "Q", "VGND", "VNB", "VPB", "VPWR"]
    text = decks.leakage_deck("sky130_ds_sc_7t__c2_1", c2, ports, "c2.spice", corners.corner("tt"), "")
    nodesets = re.findall(r"^\.nodeset v\(x(\d)\.q\)=(\S+)$", text, re.MULTILINE)
    assert [(int(number), float(level)) for number, level in nodesets] == \
        [(number, VDD * output) for number, (_, output) in enumerate(c2.states())]


# ----------------------------------------------------------------------------
# Buffer, tie and C-element with reset
# ----------------------------------------------------------------------------
def test_c2r_reset_wins_over_the_inputs():
    c2r = FUNCTIONS["c2r"]
    for a in (0, 1):
        for b in (0, 1):
            for held in (0, 1):
                assert c2r.next_output((a, b, 0), held) == 0
    assert c2r.next_output((1, 1, 1), 0) == 1
    assert c2r.next_output((0, 1, 1), 1) == 1
    assert c2r.next_output((1, 0, 1), 0) == 0


def test_c2r_tour_visits_every_arc():
    c2r = FUNCTIONS["c2r"]
    switching = [(state, index) for index, state in c2r.tour() if c2r.toggle(state, index)[1] != state[1]]
    # the walk to a state may itself switch Q, so an arc can come twice
    assert set(switching) == set(c2r.arcs())
    assert len(c2r.states()) == 10


def test_c2r_arc_conditions():
    c2r = FUNCTIONS["c2r"]
    found = {(c2r.inputs[index], c2r.when(state, index), c2r.toggle(state, index)[1]) for state, index in c2r.arcs()}
    assert found == {("A", "B&RESET_B", 1), ("A", "!B&RESET_B", 0), ("B", "A&RESET_B", 1), ("B", "!A&RESET_B", 0),
                     ("RESET_B", "A&B", 0), ("RESET_B", "A&B", 1), ("RESET_B", "!A&B", 0), ("RESET_B", "A&!B", 0)}


def test_buf_follows_its_input():
    buf = FUNCTIONS["buf"]
    assert [buf.next_output((level,), 1 - level) for level in (0, 1)] == [0, 1]
    assert buf.liberty_function == "(A)"


def test_tie_has_no_arc_and_two_levels():
    tie = FUNCTIONS["tie"]
    assert tie.arcs() == [] and tie.tour() == []
    assert tie.outputs == ["HI", "LO"]
    assert tie.output_levels(tie.initial_state()) == [("HI", 1), ("LO", 0)]


def test_tie_leakage_deck_sets_both_outputs():
    tie = FUNCTIONS["tie"]
    ports = ["HI", "LO", "VGND", "VNB", "VPB", "VPWR"]
    text = decks.leakage_deck("sky130_ds_sc_7t__tie_1", tie, ports, "tie.spice", corners.corner("tt"), "")
    assert re.findall(r"^\.nodeset v\(x0\.(\w+)\)=(\S+)$", text, re.MULTILINE) == [("hi", "1.8"), ("lo", "0.0")]


def test_tie_job_gives_levels_and_no_arc(tmp_path):
    netlist = ROOT / "build" / "extracted" / "sky130_ds_sc_7t__tie_1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run signoff extract signoff/library.toml")
    result = runner.Job("sky130_ds_sc_7t__tie_1", "tt", str(netlist), str(tmp_path / "tie"), None).run()
    assert result["timing"] == [] and result["capacitance"] == {}
    [state] = result["leakage"]
    assert state["when"] == "" and 0 <= state["power"] < 1e-12

    writer = liberty.Writer()
    liberty.write_cell(writer, result, 3.2844)
    text = "\n".join(writer.lines)
    assert re.search(r'pin \("HI"\) \{\s*direction : "output";\s*function : "1";', text)
    assert re.search(r'pin \("LO"\) \{\s*direction : "output";\s*function : "0";', text)
    assert "timing" not in text and "leakage_power ()" not in text


def test_swapped_tie_is_refused(tmp_path):
    netlist = ROOT / "build" / "extracted" / "sky130_ds_sc_7t__tie_1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run signoff extract signoff/library.toml")
    names = {"HI": "LO", "LO": "HI"}
    swapped = tmp_path / "tie_1_swapped.spice"
    swapped.write_text(re.sub(r"\b(HI|LO)\b", lambda found: names[found.group(1)], netlist.read_text()))
    with pytest.raises(CharacteriseError, match="settled with (HI|LO)"):
        runner.Job("sky130_ds_sc_7t__tie_1", "tt", str(swapped), str(tmp_path / "swapped"), None).run()
