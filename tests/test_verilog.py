# ============================================================================
# test_verilog.py: Verilog models and their specify delays
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from dimple_sync import verilog
from dimple_sync.characterise import tables
from dimple_sync.verilog import VerilogError

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "verilog"
INV_2 = "sky130_ds_sc_7t__inv_2"
C2_1  = "sky130_ds_sc_7t__c2_1"


def read(name):
    return (CASES / name).read_text()


def test_lookup_on_a_grid_point_and_between():
    table = ([0.01, 0.1], [0.001, 0.011], np.array([[1.0, 2.0], [3.0, 5.0]]))
    assert tables.lookup(table, 0.01, 0.001) == 1.0
    assert tables.lookup(table, 0.1, 0.011) == 5.0
    # halfway on both axes: the mean of the four corners
    assert tables.lookup(table, 0.055, 0.006) == pytest.approx(2.75)
    # outside the table the nearest edge holds
    assert tables.lookup(table, 2.0, 0.001) == 3.0


def test_inverter_delays_come_from_its_tables():
    text = verilog.model(INV_2, read("small.lib"), "small.lib")
    # 50 ps lies halfway between the slews 0.01 and 0.09 ns, 10 fF on the load 0.01 pF
    assert "(A => Y) = (0.0300, 0.0200);" in text
    assert "not (Y, A);" in text


def test_c_element_has_one_delay_for_each_condition():
    text = verilog.model(C2_1, read("small.lib"), "small.lib")
    assert "if (B) (A => Q) = 0.1500;" in text
    assert "if (!B) (A => Q) = 0.2500;" in text
    assert "sky130_ds_sc_7t__udp_c2 state (Q, A, B);" in text


def test_cell_missing_from_liberty_fails():
    with pytest.raises(VerilogError, match="sky130_ds_sc_7t__inv_4: not in the Liberty"):
        verilog.model("sky130_ds_sc_7t__inv_4", read("small.lib"), "small.lib")


def test_garbled_table_fails():
    with pytest.raises(VerilogError, match="holds 2 values, not 2 by 2"):
        verilog.model(INV_2, read("garbled.lib"), "garbled.lib")


def test_missing_liberty_file_fails(tmp_path):
    with pytest.raises(VerilogError, match="cannot read"):
        verilog.write_models([INV_2], str(tmp_path / "none.lib"), str(tmp_path))


def test_tie_model_needs_no_timing():
    text = verilog.model("sky130_ds_sc_7t__tie_1", read("small.lib"), "small.lib")
    assert "module sky130_ds_sc_7t__tie_1 (HI, LO);" in text
    assert "assign HI = 1'b1;" in text and "assign LO = 1'b0;" in text
    assert "specify" not in text


def test_reset_c_element_uses_its_primitive():
    text = verilog.C2R_PRIMITIVE
    rows = [line.split("//")[0].split() for line in text.splitlines() if line.strip().endswith(";")
            and ":" in line]
    table = [row for row in rows if len(row) == 8]
    # RESET_B low clears whatever A, B and Q hold
    assert ["?", "?", "0", ":", "?", ":", "0", ";"] in table
    # the C-element part only while RESET_B is high
    assert ["1", "1", "1", ":", "?", ":", "1", ";"] in table
    assert not [row for row in table if row[2] == "0" and row[6] != "0"]
