# ============================================================================
# test_block.py: netlist, cell counts and figures of the routed block
# ============================================================================
import collections
import os
import re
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
    assert counts[name("c2r", 1)] == 2 and counts[name("c2", 1)] == 2 and counts[name("buf", 1)] == 3
    assert sum(counts.values()) == 22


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


# ----------------------------------------------------------------------------
# Clock tree cells
# ----------------------------------------------------------------------------
SMALL_NETLIST = collections.Counter({name("inv", 1): 1, name("buf", 4): 1, name("sync2", 1): 1})


def small_instances(*extra):
    text = (CASES / "instances.txt").read_text().replace("end of instances\n", "")
    text += "".join(f"instance {line}\n" for line in extra) + "end of instances\n"
    return block.parse_instances(text, "case.odb")


def test_tree_buffers_and_dummy_load_are_counted_apart():
    instances = small_instances()
    tree = block.tree_cells(instances)
    assert tree == collections.Counter({name("buf", 4): 2, name("buf", 1): 1})
    assert block.compare_counts(SMALL_NETLIST, block.cell_counts(instances), tree) == []


@pytest.mark.parametrize("extra, cell", [
    (f"rebuffer1 {name('buf', 4)}", name("buf", 4)),
    (f"hold1 {name('buf', 1)}", name("buf", 1)),
    (f"clkbuf_2_0_clk {name('inv', 1)}", name("inv", 1)),
    ("clkbuf_2_1_clk sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__clkbuf_4"),
    (f"clkload1x {name('buf', 1)}", name("buf", 1)),
])
def test_cell_outside_the_tree_fails(extra, cell):
    instances = small_instances(extra)
    [problem] = block.compare_counts(SMALL_NETLIST, block.cell_counts(instances), block.tree_cells(instances))
    assert problem.startswith(f"{cell}:")


def test_netlist_buffer_missing_beside_the_tree_fails():
    instances = small_instances()
    del instances["u_buf"]
    [problem] = block.compare_counts(SMALL_NETLIST, block.cell_counts(instances), block.tree_cells(instances))
    assert problem == f"{name('buf', 4)}: 1 in the netlist, 2 in the routed block, 2 of them in the clock tree"


def test_counts_without_the_tree_fail():
    instances = small_instances()
    assert len(block.compare_counts(SMALL_NETLIST, block.cell_counts(instances))) == 2


@pytest.mark.parametrize("text, returncode", [
    ("instance u_inv sky130_ds_sc_7t__inv_1\n", 0),
    ("instance u_inv sky130_ds_sc_7t__inv_1\nend of instances\n", 1),
    ("end of instances\n", 0),
    ("instance u_inv\nend of instances\n", 0),
    ("instance u_inv sky130_ds_sc_7t__inv_1\ninstance u_inv sky130_ds_sc_7t__inv_2\nend of instances\n", 0),
])
def test_unfinished_empty_or_garbled_database_read_fails(text, returncode):
    with pytest.raises(block.BlockError):
        block.parse_instances(text, "case.odb", returncode)


def test_supply_pin_without_a_net_fails():
    text = (CASES / "instances.txt").read_text()
    text = text.replace("end of instances", "floating clkbuf_0_clk VPWR\nend of instances")
    with pytest.raises(block.BlockError, match="supply pins without a net: clkbuf_0_clk/VPWR"):
        block.parse_instances(text, "case.odb")


def test_missing_database_fails():
    with pytest.raises(block.BlockError, match="no database"):
        block.routed_cells(CASES / "no_such.odb")


# ----------------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------------
def test_routed_block_holds_each_cell_as_often_as_the_netlist():
    routed, tree = block.routed_cells(ROUTED)
    assert block.compare_counts(block.check_netlist(NETLIST, CELLS), routed, tree) == []
    assert set(routed) == set(CELLS)


def test_clock_tree_is_built_from_the_library_buffers():
    routed, tree = block.routed_cells(ROUTED)
    assert sum(tree.values()) >= 1
    assert {block.function_of(cell) for cell in tree} == {"buf"}


def test_second_run_gives_the_same_cell_counts(tmp_path):
    flow_home = os.environ.get("FLOW_HOME")
    assert flow_home, "FLOW_HOME is not set"
    first = block.routed_cells(ROUTED)
    cores = max(1, len(os.sched_getaffinity(0)) // 2)
    result = subprocess.run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/block/config.mk",
                             f"WORK_HOME={tmp_path}", f"NUM_CORES={cores}"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=1200)
    assert result.returncode == 0, result.stdout[-3000:]
    second = block.routed_cells(tmp_path / "results" / block.PLATFORM / "bridge" / "base" / "6_final.odb")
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
    area = block.cell_area(block.routed_cells(ROUTED)[0], str(ROOT / "build" / "lef" / "{cell}.lef"))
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


def test_path_of_another_group_fails():
    text = (CASES / "report_checks_tt.txt").read_text()
    with pytest.raises(block.BlockError, match="group path delay, not clk"):
        block.parse_path(text, "clk")


def test_second_path_in_a_report_fails():
    text = (CASES / "report_checks_tt.txt").read_text()
    with pytest.raises(block.BlockError, match="more than one path"):
        block.parse_path(text + text)


# ----------------------------------------------------------------------------
# Clock skew and slack
# ----------------------------------------------------------------------------
def timing_text():
    return (CASES / "timing_tt.txt").read_text()


def test_corner_timing_is_read_section_by_section():
    timing = block.parse_timing(timing_text(), "clk")
    assert timing["skew"] == {"setup": pytest.approx(0.0001), "hold": pytest.approx(0.0001)}
    assert timing["setup"] == {"start": "u_sync_taken", "end": "taken", "slack": pytest.approx(3.4071)}
    assert timing["hold"] == {"start": "u_sync_req", "end": "u_ack_clk", "slack": pytest.approx(0.3259)}
    assert (timing["path"]["start"], timing["path"]["end"]) == ("req_b", "req_y")
    assert timing["path"]["slack"] == pytest.approx(0.7230)


@pytest.mark.parametrize("setup, hold", [("0.0123", "0.0456"), ("0.0456", "0.0123")])
def test_setup_and_hold_skew_keep_their_own_values(setup, hold):
    text = timing_text().replace(" 0.0001 setup skew", f" {setup} setup skew")
    text = text.replace(" 0.0001 hold skew", f" {hold} hold skew")
    skew = block.parse_timing(text, "clk")["skew"]
    assert skew == {"setup": float(setup), "hold": float(hold)}


@pytest.mark.parametrize("old, new, found", [
    ("section skew\n", "", "sections handshake, setup, hold"),
    ("section hold\n", "section setup\n", "sections handshake, skew, setup, setup"),
    (" 0.0001 hold skew", " nan hold skew", "unread line: nan hold skew"),
    (" 0.0001 setup skew\n", "", "lacks the setup or the hold skew"),
    ("-0.2297 target latency u_sync_taken/CLK ^", "-0.2297 target latency", "unread line"),
    ("Clock clk\n", "Clock clk_other\n", "not clk twice"),
    ("Path Group: clk\nPath Type: min", "Path Group: path delay\nPath Type: min", "not clk"),
    ("0.3259   slack (MET)", "0.3259   slack", "no complete path"),
])
def test_garbled_or_missing_section_fails(old, new, found):
    text = timing_text()
    assert old in text
    with pytest.raises(block.BlockError, match=re.escape(found)):
        block.parse_timing(text.replace(old, new, 1), "clk")


def test_section_without_a_path_fails():
    text = timing_text()
    start = text.index("section hold\n") + len("section hold\n")
    end = text.index("end of report")
    with pytest.raises(block.BlockError, match="no complete path"):
        block.parse_timing(text[:start] + "No paths found.\n\n" + text[end:], "clk")


def test_report_gives_skew_and_slacks_at_each_corner(tmp_path):
    timing = {}
    for corner, change in (("tt", 1.0), ("ss", 2.0)):
        text = timing_text().replace("3.4071   slack", f"{3.4071 - change:.4f}   slack")
        timing[corner] = block.parse_timing(text, "clk")
        for stage in timing[corner]["path"]["stages"]:
            stage["table"] = stage["delay"]
    metrics = dict(small_metrics(), utilisation=0.1, route_errors=0)
    routed = collections.Counter({name("buf", 4): 3, name("sync2", 1): 1})
    tree = collections.Counter({name("buf", 4): 2})
    netlist = collections.Counter({name("buf", 4): 1, name("sync2", 1): 1})
    block.write_report(tmp_path / "block.rst", "a test", metrics, netlist, routed, tree, timing, 3.0, 5.0)
    text = (tmp_path / "block.rst").read_text()
    assert "period of 5.0 ns (200 MHz)" in text
    assert re.search(r"^tt\s+0\.1\s+0\.1\s+2\.407\s+``taken``\s+0\.326\s+``u_ack_clk``$", text, re.M)
    assert re.search(r"^ss\s+0\.1\s+0\.1\s+1\.407\s+``taken``", text, re.M)
    assert re.search(rf"^``{name('buf', 4)}``\s+1\s+2\s+3$", text, re.M)


def test_routed_timing_is_read_at_tt():
    liberty = ROOT / "lib" / f"{LIBRARY}__tt_025C_1v80.lib"
    text = block.run_sta(ROUTED, RESULTS / "6_final.spef", ROOT / "block" / "bridge.sdc", liberty)
    timing = block.parse_timing(text, "clk")
    assert timing["setup"]["slack"] > 0 and timing["hold"]["slack"] > 0


# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------
def test_constraints_of_the_block():
    sdc = ROOT / "block" / "bridge.sdc"
    assert (block.sdc_clock(sdc), block.sdc_period(sdc), block.sdc_budget(sdc)) == ("clk", 5.0, 3.0)


def test_missing_budget_fails(tmp_path):
    (tmp_path / "case.sdc").write_text("set_load 0.005 [all_outputs]\n")
    with pytest.raises(block.BlockError, match="no budget_ns"):
        block.sdc_budget(tmp_path / "case.sdc")


@pytest.mark.parametrize("clocks", [0, 2])
def test_other_than_one_clock_fails(tmp_path, clocks):
    lines = [f"create_clock -name clk{index} -period 5.0 [get_ports clk{index}]\n" for index in range(clocks)]
    (tmp_path / "case.sdc").write_text("".join(lines))
    with pytest.raises(block.BlockError, match=f"{clocks} clocks, not one"):
        block.sdc_clock(tmp_path / "case.sdc")
