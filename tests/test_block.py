# ============================================================================
# test_block.py: netlist, cell counts and figures of the routed block
# ============================================================================
import collections
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dimple_sync import block
from dimple_sync.cells import CELLS
from dimple_sync.template import LIBRARY

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases" / "block"
NETLIST = ROOT / "block" / "bridge.v"
ROUTED  = ROOT / "build" / "block" / "6_final.odb"
FLOW    = ROOT / "build" / "block" / "flow"
LOGS    = FLOW / "logs" / block.PLATFORM / "bridge" / "base"
RESULTS = FLOW / "results" / block.PLATFORM / "bridge" / "base"
TT_LIB  = ROOT / "build" / "lib" / f"{LIBRARY}__tt_025C_1v80.lib"


def name(function, drive):
    return f"{LIBRARY}__{function}_{drive}"


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "dimple_sync", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def test_bridge_uses_every_drive_of_every_logic_cell():
    counts = block.check_netlist(NETLIST, CELLS)
    logic = {cell for cell in CELLS if not block.is_physical(cell)}
    assert set(counts) == logic
    assert counts[name("c2r", 1)] == 2 and counts[name("buf", 1)] == 3
    assert sum(counts.values()) == 18


def test_statement_that_is_not_an_instance_fails():
    with pytest.raises(block.BlockError, match="not a cell instance: assign z = a"):
        block.netlist_cells(CASES / "assign.v")


def test_missing_netlist_fails():
    with pytest.raises(block.BlockError, match="no_such.v"):
        block.netlist_cells(CASES / "no_such.v")


def test_cell_missing_from_the_library_stops_with_its_name():
    with pytest.raises(block.BlockError, match="not in the library: sky130_ds_sc_7t__nand2_1"):
        block.check_netlist(CASES / "unknown_cell.v", CELLS)

    result = run_cli("block-cells", CASES / "unknown_cell.v")
    assert result.returncode != 0
    assert "sky130_ds_sc_7t__nand2_1" in result.stderr


def test_block_target_checks_the_netlist_before_the_flow(tmp_path):
    # a stand-in flow, since make -n still runs the recursive make
    (tmp_path / "Makefile").write_text("all:\n\t@echo stand-in flow\n")
    result = subprocess.run(["make", "-n", "-W", "block/bridge.v", "build/block/6_final.odb",
                             f"FLOW_HOME={tmp_path}"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    check = result.stdout.index("dimple_sync block-cells block/bridge.v\n")
    flow = result.stdout.index(f"{tmp_path}/Makefile")
    assert check < flow


# ----------------------------------------------------------------------------
# Count comparison
# ----------------------------------------------------------------------------
def test_equal_counts_with_taps_and_fills_added_pass():
    netlist = collections.Counter({name("inv", 1): 2, name("c2", 1): 1})
    routed = collections.Counter({name("inv", 1): 2, name("c2", 1): 1, name("tap", 1): 4, name("fill", 8): 9})
    assert block.compare_counts(netlist, routed) == []


@pytest.mark.parametrize("written, placed", [(2, 1), (1, 2)])
def test_unequal_count_fails_in_both_orders(written, placed):
    netlist = collections.Counter({name("buf", 1): written})
    routed = collections.Counter({name("buf", 1): placed})
    [problem] = block.compare_counts(netlist, routed)
    assert f"{written} in the netlist, {placed} in the routed block" in problem


def test_logic_cell_added_by_the_flow_fails():
    netlist = collections.Counter({name("inv", 1): 1})
    routed = collections.Counter({name("inv", 1): 1, name("buf", 4): 1})
    [problem] = block.compare_counts(netlist, routed)
    assert problem.startswith(name("buf", 4))


def test_written_tap_that_vanishes_fails():
    netlist = collections.Counter({name("tap", 1): 1})
    assert block.compare_counts(netlist, collections.Counter()) != []


@pytest.mark.parametrize("text, returncode", [
    ("master sky130_ds_sc_7t__inv_1\n", 0),
    ("master sky130_ds_sc_7t__inv_1\nend of instances\n", 1),
    ("end of instances\n", 0),
])
def test_unfinished_or_empty_database_read_fails(text, returncode):
    with pytest.raises(block.BlockError):
        block.parse_masters(text, "case.odb", returncode)


def test_missing_database_fails():
    with pytest.raises(block.BlockError, match="no database"):
        block.odb_cells(CASES / "no_such.odb")


# ----------------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------------
def test_routed_block_holds_each_cell_as_often_as_the_netlist():
    routed = block.odb_cells(ROUTED)
    assert block.compare_counts(block.check_netlist(NETLIST, CELLS), routed) == []
    assert set(routed) == set(CELLS)


def test_second_run_gives_the_same_cell_counts(tmp_path):
    flow_home = os.environ.get("FLOW_HOME")
    assert flow_home, "FLOW_HOME is not set"
    first = block.odb_cells(ROUTED)
    cores = max(1, len(os.sched_getaffinity(0)) // 2)
    result = subprocess.run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/block/config.mk",
                             f"WORK_HOME={tmp_path}", f"NUM_CORES={cores}"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=1200)
    assert result.returncode == 0, result.stdout[-3000:]
    second = block.odb_cells(tmp_path / "results" / block.PLATFORM / "bridge" / "base" / "6_final.odb")
    assert second == first


# ----------------------------------------------------------------------------
# Figures of the report
# ----------------------------------------------------------------------------
def test_cell_area_equals_the_sum_of_lef_sizes():
    counts = collections.Counter({name("inv", 1): 2, name("tap", 1): 1, name("fill", 8): 5})
    inv_1 = 3 * 0.46 * 2.38
    tap_1 = 1 * 0.46 * 2.38
    assert block.cell_area(counts, str(ROOT / "lef" / "{cell}.lef")) == pytest.approx(2 * inv_1 + tap_1, abs=1e-9)


def test_routed_utilisation_against_lef_sizes():
    metrics = block.flow_metrics(LOGS)
    area = block.cell_area(block.odb_cells(ROUTED), str(ROOT / "build" / "lef" / "{cell}.lef"))
    assert area == pytest.approx(metrics["cells_um2"], abs=0.01)
    assert area / metrics["core_um2"] == pytest.approx(metrics["utilisation"], rel=1e-3)


def test_missing_metric_fails(tmp_path):
    shutil.copy(LOGS / "6_report.json", tmp_path)
    with pytest.raises(block.BlockError, match="5_2_route.json"):
        block.flow_metrics(tmp_path)


def test_wire_length_of_a_small_def():
    # net a: 4 um of met1 and 2.5 um of met2; net b: 1.5 and 1 um of met3
    assert block.def_wire_length(CASES / "routed_def.txt") == pytest.approx(9.0)


def test_routed_wire_length_against_the_router():
    metrics = block.flow_metrics(LOGS)
    assert block.def_wire_length(RESULTS / "6_final.def") == pytest.approx(metrics["wire_um"], abs=1.0)


def test_die_and_row_areas_of_a_small_def():
    # die 20 by 20 um; rows of 10 and 12 sites of 0.46 by 2.38 um
    die, rows = block.def_areas(CASES / "routed_def.txt", 0.46 * 2.38)
    assert die == pytest.approx(400.0)
    assert rows == pytest.approx(22 * 0.46 * 2.38)


def test_routed_areas_against_the_flow():
    metrics = block.flow_metrics(LOGS)
    die, rows = block.def_areas(RESULTS / "6_final.def", 0.46 * 2.38)
    assert die == pytest.approx(metrics["die_um2"], abs=0.01)
    assert rows == pytest.approx(metrics["core_um2"], abs=0.01)


def small_metrics():
    site = 0.46 * 2.38
    return {"die_um2": 400.0, "core_um2": 22 * site, "cells_um2": 4 * site, "wire_um": 9.0}


def test_cross_check_of_matching_figures_passes():
    routed = collections.Counter({name("tap", 1): 4, name("fill", 8): 2})
    assert block.cross_check(small_metrics(), routed, str(ROOT / "lef" / "{cell}.lef"),
                             CASES / "routed_def.txt", 0.46 * 2.38) == []


@pytest.mark.parametrize("figure, value, found", [
    ("core_um2", 22 * 0.46 * 2.38 + 0.011, "core area"),
    ("die_um2", 400.0 - 0.011, "die area"),
    ("cells_um2", 4 * 0.46 * 2.38 + 0.011, "cell area"),
    ("wire_um", 9.0 + 1.091, "wire length"),
    ("wire_um", 9.0 - 1.091, "wire length"),
])
def test_cross_check_just_past_each_tolerance_fails(figure, value, found):
    metrics = small_metrics()
    metrics[figure] = value
    routed = collections.Counter({name("tap", 1): 4})
    [problem] = block.cross_check(metrics, routed, str(ROOT / "lef" / "{cell}.lef"),
                                  CASES / "routed_def.txt", 0.46 * 2.38)
    assert problem.startswith(found)


def test_def_without_rows_fails():
    with pytest.raises(block.BlockError, match="no units, die area or rows"):
        block.def_areas(CASES / "assign.v", 1.0)


def test_def_without_nets_fails(tmp_path):
    (tmp_path / "empty.def").write_text("VERSION 5.8 ;\nUNITS DISTANCE MICRONS 1000 ;\nEND DESIGN\n")
    with pytest.raises(block.BlockError, match="no units or no NETS"):
        block.def_wire_length(tmp_path / "empty.def")


# ----------------------------------------------------------------------------
# Worst path
# ----------------------------------------------------------------------------
def worst_path():
    return block.parse_path((CASES / "report_checks_tt.txt").read_text())


def test_worst_path_is_read_stage_by_stage():
    path = worst_path()
    assert (path["start"], path["end"]) == ("req_b", "req_y")
    assert path["arrival"] == pytest.approx(2.2685)
    assert path["slack"] == pytest.approx(0.7315)
    assert [stage["instance"] for stage in path["stages"]] == [
        "u_join_ab", "u_join_in", "u_stage1", "u_stage2", "u_stage3", "u_req_y"]
    first = path["stages"][0]
    assert (first["input"], first["edge"], first["slew_in"], first["load"], first["delay"]) == \
        ("B", "fall", 0.1001, 0.0036, 0.3417)


def test_path_without_slack_fails():
    text = (CASES / "report_checks_tt.txt").read_text()
    with pytest.raises(block.BlockError, match="no complete path"):
        block.parse_path(text.replace("slack (MET)", ""))


def test_timer_delays_agree_with_the_liberty_tables():
    assert block.check_stages(worst_path()["stages"], TT_LIB.read_text()) == []


def test_stage_delay_just_past_the_tolerance_fails():
    liberty = TT_LIB.read_text()
    stages = worst_path()["stages"][:1]
    block.check_stages(stages, liberty)
    table = stages[0]["table"]

    stages[0]["delay"] = table * 1.019
    assert block.check_stages(stages, liberty) == []
    stages[0]["delay"] = table * 1.021
    assert len(block.check_stages(stages, liberty)) == 1


def test_swapped_edge_is_found():
    stages = worst_path()["stages"]
    for stage in stages:
        stage["edge"] = "rise" if stage["edge"] == "fall" else "fall"
    assert len(block.check_stages(stages, TT_LIB.read_text())) >= len(stages) - 1


@pytest.mark.parametrize("cell", ["first_larger", "second_larger"])
def test_largest_conditional_arc_is_taken_in_either_order(cell):
    liberty = (CASES / "two_arcs.lib").read_text()
    assert block.liberty_delay(liberty, cell, "A", "rise", 0.01, 0.001) == pytest.approx(0.300)


def test_arc_missing_from_the_liberty_fails():
    liberty = (CASES / "two_arcs.lib").read_text()
    with pytest.raises(block.BlockError, match="no rise arc from B"):
        block.liberty_delay(liberty, "first_larger", "B", "rise", 0.01, 0.001)


def test_missing_budget_fails(tmp_path):
    (tmp_path / "case.sdc").write_text("set_load 0.005 [all_outputs]\n")
    with pytest.raises(block.BlockError, match="no budget_ns"):
        block.sdc_budget(tmp_path / "case.sdc")
