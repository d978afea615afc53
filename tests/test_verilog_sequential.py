# ============================================================================
# test_verilog_sequential.py: models of the clocked cells
# ============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from dimple_sync import verilog
from dimple_sync.characterise import tables
from dimple_sync.verilog import VerilogError

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases" / "verilog"
SYNC2_1 = "sky130_ds_sc_7t__sync2_1"
SYNC2_2 = "sky130_ds_sc_7t__sync2_2"


def case():
    return (CASES / "sync2.lib").read_text()


def model(text=None, cell=SYNC2_1):
    return verilog.model(cell, case() if text is None else text, "sync2.lib")


def specify(text):
    body = text.split("    specify\n", 1)[1].split("    endspecify", 1)[0]
    return [" ".join(line.split()) for line in body.strip().splitlines()]


def group_span(text, pin, kind, cell=SYNC2_1):
    """Start and end of the timing group of one pin of the cell."""
    start = text.index(f'pin ("{pin}")', text.index(f'cell ("{cell}")'))
    opening = text.rindex("timing () {", start, text.index(f'timing_type : "{kind}";', start))
    brace = text.index("{", opening)
    return opening, brace + len(tables.block(text, opening)) + 2


def without_group(text, pin, kind):
    opening, closing = group_span(text, pin, kind)
    return text[:opening] + text[closing:]


def in_group(text, pin, kind, old, new):
    """The case with one replacement inside a timing group of sync2_1."""
    opening, closing = group_span(text, pin, kind)
    group = text[opening:closing]
    assert old in group
    return text[:opening] + group.replace(old, new, 1) + text[closing:]


# ----------------------------------------------------------------------------
# Specify block
# ----------------------------------------------------------------------------
def test_specify_holds_every_entry():
    assert specify(model()) == [
        "(posedge CLK => (Q : CLK)) = (0.3575, 0.3147);",
        "(negedge RESET_B => (Q +: RESET_B)) = 0.2283;",
        "$setuphold (posedge CLK, posedge D, 0.0870, -0.0466, data_notifier, clear_released, clear_released, "
        "CLK_delayed, D_delayed);",
        "$setuphold (posedge CLK, negedge D, 0.1201, -0.0316, data_notifier, clear_released, clear_released, "
        "CLK_delayed, D_delayed);",
        "$recrem (posedge RESET_B, posedge CLK, 0.1257, 0.0400, notifier);",
        "$width (posedge CLK &&& clear_released, 0.1793, 0, notifier);",
        "$width (negedge CLK &&& clear_released, 0.2047, 0, notifier);",
        "$width (negedge RESET_B, 0.1531, 0, notifier);",
    ]


def test_model_holds_both_stages():
    text = model()
    assert "module sky130_ds_sc_7t__sync2_1 (Q, CLK, D, RESET_B);" in text
    assert "IQ1 <= D_delayed;" in text and "IQ2 <= IQ1;" in text
    assert "buf (Q, IQ2);" in text
    # a data violation spoils the first stage only
    data = text.split("always @(data_notifier) begin", 1)[1].split("end", 1)[0]
    assert data.split() == ["IQ1", "<=", "1'bx;"]


def test_setup_against_a_hand_calculation():
    # rise_constraint of D, 50 ps on both indices (0.01, 0.5, 1.5 ns):
    # share = (0.05 - 0.01) / (0.5 - 0.01) = 4/49 on each axis, so
    # (45*45*0.0820 + 45*4*(0.1950 + 0.0310) + 4*4*0.1420) / 49**2 = 209.002 / 2401
    timing = [t for t in tables.cell_timing(case(), SYNC2_1) if t.pin == "D" and t.kind == "setup_rising"]
    assert tables.lookup(timing[0].tables["rise_constraint"], 0.05, 0.05) == pytest.approx(209.002 / 2401, abs=1e-9)
    assert "posedge D, 0.0870, -0.0466," in model()


def test_clock_to_q_against_a_hand_calculation():
    # sync2_2 at 50 ps and 10 fF, between slews 0.035 and 0.1225 ns and loads 3.52 and 12.44 fF:
    # x = 0.015 / 0.0875, y = 0.00648 / 0.00892
    x, y = 0.015 / 0.0875, 0.00648 / 0.00892
    expected = ((1 - x) * (1 - y) * 0.3342209 + (1 - x) * y * 0.3547369
                + x * (1 - y) * 0.3830960 + x * y * 0.4036120)
    assert expected == pytest.approx(0.357503, abs=1e-6)
    assert f"(posedge CLK => (Q : CLK)) = ({expected:.4f}, " in model(cell=SYNC2_2)


def test_one_index_and_scalar_tables():
    assert tables.lookup(([0.01, 0.5, 1.5], [0.2, 0.4, 0.8]), 0.255) == pytest.approx(0.3)
    assert tables.lookup(([0.01, 0.5, 1.5], [0.2, 0.4, 0.8]), 3.0) == pytest.approx(0.8)
    assert tables.lookup((0.125,)) == 0.125
    with pytest.raises(tables.LibertyError, match="1 indices looked up at 2 values"):
        tables.lookup(([0.01, 0.5], [0.2, 0.4]), 0.05, 0.05)


def test_delay_groups_leave_out_the_constraints():
    arcs = tables.cell_arcs(case(), SYNC2_1)
    assert [(pin, sorted(found)) for pin, _, found in arcs] == [("CLK", ["fall", "rise"]), ("RESET_B", ["fall"])]


# ----------------------------------------------------------------------------
# Missing and garbled Liberty
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("pin, kind, related", [
    ("Q", "rising_edge", "CLK"), ("Q", "clear", "RESET_B"),
    ("D", "setup_rising", "CLK"), ("D", "hold_rising", "CLK"),
    ("RESET_B", "recovery_rising", "CLK"), ("RESET_B", "removal_rising", "CLK"),
    ("CLK", "min_pulse_width", "CLK"), ("RESET_B", "min_pulse_width", "RESET_B"),
])
def test_missing_group_fails(pin, kind, related):
    with pytest.raises(VerilogError, match=f"no {kind} group of {pin} from {related}"):
        model(without_group(case(), pin, kind))


@pytest.mark.parametrize("pin, kind, table", [
    ("D", "setup_rising", "fall_constraint"), ("D", "hold_rising", "rise_constraint"),
    ("CLK", "min_pulse_width", "fall_constraint"), ("Q", "rising_edge", "cell_fall"),
])
def test_missing_table_fails(pin, kind, table):
    text = in_group(case(), pin, kind, f"{table} (", "unused_table (")
    with pytest.raises(VerilogError, match=f"the {kind} group of {pin} from \\w+ has no {table}"):
        model(text)


@pytest.mark.parametrize("old, new, message", [
    ("0.1950000", "0.19x0000", "'0.19x0000' is not a number"),
    ("0.1950000, ", "", "holds 8 values, not 3 by 3"),
    ('index_2 ("0.0100000, 0.5000000', 'index_2 ("0.5000000, 0.0100000', "index that does not rise"),
    ("values (", "numbers (", "is incomplete"),
])
def test_garbled_constraint_table_fails(old, new, message):
    with pytest.raises(VerilogError, match=message):
        model(in_group(case(), "D", "setup_rising", old, new))


def test_group_the_model_cannot_hold_fails():
    # a copy of the hold group beside it, for the falling clock edge
    text = case()
    opening, closing = group_span(text, "D", "hold_rising")
    extra = text[opening:closing].replace('"hold_rising"', '"hold_falling"')
    with pytest.raises(VerilogError, match="hold_falling group of D from CLK has no place"):
        model(text[:closing] + "\n" + extra + text[closing:])


def test_conditional_group_fails():
    text = in_group(case(), "D", "setup_rising", 'related_pin : "CLK";', 'related_pin : "CLK";\nwhen : "Q";')
    with pytest.raises(VerilogError, match="has a condition"):
        model(text)


@pytest.mark.parametrize("old, new, message", [
    ('clear : "!RESET_B";', 'clear : "RESET_B";', "not by one input held low"),
    ('clocked_on : "CLK";', 'clocked_on : "!CLK";', "not on the rising edge of one input"),
    ('next_state : "IQ1";', 'next_state : "IQ1N";', "next_state of IQ2 is 'IQ1N'"),
])
def test_flop_the_model_cannot_hold_fails(old, new, message):
    text = case()
    start = text.index(f'cell ("{SYNC2_1}")')
    position = text.rindex(old, start, text.index('pin ("CLK")', start))
    with pytest.raises(VerilogError, match=message):
        model(text[:position] + new + text[position + len(old):])


@pytest.mark.parametrize("value, fails", [("0.0000000", True), ("0.0000500", False)])
def test_pulse_width_just_past_zero(value, fails):
    # every entry of the RESET_B width table set to the value
    text = in_group(case(), "RESET_B", "min_pulse_width", '"0.1400000, 0.3000000, 0.7000000"',
                    f'"{value}, {value}, {value}"')
    if fails:
        with pytest.raises(VerilogError, match="a pulse width of 0.0 ns"):
            model(text)
    else:
        assert "$width (negedge RESET_B, 0.0001, 0, notifier);" in model(text)


def test_unknown_cell_without_flops_fails():
    text = case().replace('ff ("IQ', 'latch ("IQ')
    with pytest.raises(VerilogError, match="neither a function that the characteriser knows nor ff groups"):
        model(text)


def test_name_without_drive_fails():
    with pytest.raises(VerilogError, match="no drive in the name"):
        verilog.model("sky130_ds_sc_7t__sync2", case(), "sync2.lib")


def test_cell_missing_from_liberty_fails():
    with pytest.raises(VerilogError, match="sync2_1: not in the Liberty"):
        verilog.model(SYNC2_1, (CASES / "small.lib").read_text(), "small.lib")


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
def events(folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is not on PATH")
    (folder / f"{SYNC2_1}.v").write_text(model())
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(folder / "bench.vvp"),
                    str(CASES / "sync2_bench.v"), str(folder / f"{SYNC2_1}.v")],
                   check=True, capture_output=True, text=True, timeout=60)
    run = subprocess.run(["vvp", "-n", str(folder / "bench.vvp")], check=True, capture_output=True, text=True,
                         timeout=60)
    found = re.findall(r"^(Q|IQ1) (\d+\.\d+) ([01xz])$", run.stdout, re.MULTILINE)
    assert found, run.stdout
    return [(signal, float(time), level) for signal, time, level in found]


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    return events(tmp_path_factory.mktemp("sync2"))


def at(simulated, signal, time):
    """Level of a signal just after a time, in ns."""
    level = "x"
    for name, when, value in simulated:
        if name == signal and when <= time:
            level = value
    return level


def test_clear_held_from_time_zero(simulated):
    # RESET_B is 0 from the start and rises at 2 ns, before the first edge
    assert at(simulated, "Q", 1.0) == "0"
    assert at(simulated, "IQ1", 1.0) == "0"


def test_q_rises_two_edges_after_d(simulated):
    # D rises at 8 ns, CLK rises at 15 and 25 ns
    assert at(simulated, "IQ1", 15.0) == "1"
    assert at(simulated, "Q", 25.357) == "0"
    assert ("Q", 25.358, "1") in simulated
    assert ("Q", 45.315, "0") in simulated


def test_clear_empties_both_stages_without_a_clock(simulated):
    # RESET_B falls at 67 ns between edges, and rises again at 71 ns with D high
    assert ("Q", 67.228, "0") in simulated
    assert at(simulated, "IQ1", 67.0) == "0"
    assert at(simulated, "Q", 75.5) == "0"
    assert ("Q", 85.358, "1") in simulated


def test_notifiers_spoil_the_state(simulated):
    # the data notifier moves at 88 ns, the common one at 118 ns
    assert at(simulated, "IQ1", 88.0) == "x"
    assert at(simulated, "Q", 95.0) == "1"
    assert at(simulated, "Q", 95.4) == "x"
    assert at(simulated, "Q", 105.4) == "1"
    assert at(simulated, "IQ1", 118.0) == "x" and at(simulated, "Q", 118.0) == "x"
    assert at(simulated, "Q", 120.3) == "0"
