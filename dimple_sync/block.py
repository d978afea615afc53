# ============================================================================
# block.py: flow platform, netlist and cell counts of the routed block
# ============================================================================
import collections
import glob
import json
import os
import re
import shutil
import subprocess

from .area import AreaError, lef_area
from .characterise.tables import LibertyError, cell_arcs, lookup
from .template import LIBRARY

STOCK_PLATFORM = "sky130hd"
PLATFORM       = "sky130ds"
PHYSICAL       = ("tap", "fill")

# files taken unchanged from the stock platform
STOCK_FILES = {
    "lef/sky130_fd_sc_hd.tlef": "lef/sky130_fd_sc_hd.tlef",
    "make_tracks.tcl":          "make_tracks.tcl",
    "setRC.tcl":                "setRC.tcl",
    "fastroute.tcl":            "fastroute.tcl",
    "rcx_patterns.rules":       "rcx_patterns.rules",
    "fill.json":                "fill.json",
    "sky130hd.lyp":             "sky130hd.lyp",
    f"{STOCK_PLATFORM}.lyt":    f"{PLATFORM}.lyt",
}

OWN_FILES = ("config.mk",)


class BlockError(Exception):
    pass


def _openroad(script, purpose, timeout):
    """Runs a Tcl script in openroad and returns what it printed."""
    try:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit"],
                                input=script, capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BlockError(f"openroad did not {purpose}: {error}")
    return result


def _read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise BlockError(f"{path}: {error}")


# ----------------------------------------------------------------------------
# Platform
# ----------------------------------------------------------------------------
def merged_lef(site_lef, cell_lefs):
    """One LEF of the site and every macro, as the flow reads a library."""
    site = _lef_body(site_lef, "SITE")
    macros = [_lef_body(path, "MACRO") for path in cell_lefs]
    lines = ["# Written by dimple_sync (python -m dimple_sync platform).",
             "VERSION 5.7 ;", "NOWIREEXTENSIONATPIN ON ;", 'DIVIDERCHAR "/" ;',
             'BUSBITCHARS "[]" ;', "", site, ""]
    for macro in macros:
        lines += [macro, ""]
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


def _lef_body(path, keyword):
    text = _read(path)
    match = re.search(rf"^\s*{keyword} (\S+).*?^\s*END \1\s*$", text, re.M | re.S)
    if not match:
        raise BlockError(f"{path}: no {keyword} found")
    return match.group(0).strip("\n")


def assemble_platform(out, flow_home, own_dir, lef_dir, lib_dir, gds_dir, cells):
    stock = os.path.join(flow_home, "platforms", STOCK_PLATFORM)
    if not os.path.isdir(stock):
        raise BlockError(f"{stock}: no stock platform")
    if os.path.isdir(out):
        shutil.rmtree(out)
    for folder in ("lef", "lib", "gds"):
        os.makedirs(os.path.join(out, folder))

    # stock technology
    for source, target in STOCK_FILES.items():
        path = os.path.join(stock, source)
        if not os.path.isfile(path):
            raise BlockError(f"{path}: missing from the stock platform")
        shutil.copyfile(path, os.path.join(out, target))

    # own settings
    for name in OWN_FILES:
        shutil.copyfile(os.path.join(own_dir, name), os.path.join(out, name))

    # library views
    site_lef = os.path.join(lef_dir, f"{LIBRARY}.site.lef")
    cell_lefs = [os.path.join(lef_dir, f"{cell}.lef") for cell in cells]
    with open(os.path.join(out, "lef", f"{LIBRARY}.lef"), "w") as handle:
        handle.write(merged_lef(site_lef, cell_lefs))
    libs = sorted(glob.glob(os.path.join(lib_dir, f"{LIBRARY}__*.lib")))
    if not libs:
        raise BlockError(f"{lib_dir}: no Liberty of {LIBRARY}")
    for path in libs:
        shutil.copy(path, os.path.join(out, "lib"))
    for cell in cells:
        path = os.path.join(gds_dir, f"{cell}.gds")
        if not os.path.isfile(path):
            raise BlockError(f"{path}: no GDS")
        shutil.copy(path, os.path.join(out, "gds"))


# ----------------------------------------------------------------------------
# Structural netlist
# ----------------------------------------------------------------------------
_INSTANCE = re.compile(r"^(\w+)\s+(\w+)\s*\((.*)\)$", re.S)
_DECLARATION = re.compile(r"^(input|output|inout|wire)\b")


def netlist_cells(path):
    """Count each cell of a structural Verilog module; any other statement fails."""
    text = _read(path)
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    module = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not module:
        raise BlockError(f"{path}: no module")
    counts = collections.Counter()
    for statement in module.group(3).split(";"):
        statement = " ".join(statement.split())
        if not statement or _DECLARATION.match(statement):
            continue
        match = _INSTANCE.match(statement)
        if not match:
            raise BlockError(f"{path}: not a cell instance: {statement[:60]}")
        counts[match.group(1)] += 1
    if not counts:
        raise BlockError(f"{path}: no cell instance")
    return counts


def unknown_cells(counts, library):
    return sorted(set(counts) - set(library))


def check_netlist(path, library):
    counts = netlist_cells(path)
    missing = unknown_cells(counts, library)
    if missing:
        raise BlockError(f"{path}: cells not in the library: {', '.join(missing)}")
    return counts


# ----------------------------------------------------------------------------
# Routed database
# ----------------------------------------------------------------------------
# TritonCTS names its tree buffers clkbuf_*, its latency buffers delaybuf_*
# and its dummy loads clkload<n>.
TREE_NAME     = re.compile(r"^(?:clkbuf_\w+|delaybuf_\w+|clkload\d+)$")
TREE_FUNCTION = "buf"

_ODB_SCRIPT = """
read_db {odb}
foreach inst [[ord::get_db_block] getInsts] {{
    puts "instance [$inst getName] [[$inst getMaster] getName]"
    foreach iterm [$inst getITerms] {{
        set type [[$iterm getMTerm] getSigType]
        if {{($type == "POWER" || $type == "GROUND") && [$iterm getNet] == "NULL"}} {{
            puts "floating [$inst getName] [[$iterm getMTerm] getName]"
        }}
    }}
}}
puts "end of instances"
"""


def odb_instances(odb, timeout=120):
    """Master of each instance placed in an OpenROAD database.

    A supply pin left without a net fails, since cells added after
    floorplanning miss the global connection unless the flow repeats it."""
    if not os.path.isfile(odb):
        raise BlockError(f"{odb}: no database")
    result = _openroad(_ODB_SCRIPT.format(odb=os.path.abspath(odb)), f"read {odb}", timeout)
    return parse_instances(result.stdout, odb, result.returncode)


def parse_instances(text, odb="database", returncode=0):
    if returncode != 0 or "end of instances" not in text:
        raise BlockError(f"openroad did not finish reading {odb}")
    instances = {}
    floating = []
    for line in text.splitlines():
        if line.startswith("floating "):
            floating.append("/".join(line.split()[1:]))
        if not line.startswith("instance "):
            continue
        words = line.split()
        if len(words) != 3:
            raise BlockError(f"{odb}: unreadable instance line: {line}")
        if words[1] in instances:
            raise BlockError(f"{odb}: instance {words[1]} listed twice")
        instances[words[1]] = words[2]
    if not instances:
        raise BlockError(f"{odb}: no instance")
    if floating:
        raise BlockError(f"{odb}: supply pins without a net: {', '.join(floating)}")
    return instances


def cell_counts(instances):
    return collections.Counter(instances.values())


def is_tree_cell(name, master):
    return (bool(TREE_NAME.match(name)) and master.startswith(f"{LIBRARY}__")
            and function_of(master) == TREE_FUNCTION)


def tree_cells(instances):
    """Count of each master among the cells that clock tree synthesis added."""
    return collections.Counter(master for name, master in instances.items() if is_tree_cell(name, master))


def routed_cells(odb):
    """Count of each master in the routed block, and of those the clock tree added."""
    instances = odb_instances(odb)
    return cell_counts(instances), tree_cells(instances)


def function_of(cell):
    return cell.rsplit("__", 1)[-1].rsplit("_", 1)[0]


def is_physical(cell):
    return function_of(cell) in PHYSICAL


def compare_counts(netlist, routed, tree=None):
    """Differences between the netlist's cells and the routed block's.

    The flow adds taps and fills, and clock tree synthesis adds library
    buffers under its own instance names. Once the tree's cells are taken
    out, every other cell must have the netlist's count exactly."""
    tree = tree or collections.Counter()
    problems = []
    for cell in sorted(set(netlist) | set(routed) | set(tree)):
        written, placed, added = netlist.get(cell, 0), routed.get(cell, 0), tree.get(cell, 0)
        if written == placed - added:
            continue
        if written == 0 and added == 0 and is_physical(cell):
            continue
        problem = f"{cell}: {written} in the netlist, {placed} in the routed block"
        if added:
            problem += f", {added} of them in the clock tree"
        problems.append(problem)
    return problems


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
# The handshake budget's paths form OpenSTA's path group "path delay", and
# the clocked paths the group of their clock.
HANDSHAKE_GROUP = "path delay"
SECTIONS        = ("handshake", "skew", "setup", "hold")

_STA_SCRIPT = """
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]

puts "section handshake"
report_checks -path_delay max -path_group [list "{handshake}"] -fields {{slew cap input_pins}} -digits 4

puts "section skew"
report_clock_skew -setup -digits 4
report_clock_skew -hold -digits 4

puts "section setup"
report_checks -path_delay max -path_group [list {clock}] -digits 4

puts "section hold"
report_checks -path_delay min -path_group [list {clock}] -digits 4
puts "end of report"
"""

# one line of report_checks: cap, slew, delay, time, edge, pin, (cell)
_PATH_LINE = re.compile(r"^\s*(?:(?P<cap>\d+\.\d+)\s+)?(?P<slew>\d+\.\d+)\s+(?P<delay>-?\d+\.\d+)\s+"
                        r"(?P<time>-?\d+\.\d+)\s+(?P<edge>[v^])\s+(?P<pin>\S+)\s+\((?P<cell>[^)]+)\)\s*$")
_SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)", re.M)
_SECTION = re.compile(r"^section (\w+)$", re.M)
_CLOCK = re.compile(r"^Clock (\S+)$", re.M)
_SKEW = re.compile(r"^\s*(-?\d+\.\d+) (setup|hold) skew\s*$", re.M)
_LATENCY = re.compile(r"^\s*-?\d+\.\d+ (?:source|target) latency \S+ [v^]\s*$|^\s*-?\d+\.\d+ CRPR\s*$|^-+$")


def run_sta(odb, spef, sdc, liberty, timeout=300):
    for path in (odb, spef, sdc, liberty):
        if not os.path.isfile(path):
            raise BlockError(f"{path}: missing")
    paths = {name: os.path.abspath(path) for name, path in
             (("liberty", liberty), ("odb", odb), ("sdc", sdc), ("spef", spef))}
    script = _STA_SCRIPT.format(handshake=HANDSHAKE_GROUP, clock=sdc_clock(sdc), **paths)
    result = _openroad(script, f"time {odb}", timeout)
    if result.returncode != 0 or "end of report" not in result.stdout:
        raise BlockError(f"openroad did not finish timing {odb}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def sections(text):
    """Text of each section of a run_sta report; a missing or repeated one fails."""
    marks = list(_SECTION.finditer(text))
    names = [mark.group(1) for mark in marks]
    if names != list(SECTIONS):
        raise BlockError(f"timing report has sections {', '.join(names) or 'none'}, "
                         f"not {', '.join(SECTIONS)}")
    ends = [mark.start() for mark in marks[1:]] + [len(text)]
    return {mark.group(1): text[mark.end():end] for mark, end in zip(marks, ends)}


def parse_timing(text, clock):
    """Worst handshake path, skew and worst setup and hold paths of one corner."""
    parts = sections(text)
    timing = {"path": parse_path(parts["handshake"], HANDSHAKE_GROUP),
              "skew": parse_skew(parts["skew"], clock)}
    for check in ("setup", "hold"):
        timing[check] = parse_check(parts[check], clock)
    return timing


def _path_heads(text, group):
    if len(re.findall(r"^Startpoint: ", text, re.M)) > 1:
        raise BlockError("timing report holds more than one path")
    start = re.search(r"^Startpoint: (\S+)", text, re.M)
    end = re.search(r"^Endpoint: (\S+)", text, re.M)
    found = re.search(r"^Path Group: (.+?)\s*$", text, re.M)
    slack = _SLACK.search(text)
    if not (start and end and found and slack):
        raise BlockError("timing report has no complete path")
    if group is not None and found.group(1) != group:
        raise BlockError(f"timing report path is in group {found.group(1)}, not {group}")
    return start, end, slack


def parse_check(text, group):
    """Ends and slack of the one path of report_checks, which must be in group."""
    start, end, slack = _path_heads(text, group)
    return {"start": start.group(1), "end": end.group(1), "slack": float(slack.group(1))}


def parse_skew(text, clock):
    """Setup and hold skew of one clock from report_clock_skew."""
    clocks = _CLOCK.findall(text)
    if clocks != [clock, clock]:
        raise BlockError(f"clock skew report names {', '.join(clocks) or 'no clock'}, not {clock} twice")
    for line in text.splitlines():
        if line.strip() and not (_CLOCK.match(line) or _SKEW.match(line) or _LATENCY.match(line)):
            raise BlockError(f"clock skew report has an unread line: {line.strip()}")
    skews = _SKEW.findall(text)
    if [kind for _, kind in skews] != ["setup", "hold"]:
        raise BlockError("clock skew report lacks the setup or the hold skew")
    return {kind: float(value) for value, kind in skews}


def parse_path(text, group=None):
    """Stages, arrival and slack of the one path of report_checks."""
    start, end, slack = _path_heads(text, group)
    arrival = re.search(r"^\s*(-?\d+\.\d+)\s+data arrival time", text, re.M)
    if not arrival:
        raise BlockError("timing report has no complete path")
    pins = []
    for line in text[start.end():arrival.start()].splitlines():
        match = _PATH_LINE.match(line)
        if match:
            pins.append(match.groupdict())
    stages = []
    for before, after in zip(pins, pins[1:]):
        if "/" not in after["pin"] or before["pin"].split("/")[0] != after["pin"].split("/")[0]:
            continue
        if after["cap"] is None:
            raise BlockError(f"timing report gives no load on {after['pin']}")
        stages.append({
            "instance": after["pin"].split("/")[0],
            "cell":     after["cell"],
            "input":    before["pin"].split("/")[1],
            "output":   after["pin"].split("/")[1],
            "edge":     "rise" if after["edge"] == "^" else "fall",
            "slew_in":  float(before["slew"]),
            "load":     float(after["cap"]),
            "delay":    float(after["delay"]),
        })
    if not stages:
        raise BlockError("timing report path passes through no cell")
    return {"start": start.group(1), "end": end.group(1), "arrival": float(arrival.group(1)),
            "slack": float(slack.group(1)), "stages": stages}


def liberty_delay(liberty_text, cell, input_pin, edge, slew, load):
    """Largest table delay of one arc, over its conditions, in the Liberty units (ns, pF)."""
    try:
        arcs = [tables for pin, _, tables in cell_arcs(liberty_text, cell) if pin == input_pin]
    except LibertyError as error:
        raise BlockError(str(error))
    delays = [lookup(tables[edge], slew, load) for tables in arcs if edge in tables]
    if not delays:
        raise BlockError(f"{cell}: no {edge} arc from {input_pin}")
    return max(delays)


def check_stages(stages, liberty_text, tolerance=0.02):
    """Each stage's delay against a lookup of its lumped load in the Liberty tables.

    The timer uses the routed RC network, so the two differ by the wire's
    shielding only; a wrong table, edge or unit lands far outside."""
    problems = []
    for stage in stages:
        table = liberty_delay(liberty_text, stage["cell"], stage["input"], stage["edge"],
                              stage["slew_in"], stage["load"])
        stage["table"] = table
        if abs(stage["delay"] - table) > tolerance * table:
            problems.append(f"{stage['instance']}: timer {stage['delay']:.4f} ns, "
                            f"table {table:.4f} ns")
    return problems


# ----------------------------------------------------------------------------
# Flow metrics
# ----------------------------------------------------------------------------
METRICS = {
    "die_um2":       ("6_report.json", "finish__design__die__area"),
    "core_um2":      ("6_report.json", "finish__design__core__area"),
    "cells_um2":     ("6_report.json", "finish__design__instance__area__stdcell"),
    "utilisation":   ("6_report.json", "finish__design__instance__utilization__stdcell"),
    "wire_um":       ("5_2_route.json", "detailedroute__route__wirelength"),
    "route_errors":  ("5_2_route.json", "detailedroute__route__drc_errors"),
}


def flow_metrics(log_dir):
    figures = {}
    for name, (filename, key) in METRICS.items():
        path = os.path.join(log_dir, filename)
        try:
            with open(path) as handle:
                figures[name] = float(json.load(handle)[key])
        except (OSError, ValueError, KeyError) as error:
            raise BlockError(f"{path}: no {key} ({error})")
    return figures


def cell_area(counts, lef_pattern):
    """Placed area of the cells, from the LEF sizes, as a hand check of the flow's."""
    total = 0.0
    for cell, count in counts.items():
        if function_of(cell) == "fill":
            continue
        try:
            total += count * lef_area(lef_pattern.format(cell=cell), cell)
        except AreaError as error:
            raise BlockError(str(error))
    return total


def cross_check(metrics, routed, lef_pattern, def_path, site_um2):
    """The flow's areas and wire length against the LEF sizes and the DEF."""
    problems = []
    die, rows = def_areas(def_path, site_um2)
    for label, flow, own, source in (("die area", metrics["die_um2"], die, "the DEF"),
                                     ("core area", metrics["core_um2"], rows, "the DEF"),
                                     ("cell area", metrics["cells_um2"], cell_area(routed, lef_pattern),
                                      "the LEF sizes")):
        if abs(flow - own) > 0.01:
            problems.append(f"{label} {flow:.2f} um2 from the flow, {own:.2f} from {source}")
    wire = def_wire_length(def_path)
    if abs(wire - metrics["wire_um"]) > 1 + 0.01 * wire:
        problems.append(f"wire length {metrics['wire_um']:.0f} um from the router, {wire:.1f} from the DEF")
    return problems


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def _table(header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(str(value).ljust(width) for value, width in zip(row, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def write_report(path, run, metrics, netlist, routed, tree, timing, budget_ns, period_ns):
    """The block's figures as a reStructuredText page."""
    logic = sum(count for cell, count in routed.items() if not is_physical(cell))
    added = sum(tree.values())
    summary = [
        ("Die area", f"{metrics['die_um2']:.1f} um2"),
        ("Core area", f"{metrics['core_um2']:.1f} um2"),
        ("Cell area, taps included", f"{metrics['cells_um2']:.2f} um2"),
        ("Utilisation", f"{100 * metrics['utilisation']:.1f} %"),
        ("Netlist instances", f"{logic - added}"),
        ("Clock tree cells", f"{added}"),
        ("Taps and fills", f"{sum(routed.values()) - logic}"),
        ("Wire length", f"{metrics['wire_um']:.0f} um"),
        ("Router violations at the end", f"{metrics['route_errors']:.0f}"),
    ]
    cells = sorted(set(netlist) | set(routed))
    counts = [(f"``{cell}``", netlist.get(cell, 0), tree.get(cell, 0), routed.get(cell, 0)) for cell in cells]
    clock = [(corner, f"{1000 * figures['skew']['setup']:.1f}", f"{1000 * figures['skew']['hold']:.1f}",
              f"{figures['setup']['slack']:.3f}", f"``{figures['setup']['end']}``",
              f"{figures['hold']['slack']:.3f}", f"``{figures['hold']['end']}``")
             for corner, figures in timing.items()]
    text = [
        ".. Written by python -m dimple_sync block-report; do not edit.",
        "",
        "=======================",
        "Routed block ``bridge``",
        "=======================",
        "",
        "The block joins three request channels into a three-stage Muller pipeline of",
        "C-elements with reset, forks its output to two sinks and to a clocked domain,",
        "and joins their acknowledges. The request enters the clocked domain through",
        "``sync2``, and the joined acknowledge re-enters it through another. Its netlist",
        "is ``block/bridge.v`` and its flow settings are in ``block/``. It was placed",
        "and routed by OpenROAD-flow-scripts on the platform that ``make platform``",
        f"assembles. The figures below come from {run}.",
        "",
        "1. Figures",
        "==========",
        "",
        "The figures are the flow's own. The report command recomputed each of",
        "them before writing: the die and core areas from the DEF's die box and",
        "rows, the cell area from the LEF sizes of the placed cells and the wire",
        "length from the centre lines of the DEF's routes.",
        "",
        _table(("Figure", "Value"), summary),
        "",
        "2. Cells",
        "========",
        "",
        "Each cell of the netlist is placed exactly as often as it is written. Taps",
        "and fills are added by the flow, and clock tree synthesis adds the",
        "library's own buffers, which the table counts apart.",
        "",
        _table(("Cell", "Netlist", "Clock tree", "Routed"), counts),
        "",
        "3. Clock",
        "========",
        "",
        f"The clock ``clk`` has a period of {period_ns:.1f} ns ({1000 / period_ns:.0f} MHz). OpenSTA propagates",
        "it through the routed tree with the parasitics that the flow extracted at",
        "its nominal corner, so the ss figures use nominal wires with ss cells. The",
        "skew is the largest difference in clock latency between a launching and a",
        "capturing register, as ``report_clock_skew`` gives it for setup and for",
        "hold checks. The paths into D of the synchronisers are false paths, so the",
        "worst slacks belong to clocked paths only.",
        "",
        "The following table gives the skew and the worst slacks at each corner.",
        "",
        _table(("Corner", "Setup skew ps", "Hold skew ps", "Setup slack ns", "Setup endpoint",
                "Hold slack ns", "Hold endpoint"), clock),
        "",
        "4. Worst handshake path",
        "=======================",
        "",
        "Each path from an input, or from the clock pin of ``u_ack_clk``, to an output",
        f"is held to {budget_ns:.1f} ns. The table column is a lookup of the stage's input",
        "slew and lumped load in this library's Liberty, as a check of the timer's",
        "figure.",
        "",
    ]
    for corner, figures in timing.items():
        worst = figures["path"]
        text += [f"At {corner}, the worst path runs from ``{worst['start']}`` to ``{worst['end']}``. "
                 f"It arrives at {worst['arrival']:.3f} ns, with {worst['slack']:.3f} ns of slack.", ""]
        rows = [(stage["instance"], stage["cell"].rsplit("__", 1)[-1], f"{stage['input']} {stage['edge']}",
                 f"{1000 * stage['load']:.1f}", f"{1000 * stage['slew_in']:.0f}", f"{1000 * stage['delay']:.1f}",
                 f"{1000 * stage['table']:.1f}") for stage in worst["stages"]]
        text += [_table(("Instance", "Cell", "Arc", "Load fF", "Slew in ps", "Delay ps", "Table ps"), rows), ""]
    with open(path, "w") as handle:
        handle.write("\n".join(text))


def def_wire_length(def_path):
    """Centre-line length of the routed signal wires of a DEF, in um."""
    text = _read(def_path)
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    nets = re.search(r"^NETS \d+ ;(.*?)^END NETS", text, re.M | re.S)
    if not (units and nets):
        raise BlockError(f"{def_path}: no units or no NETS section")
    total = 0
    for piece in re.split(r"\b(?:ROUTED|NEW)\s+\w+", nets.group(1))[1:]:
        piece = piece.split("+")[0].split(";")[0]
        points = re.findall(r"\(\s*(\S+)\s+(\S+)(?:\s+\S+)?\s*\)", piece)
        previous = None
        for x, y in points:
            if previous is None:
                current = (int(x), int(y))
            else:
                current = (previous[0] if x == "*" else int(x), previous[1] if y == "*" else int(y))
                total += abs(current[0] - previous[0]) + abs(current[1] - previous[1])
            previous = current
    return total / int(units.group(1))


def def_areas(def_path, site_um2):
    """Die area and the area of the placement rows of a DEF, in um2."""
    text = _read(def_path)
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    die = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, re.M)
    rows = re.findall(r"^ROW \S+ \w+ -?\d+ -?\d+ \w+ DO (\d+) BY (\d+) STEP", text, re.M)
    if not (units and die and rows):
        raise BlockError(f"{def_path}: no units, die area or rows")
    scale = int(units.group(1))
    x0, y0, x1, y1 = (int(value) for value in die.groups())
    sites = sum(int(across) * int(up) for across, up in rows)
    return (x1 - x0) * (y1 - y0) / scale ** 2, sites * site_um2


# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------
def _sdc_number(sdc, name):
    match = re.search(rf"^set {name}\s+(\d+(?:\.\d+)?)\s*$", _read(sdc), re.M)
    if not match:
        raise BlockError(f"{sdc}: no {name}")
    return float(match.group(1))


def sdc_budget(sdc):
    return _sdc_number(sdc, "budget_ns")


def sdc_period(sdc):
    return _sdc_number(sdc, "period_ns")


def sdc_clock(sdc):
    """Name of the one clock of a constraints file."""
    clocks = re.findall(r"^\s*create_clock\b.*?-name\s+(\S+)", _read(sdc), re.M)
    if len(clocks) != 1:
        raise BlockError(f"{sdc}: {len(clocks)} clocks, not one")
    return clocks[0]
