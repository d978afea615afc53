# ============================================================================
# test_sequential.py: clocked cells, constraint search and their Liberty
# ============================================================================
import json
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from dimple_sync.characterise import CharacteriseError
from dimple_sync.characterise import constraints, decks, jobs, liberty, sequential
from dimple_sync.characterise.clocked import SEARCH_TOUR, SYNC2, idle, side, tour
from dimple_sync.characterise.constraints import RESOLUTION, STEPS
from dimple_sync.characterise.sequential import ClockedJob
from dimple_sync.schematics import xschem_netlist
from dimple_sync.size import parse_measures, run_deck
from dimple_sync.characterise.tables import block, numbers

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases" / "sequential"
PREFIX = "sky130_ds_sc_7t"
CELL   = f"{PREFIX}__sync2_1"
AREA   = 35.0336

# The netlists and the tt Liberty of a characterisation run; CI builds both.
# While the layout is missing, DIMPLE_SYNC_NETLISTS=build/netlist/{cell}.spice
# and DIMPLE_SYNC_LIB point these tests at a run on the schematic netlists.
NETLISTS = os.environ.get("DIMPLE_SYNC_NETLISTS", str(ROOT / "build" / "extracted" / "{cell}.spice"))
LIBERTY  = Path(os.environ.get("DIMPLE_SYNC_LIB", str(ROOT / "build" / "lib"))) / f"{PREFIX}__tt_025C_1v80.lib"

# a constraint is re-simulated only where it lies this far from zero
FAR_FROM_ZERO = 30e-12
CUT_SHARE     = 0.30
CUT_LEAST     = 10e-12

# Comparisons that miss, kept in as listed misses with the figures of their run
LISTED_MISSES = {}


def threshold(boundary, count=None):
    """Synthetic cell that stores from the boundary up, counting its trials."""
    def stores(value):
        if count is not None:
            count.append(value)
        return value >= boundary
    return stores


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------
def test_bisection_reaches_the_resolution_in_its_steps():
    low, high = 0.0, RESOLUTION * 2 ** STEPS
    count = []
    found_low, found_high = constraints.bisect(threshold(1234.5e-12, count), low, high)
    assert len(count) == STEPS
    assert found_low < 1234.5e-12 <= found_high
    assert found_high - found_low <= RESOLUTION


def test_bracket_one_step_too_wide_fails_before_any_trial():
    count = []
    high = RESOLUTION * 2 ** STEPS * 1.001
    with pytest.raises(CharacteriseError, match=f"needs {STEPS + 1} steps .* more than {STEPS}"):
        constraints.bisect(threshold(1e-9, count), 0.0, high)
    assert count == []


def test_full_bracket_takes_twelve_steps():
    assert constraints.steps_needed(*constraints.BRACKET, RESOLUTION) == STEPS
    assert constraints.steps_needed(*constraints.PULSES, RESOLUTION) == STEPS


def test_cell_that_never_stores_fails_rather_than_reports():
    with pytest.raises(CharacteriseError, match="does not store even at 3200 ps"):
        constraints.search(lambda value: False, 0.0, 64e-12, constraints.BRACKET, "never")


def test_cell_that_always_stores_fails_rather_than_reports():
    with pytest.raises(CharacteriseError, match="stores even at -1500 ps"):
        constraints.search(lambda value: True, 0.0, 64e-12, constraints.BRACKET, "always")


@pytest.mark.parametrize("boundary, guess", [(-287e-12, 0.0), (412e-12, 0.0), (100e-12, 96e-12),
                                             (96e-12, 100e-12), (3.199e-9, 0.0), (-1.499e-9, 0.0)])
def test_search_finds_the_boundary_from_either_side(boundary, guess):
    found = constraints.search(threshold(boundary), guess, 16e-12, constraints.BRACKET, "synthetic")
    assert boundary <= found < boundary + RESOLUTION


def test_neighbours_guess_the_next_point():
    values = [[10e-12, 90e-12, None], [20e-12, None, None], [None, None, None]]
    assert constraints.predict(values, 0, 0) is None
    assert constraints.predict(values, 1, 1) == (pytest.approx(100e-12), constraints.NEAR_STEP)
    assert constraints.predict(values, 1, 0) == (10e-12, constraints.FIRST_STEP)
    # halfway between the last point and the line through the row, half their distance the first step
    slews = constraints.SLEWS
    line = 90e-12 + 80e-12 * (slews[2] - slews[1]) / (slews[1] - slews[0])
    guess, step = constraints.predict(values, 0, 2)
    assert guess == pytest.approx((line + 90e-12) / 2)
    assert step == pytest.approx((line - 90e-12) / 2)
    values[0][1] = 200e-12
    assert constraints.predict(values, 0, 2)[1] == constraints.WIDE_STEP
    values[0][1] = 12e-12
    assert constraints.predict(values, 0, 2)[1] == constraints.EDGE_STEP


# ----------------------------------------------------------------------------
# Trials
# ----------------------------------------------------------------------------
def fifty_percent_width(points):
    times, levels = np.array(points).T
    fine = np.linspace(times[0], times[-1], 200001)
    wave = np.interp(fine, times, levels)
    hits = constraints.crossings(fine, wave, 0.5, times[0], times[-1])
    assert len(hits) == 2
    return hits[1][0] - hits[0][0]


def test_unknown_trial_kind_is_refused():
    with pytest.raises(CharacteriseError, match="unknown kind setup_falling"):
        constraints.plan("setup_falling", "rise", 0.01e-9, 0.01e-9, 0.1e-9)


def test_constraint_jobs_on_different_slews_do_not_merge():
    part = {"cell": CELL, "corner": "tt", "slews": [0.01e-9, 0.5e-9, 1.5e-9], "tables": {}, "pulses": {},
            "trials": 3}
    merged = jobs.merge([part, dict(part, tables={"setup": {"rise": [[0.0]]}})])
    assert merged["trials"] == 6 and merged["tables"] == {"setup": {"rise": [[0.0]]}}
    with pytest.raises(CharacteriseError, match="different slews"):
        jobs.merge([part, dict(part, slews=[0.01e-9, 0.5e-9, 1.0e-9])])


def test_run_without_the_limit_corner_is_refused(tmp_path):
    with pytest.raises(CharacteriseError, match="the ss corner must be characterised"):
        jobs.run_all([CELL], ["tt"], str(CASES / "{cell}.spice"), str(tmp_path), 1)


def test_drives_carry_the_constraints_of_x1():
    assert jobs.constraint_source(f"{PREFIX}__sync2_4") == CELL
    assert jobs.constraint_source(CELL) == CELL


def test_unknown_constraint_group_is_refused(tmp_path):
    with pytest.raises(CharacteriseError, match="unknown constraint group 'width'"):
        constraints.ConstraintJob(CELL, "tt", str(CASES / "sync2_1_d_open.spice"), str(tmp_path), "width")


@pytest.mark.parametrize("width", [0.05e-9, 0.8e-9, 2.4e-9, 3.0e-9])
def test_pulse_is_its_width_apart_at_half_the_supply(width):
    slew = 1.5e-9
    waves = constraints.Waves(("CLK",))
    waves.pulse("CLK", 2e-9, width, slew)
    assert fifty_percent_width(waves.points["CLK"]) == pytest.approx(width, abs=1e-13)
    peak = max(level for _, level in waves.points["CLK"])
    ramp = slew / 0.6
    assert peak == pytest.approx(min(1.0, (width + ramp) / (2 * ramp)))


def edge_wave(vdd, moments, stop=4e-9):
    """A wave that steps between the rails at each moment, starting low."""
    time = np.linspace(0, stop, 4001)
    wave = np.zeros_like(time)
    for moment in moments:
        wave = np.where(time >= moment, vdd - wave[np.searchsorted(time, moment)], wave)
    return time, wave


def judged(delay, nominal, extra=()):
    vdd = 1.8
    trial = constraints.Plan(constraints.Waves(("CLK",)), 1e-9, 0, 1, 0.5e-9, 3e-9, 1, 4e-9)
    time, first = edge_wave(vdd, [1e-9 + delay, *extra])
    _, q = edge_wave(vdd, [3.5e-9])
    return constraints.judge(trial, time, first, q, vdd, nominal)


def test_delay_just_past_the_growth_limit_fails():
    nominal = 300e-12
    assert judged(330e-12 - 2e-12, nominal)[0]
    stored, delay, reason = judged(330e-12 + 2e-12, nominal)
    assert not stored and "first stage delay" in reason


def test_first_stage_that_switches_twice_fails():
    stored, _, reason = judged(200e-12, 300e-12, extra=[1.5e-9])
    assert not stored and "crossed 2 times" in reason


# ----------------------------------------------------------------------------
# Function and tour
# ----------------------------------------------------------------------------
def test_stages_shift_on_the_rising_clock_and_clear_together():
    state = SYNC2.initial_state()
    for pin, level in (("RESET_B", 1), ("D", 1), ("CLK", 1)):
        state = SYNC2.step(state, pin, level)
    assert state.stored == (1, 0)
    state = SYNC2.step(SYNC2.step(state, "CLK", 0), "CLK", 1)
    assert state.stored == (1, 1)
    assert SYNC2.step(state, "D", 0).stored == (1, 1)
    assert SYNC2.step(state, "RESET_B", 0).stored == (0, 0)


def test_tour_meets_every_arc_and_side_state():
    met = set()
    for pin, before, after in tour(SYNC2):
        if SYNC2.q(before) != SYNC2.q(after):
            met.add((pin, SYNC2.q(after), side(SYNC2, before, after)))
    assert met == {("CLK", 1, "first stage switches"), ("CLK", 1, "first stage holds"),
                   ("CLK", 0, "first stage switches"), ("CLK", 0, "first stage holds"),
                   ("RESET_B", 0, "CLK=1, first stage switches")}
    toggles = {(pin, SYNC2.level(after, pin)) for pin, _, after in tour(SYNC2)}
    assert toggles == {(pin, level) for pin in SYNC2.inputs for level in (0, 1)}
    # RESET_B also falls once where Q is already low, and CLK moves both ways once with no latch moving
    assert any(pin == "RESET_B" and SYNC2.q(before) == 0 and SYNC2.level(after, pin) == 0
               for pin, before, after in tour(SYNC2))
    assert {SYNC2.level(after, pin) for pin, before, after in tour(SYNC2)
            if pin == "CLK" and idle(SYNC2, before, after)} == {0, 1}
    assert {(pin, SYNC2.q(after)) for pin, before, after in tour(SYNC2, SEARCH_TOUR)
            if SYNC2.q(before) != SYNC2.q(after)} == {("CLK", 1), ("CLK", 0)}


@pytest.mark.parametrize("first, second", [(1.0, 3.0), (3.0, 1.0)])
def test_arc_energy_is_the_holding_side_else_the_largest(first, second):
    holding = [[2.0, 2.0]]
    assert sequential.arc_energy({"first stage switches": [[first, second]], "first stage holds": holding}) \
        .tolist() == holding
    largest = sequential.arc_energy({"CLK=1, first stage switches": [[first, 1.0]],
                                     "CLK=0, first stage switches": [[second, 2.0]]})
    assert largest.tolist() == [[3.0, 2.0]]


def test_tour_that_repeats_a_level_is_refused():
    with pytest.raises(CharacteriseError, match="sets D to 0"):
        tour(SYNC2, (("RESET_B", 1), ("D", 0)))


def test_leakage_states_cover_every_input_and_stored_value():
    states = SYNC2.leakage_states()
    assert len(states) == 4 + 4 * 4
    assert len({SYNC2.when(state) for state in states}) == 12
    assert all(state.stored == (0, 0) for state in states if not SYNC2.level(state, "RESET_B"))
    # CLK low: the first master follows D; CLK high: each master holds its stage
    state = next(state for state in states if state.levels == (0, 1, 1) and state.stored == (0, 1))
    assert SYNC2.latch_values(state) == [1, 0, 0, 1]
    state = next(state for state in states if state.levels == (1, 1, 1) and state.stored == (0, 1))
    assert SYNC2.latch_values(state) == [0, 0, 1, 1]


def test_netlist_without_the_first_stage_output_is_refused(tmp_path):
    drawn = Path(xschem_netlist(CELL, ROOT / "schematics", tmp_path / "netlist"))
    netlist = tmp_path / f"{CELL}.spice"
    netlist.write_text(re.sub(r"\bq1\b", "n1", drawn.read_text()))
    with pytest.raises(CharacteriseError, match="no net q1"):
        ClockedJob(CELL, "tt", str(netlist), str(tmp_path / "job"), 10e-15)


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------
def synthetic():
    return json.loads((CASES / "sync2_1_result.json").read_text())


def cell_text(result, tmp_path):
    path = tmp_path / "sync2.lib"
    liberty.write_library(path, PREFIX, "tt", [result], {CELL: AREA}, "the test")
    return path, path.read_text()


def group_of(body, pin, kind):
    pin_body = block(body, re.search(rf'pin \("{pin}"\)', body).start())
    for found in re.finditer(r"\btiming \(\)", pin_body):
        group = block(pin_body, found.start())
        if f'timing_type : "{kind}";' in group:
            return group
    raise AssertionError(f"no {kind} group on {pin}")


def table_of(group, name):
    found = re.search(rf'\b{name} \("(\w+)"\)', group)
    content = block(group, found.start())
    values = re.search(r"values \(([^)]*)\)", content)
    return found.group(1), numbers(values.group(1))


def test_liberty_holds_the_two_flip_flops(tmp_path):
    _, text = cell_text(synthetic(), tmp_path)
    assert re.search(r'ff \("IQ1","IQ1N"\) \{\s*clear : "!RESET_B";\s*clocked_on : "CLK";\s*next_state : "D";', text)
    assert re.search(r'ff \("IQ2","IQ2N"\) \{\s*clear : "!RESET_B";\s*clocked_on : "CLK";\s*next_state : "IQ1";',
                     text)
    assert re.search(r'pin \("Q"\) \{\s*direction : "output";\s*function : "IQ2";', text)
    assert re.search(r'pin \("CLK"\) \{\s*direction : "input";\s*clock : "true";', text)


def test_liberty_holds_every_group_of_the_kit_flop(tmp_path):
    _, text = cell_text(synthetic(), tmp_path)
    body = block(text, text.index(f'cell ("{CELL}")'))
    expected = {("CLK", "min_pulse_width"): ("rise_constraint", "fall_constraint"),
                ("D", "setup_rising"): ("rise_constraint", "fall_constraint"),
                ("D", "hold_rising"): ("rise_constraint", "fall_constraint"),
                ("RESET_B", "recovery_rising"): ("rise_constraint",),
                ("RESET_B", "removal_rising"): ("rise_constraint",),
                ("RESET_B", "min_pulse_width"): ("fall_constraint",),
                ("Q", "rising_edge"): ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
                ("Q", "clear"): ("cell_fall", "fall_transition")}
    for (pin, kind), tables in expected.items():
        group = group_of(body, pin, kind)
        present = set(re.findall(r"\b(\w+_constraint|cell_\w+|\w+_transition) \(", group))
        assert present == set(tables), (pin, kind)
    assert 'timing_sense : "non_unate"' in group_of(body, "Q", "rising_edge")
    assert 'timing_sense : "positive_unate"' in group_of(body, "Q", "clear")
    assert 'related_pin : "RESET_B"' in group_of(body, "RESET_B", "min_pulse_width")
    assert len(re.findall(r"leakage_power \(\)", body)) == 12


def test_constraint_rows_are_the_clock_slew(tmp_path):
    """Entry (row, column) of setup D rise is 10 ps times (row + 1) plus column + 1 in the case."""
    _, text = cell_text(synthetic(), tmp_path)
    body = block(text, text.index(f'cell ("{CELL}")'))
    template, values = table_of(group_of(body, "D", "setup_rising"), "rise_constraint")
    assert template == "constraint_template_3x3"
    assert values == pytest.approx([0.011, 0.012, 0.013, 0.021, 0.022, 0.023, 0.031, 0.032, 0.033])
    _, values = table_of(group_of(body, "D", "hold_rising"), "fall_constraint")
    assert values[:2] == pytest.approx([-0.041, -0.042])
    _, values = table_of(group_of(body, "RESET_B", "min_pulse_width"), "fall_constraint")
    assert values == pytest.approx([0.121, 0.122, 0.123])
    _, values = table_of(group_of(body, "CLK", "min_pulse_width"), "fall_constraint")
    assert values == pytest.approx([0.111, 0.112, 0.113])


@pytest.mark.parametrize("tool", ["sta", "yosys"])
def test_liberty_reads_without_a_warning(tmp_path, tool):
    path, _ = cell_text(synthetic(), tmp_path)
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH")
    if tool == "sta":
        script = tmp_path / "read.tcl"
        script.write_text(f"read_liberty {path}\nexit\n")
        run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                             text=True, timeout=120)
    else:
        run = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True,
                             timeout=120)
    assert run.returncode == 0
    assert "warning" not in (run.stdout + run.stderr).lower(), run.stdout + run.stderr


@pytest.mark.parametrize("damage, message", [
    (lambda result: result.pop("constraints"), "no constraint tables"),
    (lambda result: result["constraints"]["tables"].pop("removal"), "no removal constraints"),
    (lambda result: result["constraints"]["tables"]["setup"].pop("fall"), r"setup tables hold \['rise'\]"),
    (lambda result: result["constraints"]["tables"]["hold"]["rise"].pop(), "not 3 wide"),
    (lambda result: result["constraints"]["pulses"]["CLK"].pop("fall"), "pulse widths"),
    (lambda result: result["timing"].pop(), "arcs from"),
])
def test_liberty_refuses_a_result_with_a_hole(tmp_path, damage, message):
    result = synthetic()
    damage(result)
    with pytest.raises(CharacteriseError, match=message):
        cell_text(result, tmp_path)


# ----------------------------------------------------------------------------
# Runs of the cell
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module", autouse=True)
def ngspice_present():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


def netlist_of(cell):
    path = Path(NETLISTS.format(cell=cell))
    if not path.is_file():
        pytest.fail(f"{path} is missing; run signoff extract signoff/library.toml (or set DIMPLE_SYNC_NETLISTS)")
    return str(path)


def test_cell_that_never_stores_stops_the_job(tmp_path):
    """D reaches no gate in this copy of the schematic netlist, so the first stage keeps its cleared 0."""
    job = constraints.ConstraintJob(CELL, "tt", str(CASES / "sync2_1_d_open.spice"), str(tmp_path / "job"), "setup")
    job.start()
    try:
        with pytest.raises(CharacteriseError, match="does not store"):
            job.table("setup", "rise")
    finally:
        job.stop()


def liberty_tables():
    """Constraint tables of sync2_1 in the tt Liberty: (pin, kind, edge) to (rows, columns, values)."""
    if not LIBERTY.is_file():
        pytest.fail(f"{LIBERTY} is missing; run make models (or set DIMPLE_SYNC_LIB)")
    text = LIBERTY.read_text()
    start = re.search(rf'^\s*cell \("{CELL}"\)', text, re.MULTILINE)
    if not start:
        pytest.fail(f"{CELL} is not in {LIBERTY}")
    body = block(text, start.start())
    return read_constraints(body), read_pulses(body)


def read_pulses(body):
    """Pulse widths of CLK and RESET_B: (pin, edge) to (slews, values)."""
    pulses = {}
    for pin in ("CLK", "RESET_B"):
        pin_body = block(body, re.search(rf'pin \("{pin}"\)', body).start())
        for found in re.finditer(r"\btiming \(\)", pin_body):
            group = block(pin_body, found.start())
            if 'timing_type : "min_pulse_width";' not in group:
                continue
            for edge in ("rise", "fall"):
                table = re.search(rf"\b{edge}_constraint \(", group)
                if table:
                    content = block(group, table.start())
                    slews = numbers(re.search(r"index_1 \(([^)]*)\)", content).group(1))
                    values = numbers(re.search(r"values \(([^)]*)\)", content).group(1))
                    if len(values) != len(slews):
                        raise ValueError(f"{pin} {edge} pulse width: {len(values)} values, not {len(slews)}")
                    pulses[(pin, edge)] = (slews, values)
    return pulses


def read_constraints(body):
    tables = {}
    for pin in ("D", "RESET_B"):
        pin_body = block(body, re.search(rf'pin \("{pin}"\)', body).start())
        for found in re.finditer(r"\btiming \(\)", pin_body):
            group = block(pin_body, found.start())
            kind = re.search(r'timing_type : "(\w+)";', group).group(1)
            for edge in ("rise", "fall"):
                table = re.search(rf"\b{edge}_constraint \(", group)
                if not table or kind == "min_pulse_width":
                    continue
                content = block(group, table.start())
                rows = numbers(re.search(r"index_1 \(([^)]*)\)", content).group(1))
                columns = numbers(re.search(r"index_2 \(([^)]*)\)", content).group(1))
                values = numbers(re.search(r"values \(([^)]*)\)", content).group(1))
                if len(values) != len(rows) * len(columns):
                    raise ValueError(f"{kind} {edge}: {len(values)} values, not {len(rows)} by {len(columns)}")
                tables[(pin, kind.split("_")[0], edge)] = (rows, columns, np.reshape(values, (len(rows),
                                                                                             len(columns))))
    return tables


def test_constraint_reader_refuses_a_short_table(tmp_path):
    _, text = cell_text(synthetic(), tmp_path)
    body = block(text, text.index(f'cell ("{CELL}")'))
    assert len(read_constraints(body)) == 6
    assert read_pulses(body)[("RESET_B", "fall")][1] == pytest.approx([0.121, 0.122, 0.123])
    short = body.replace('values ("0.0110000, 0.0120000, 0.0130000", \\', 'values ("0.0110000, 0.0120000", \\')
    with pytest.raises(ValueError, match="8 values, not 3 by 3"):
        read_constraints(short)
    short = body.replace('values ("0.1210000, 0.1220000, 0.1230000")', 'values ("0.1210000, 0.1220000")')
    with pytest.raises(ValueError, match="2 values, not 3"):
        read_pulses(short)


def chosen_point(values):
    """The grid point farthest from zero, the first in row order on a tie."""
    flat = int(np.argmax(np.abs(values)))
    return divmod(flat, values.shape[1])


def test_point_farthest_from_zero_is_chosen_in_both_orders():
    assert chosen_point(np.array([[0.01, -0.05], [0.04, 0.0]])) == (0, 1)
    assert chosen_point(np.array([[0.01, 0.04], [-0.05, 0.0]])) == (1, 0)


TABLES = [("D", "setup", "rise"), ("D", "setup", "fall"), ("D", "hold", "rise"), ("D", "hold", "fall"),
          ("RESET_B", "recovery", "rise"), ("RESET_B", "removal", "rise")]
PULSE_KINDS = {("CLK", "rise"): "clock_high", ("CLK", "fall"): "clock_low", ("RESET_B", "fall"): "clear_low"}


def trials_at(cell, kind, edge, clock_slew, pin_slew, value, folder):
    """Full trials at the value, with the margin cut by the rule and by two resolutions."""
    cut = max(CUT_SHARE * abs(value), CUT_LEAST)
    job = constraints.ConstraintJob(cell, "tt", netlist_of(cell), str(folder), "setup")
    job.start()
    try:
        nominal = job.nominal(kind, edge, clock_slew, pin_slew)
        return [job.verdict(kind, edge, clock_slew, pin_slew, trial, nominal, full=True)[0]
                for trial in (value, value - cut, value - 2 * RESOLUTION)]
    finally:
        job.stop()


def search_again(cell, kind, edge, clock_slew, pin_slew, value, folder):
    """The constraint of a cell found again, walking from a value in steps of 4 ps."""
    job = constraints.ConstraintJob(cell, "tt", netlist_of(cell), str(folder), "setup")
    job.start()
    try:
        nominal = job.nominal(kind, edge, clock_slew, pin_slew)

        def stores(trial):
            return job.verdict(kind, edge, clock_slew, pin_slew, trial, nominal)[0]

        return constraints.search(stores, value, 2 * RESOLUTION, constraints.BRACKET, f"{cell} {kind} {edge}")
    finally:
        job.stop()


@pytest.fixture(scope="module")
def chosen():
    """Each table's point farthest from zero, and the pulse width at the slowest slew."""
    tables, pulses = liberty_tables()
    points = {}
    for key in TABLES:
        if key not in tables:
            pytest.fail(f"{CELL}: no {key} table in {LIBERTY}")
        rows, columns, values = tables[key]
        row, column = chosen_point(values)
        points[key[1:]] = (rows[row] * 1e-9, columns[column] * 1e-9, values[row, column] * 1e-9)
    for (pin, edge), kind in PULSE_KINDS.items():
        if (pin, edge) not in pulses:
            pytest.fail(f"{CELL}: no {edge} pulse width on {pin} in {LIBERTY}")
        slews, values = pulses[(pin, edge)]
        clock_slew, pin_slew = (slews[-1], 0.01) if pin == "CLK" else (0.01, slews[-1])
        points[(kind, edge)] = (clock_slew * 1e-9, pin_slew * 1e-9, values[-1] * 1e-9)
    return points


@pytest.fixture(scope="module")
def verdicts(chosen, tmp_path_factory):
    work = tmp_path_factory.mktemp("constraints")
    far = {key: point for key, point in chosen.items() if abs(point[2]) > FAR_FROM_ZERO}
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {key: pool.submit(trials_at, CELL, *key, *point, work / "_".join(key)) for key, point in far.items()}
        return {key: future.result() for key, future in futures.items()}


@pytest.mark.parametrize("key", [key[1:] for key in TABLES] + [(kind, edge) for (_, edge), kind
                                                               in PULSE_KINDS.items()],
                         ids=lambda key: "-".join(key))
def test_constraint_stores_at_its_value_and_fails_short_of_it(chosen, verdicts, key):
    clock_slew, pin_slew, value = chosen[key]
    name = " ".join(key)
    if name in LISTED_MISSES:
        pytest.xfail(LISTED_MISSES[name])
    assert abs(value) > FAR_FROM_ZERO, f"{name}: no grid point lies more than 30 ps from zero"
    at, short, close = verdicts[key]
    cut = max(CUT_SHARE * abs(value), CUT_LEAST)
    print(f"{CELL} tt {name} at CLK {clock_slew * 1e9:g} ns, pin {pin_slew * 1e9:g} ns: {value * 1e12:.1f} ps "
          f"stores {at}, {(value - cut) * 1e12:.1f} ps stores {short}, "
          f"{(value - 2 * RESOLUTION) * 1e12:.1f} ps stores {close}")
    assert at and not short and not close


@pytest.fixture(scope="module")
def drives(chosen, tmp_path_factory):
    """Each kind's value on sync2_2 and sync2_4 at the chosen point of its edge farther from zero."""
    work = tmp_path_factory.mktemp("drives")
    picks = {}
    for key, point in chosen.items():
        kind = key[0]
        if kind in constraints.TABLES and (kind not in picks or abs(point[2]) > abs(chosen[picks[kind]][2])):
            picks[kind] = key
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {(drive, kind): pool.submit(search_again, f"{PREFIX}__sync2_{drive}", *key, *chosen[key],
                                              work / f"{drive}_{kind}")
                   for drive in (2, 4) for kind, key in picks.items()}
        return {name: (picks[name[1]], future.result()) for name, future in futures.items()}


@pytest.mark.parametrize("drive", [2, 4])
@pytest.mark.parametrize("kind", constraints.TABLES)
def test_larger_drives_agree_with_the_carried_constraints(chosen, drives, drive, kind):
    key, found = drives[(drive, kind)]
    carried = chosen[key][2]
    error = found - carried
    print(f"{PREFIX}__sync2_{drive} tt {' '.join(key)} at CLK {chosen[key][0] * 1e9:g} ns, pin "
          f"{chosen[key][1] * 1e9:g} ns: carried {carried * 1e12:.1f} ps, found {found * 1e12:.1f} ps")
    name = f"sync2_{drive} {kind}"
    if name in LISTED_MISSES:
        # a listed miss that now agrees must leave the list, so the list stays true
        assert abs(error) > 2 * RESOLUTION, f"{name} agrees within 4 ps: remove it from LISTED_MISSES"
        pytest.xfail(LISTED_MISSES[name])
    assert abs(error) <= 2 * RESOLUTION


# ----------------------------------------------------------------------------
# Second simulations of the figures that signoff compares only roughly
# ----------------------------------------------------------------------------
SECOND_SLEW = 1      # index into the 5 by 5 grid: slew 0.035 ns
SECOND_LOAD = 2      # and the middle load
RAMP        = 1 / 0.6


def cell_figures():
    """Pin capacitances, the CLK-to-Q rise energy grid, its indices and the leakage of sync2_1."""
    if not LIBERTY.is_file():
        pytest.fail(f"{LIBERTY} is missing; run make models (or set DIMPLE_SYNC_LIB)")
    text = LIBERTY.read_text()
    body = block(text, re.search(rf'^\s*cell \("{CELL}"\)', text, re.MULTILINE).start())
    figures = {"leakage": {}}
    for pin in ("CLK", "D"):
        pin_body = block(body, re.search(rf'pin \("{pin}"\)', body).start())
        for edge in ("rise", "fall"):
            figures[(pin, edge)] = float(re.search(rf"\b{edge}_capacitance : (\S+);", pin_body).group(1)) * 1e-12
    q_body = block(body, re.search(r'pin \("Q"\)', body).start())
    for found in re.finditer(r"\binternal_power \(\)", q_body):
        group = block(q_body, found.start())
        if 'related_pin : "CLK"' in group:
            table = block(group, re.search(r"\brise_power \(", group).start())
            figures["slews"] = [value * 1e-9 for value in numbers(re.search(r"index_1 \(([^)]*)\)", table).group(1))]
            figures["loads"] = [value * 1e-12 for value in numbers(re.search(r"index_2 \(([^)]*)\)", table).group(1))]
            energy = numbers(re.search(r"values \(([^)]*)\)", table).group(1))
            figures["energy"] = np.reshape(energy, (5, 5)) * 1e-12
    figures["max_load"] = float(re.search(r"max_capacitance : (\S+);", q_body).group(1)) * 1e-12
    for found in re.finditer(r"\bleakage_power \(\)", body):
        group = block(body, found.start())
        when = re.search(r'when : "([^"]*)";', group).group(1)
        figures["leakage"][when] = float(re.search(r"value : (\S+);", group).group(1)) * 1e-9
    return figures


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {'{vdd}' if level else 0}" for time, level in points) + ")"


def ramped(moments, slew, start=0):
    """Points of a wave that toggles at each 50 % moment with straight ramps of a slew."""
    points, level = [(0.0, start)], start
    for moment in moments:
        points += [(moment - slew * RAMP / 2, level), (moment + slew * RAMP / 2, 1 - level)]
        level = 1 - level
    return points


def test_pin_capacitance_and_energy_against_a_second_simulation(tmp_path):
    """One transient with its own deck measures the charge into D and CLK over
    each toggle, and the supply energy of a CLK edge that raises Q while the
    first stage holds, from the start of its ramp over the window the
    characteriser gives that grid point.  The tour moves D twice each way
    with CLK low and once with CLK high, and the D figures here are weighted
    alike."""
    figures = cell_figures()
    slew, load = figures["slews"][SECOND_SLEW], figures["loads"][SECOND_LOAD]
    settle = sequential.SETTLE_BASE + 1.5e-9 * load / figures["max_load"]
    window = 0.3e-9 + slew * RAMP + 5 * settle
    edge = 16e-9
    start = edge - slew * RAMP / 2
    clock = ramped([7e-9, 13e-9, edge], slew)
    data = ramped([1e-9, 3e-9, 5e-9, 9e-9, 11e-9], slew)
    reset = ramped([0.2e-9], 0.01e-9)
    windows = {"d_rise_low": ("vd", 1e-9), "d_fall_low": ("vd", 3e-9), "d_fall_high": ("vd", 9e-9),
               "d_rise_high": ("vd", 11e-9), "clk_rise": ("vclk", 7e-9), "clk_fall": ("vclk", 13e-9)}
    measures = [f".meas tran {name} integ i({source}) from={moment - 0.5e-9:.6e} to={moment + 1.4e-9:.6e}"
                for name, (source, moment) in windows.items()]
    measures.append(f".meas tran supplied integ par('i(vpwr)+i(vpb)') from={start:.6e} to={start + window:.6e}")
    deck = "\n".join([
        "sync2_1 second simulation of pin charge and energy",
        "Vpwr vpwr 0 {vdd}", "Vpb vpb 0 {vdd}",
        f"Vclk clk 0 {pwl(clock)}", f"Vd d 0 {pwl(data)}", f"Vrb rb 0 {pwl(reset)}",
        f"Xdut clk d rb q 0 0 vpb vpwr {CELL}", f"Cload q 0 {load:.6e}",
        ".option method=gear reltol=1e-4 chgtol=1e-16", f".tran 1p {start + window + 0.1e-9:.6e} 0 10p",
        *measures, ".end"])
    log = run_deck(tmp_path, deck, [netlist_of(CELL)], "tt", "second simulation")
    values = parse_measures(log, list(windows) + ["supplied"], "second simulation")
    vdd = 1.8

    # a source that charges the pin draws a negative current
    charge = {name: -value / vdd if "rise" in name else value / vdd for name, value in values.items()}
    own = {("D", edge): (2 * charge[f"d_{edge}_low"] + charge[f"d_{edge}_high"]) / 3 for edge in ("rise", "fall")}
    own.update({("CLK", edge): charge[f"clk_{edge}"] for edge in ("rise", "fall")})
    for (pin, edge), value in own.items():
        print(f"{CELL} tt {pin} {edge}: {value * 1e15:.4f} fF here, {figures[(pin, edge)] * 1e15:.4f} fF in Liberty")
        assert value == pytest.approx(figures[(pin, edge)], rel=0.02)

    leak = figures["leakage"]["CLK&D&RESET_B&Q"]
    energy = -vdd * values["supplied"] - leak * window - load * vdd * vdd
    table = figures["energy"][SECOND_SLEW][SECOND_LOAD]
    print(f"{CELL} tt CLK to Q rise at {slew * 1e9:g} ns, {load * 1e15:g} fF: {energy * 1e15:.3f} fJ here, "
          f"{table * 1e15:.3f} fJ in Liberty")
    assert energy == pytest.approx(table, rel=0.03)


def test_leakage_against_operating_points_of_its_own(tmp_path):
    """State !CLK&D&RESET_B&Q holds either value in the first stage; the
    Liberty gives their mean.  Each copy here is steered only at q1 and q2."""
    figures = cell_figures()
    lines = ["sync2_1 second simulation of leakage", decks.LEAKAGE_OPTIONS]
    prints = []
    for number, first in enumerate((0, 1)):
        lines += [f"Vpwr{number} vpwr{number} 0 {{vdd}}", f"Vpb{number} vpb{number} 0 {{vdd}}",
                  f"Xdut{number} 0 vdd vdd q{number} 0 0 vpb{number} vpwr{number} {CELL}",
                  f".nodeset v(xdut{number}.q1)={'{vdd}' if first else 0} v(xdut{number}.q2)={{vdd}}"]
        prints += [f"power{number}", f"q{number}", f"first{number}"]
    lines += ["Vdd vdd 0 {vdd}", ".control", "op",
              "let power0 = -v(vdd) * (i(vpwr0) + i(vpb0))", "let power1 = -v(vdd) * (i(vpwr1) + i(vpb1))",
              "let q0 = v(q0)", "let q1 = v(q1)", "let first0 = v(xdut0.q1)", "let first1 = v(xdut1.q1)",
              "print " + " ".join(prints), ".endc", ".end"]
    log = run_deck(tmp_path, "\n".join(lines), [netlist_of(CELL)], "tt", "leakage")
    values = parse_measures(log, prints, "leakage")
    vdd = 1.8
    assert values["q0"] > 0.98 * vdd and values["q1"] > 0.98 * vdd
    assert values["first0"] < 0.02 * vdd < 0.98 * vdd < values["first1"]
    own = (values["power0"] + values["power1"]) / 2
    table = figures["leakage"]["!CLK&D&RESET_B&Q"]
    print(f"{CELL} tt !CLK&D&RESET_B&Q: {own * 1e12:.2f} pW here, {table * 1e12:.2f} pW in Liberty")
    assert own == pytest.approx(table, rel=0.02)
