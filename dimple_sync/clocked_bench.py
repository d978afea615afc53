# ============================================================================
# clocked_bench.py: energy and reset benches of sync2 candidates
# ============================================================================
import math

from .cells import full_name
from .characterise.decks import LEAKAGE_OPTIONS
from .energy_bench import BANNER, KIT, RULE, aligned, measures
from .spice import SpiceError, parse_measures
from .sync2 import FIRST_OUTPUT
from .template import LIBRARY

PARTS    = ("own", "ref")
KIT_FLOP = f"{KIT}__dfrtp_1"
DRIVES   = (1, 2, 4)

# energy bench timing, ns
PERIOD   = 5.0
RAMP     = 0.05
LEAD     = 0.5
RELEASE  = 0.5
QUIET    = (2.5, 4.0)
FIRST    = 5.0
CYCLES   = 2
EDGES    = 11

# first rising CLK edge of each window, and the figure it gives
WINDOWS  = {"clock0": 0, "clock1": 5, "toggle": 9}
FIGURES  = {"clock0": "clock0_fj", "clock1": "clock1_fj", "toggle": "fj"}

# falling CLK edges at which D changes, starting low
D_EDGES  = (2, 7, 8, 9, 10)

# reset bench: a node is low or high within this fraction of the supply
MARGIN   = 0.1

# printed larger held figure against the two it was taken from
MATCH    = 1e-6


# ----------------------------------------------------------------------------
# Energy deck
# ----------------------------------------------------------------------------
ENERGY_HEAD = f"""\
{LIBRARY} clocked energy bench
{BANNER}
* energy per clock cycle of sync2 against two {KIT}__dfrtp_N in series
{BANNER}

{RULE}
* Stimulus
{RULE}
.param load     = 5f
.param lead     = {LEAD:g}n
.param period   = {PERIOD:g}n
.param cycles   = {CYCLES}

* RESET_B is released before the quiet window, in which leakage is taken with
* CLK and D low. Each figure covers whole cycles from lead before a rising CLK
* edge. Two cycles are taken, because with D toggling Q rises in one cycle and
* falls in the next, and only the pair starts and ends in the same state.
* D is low for the first window. It rises at falling edge 2, so both stages
* hold 1 from edge 5, and toggles from falling edge 7, so both stages toggle
* from edge 9. D changes only at falling CLK edges, so setup and hold are met.
.param t_quiet  = {QUIET[0]:g}n
.param t_still  = {QUIET[1]:g}n
"""


def ns(value):
    return f"{value:g}n"


def pwl(points):
    """PWL source text from (time in ns, level 0 or 1) points, four pairs a line."""
    pairs = [f"{ns(time)} {'{vdd}' if level else '0'}" for time, level in points]
    lines = [" ".join(pairs[start:start + 4]) for start in range(0, len(pairs), 4)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def edge(points, time, level):
    points += [(time, 1 - level), (time + RAMP, level)]


def clock_points():
    points = [(0.0, 0)]
    for number in range(EDGES):
        rise = FIRST + number * PERIOD
        edge(points, rise, 1)
        edge(points, rise + PERIOD / 2, 0)
    return points


def d_rises():
    """Falling CLK edges at which D rises."""
    return D_EDGES[::2]


def d_points():
    points, level = [(0.0, 0)], 0
    for number in D_EDGES:
        level ^= 1
        edge(points, FIRST + (number + 0.5) * PERIOD, level)
    return points


def start_of(window):
    return f"t_{window}"


def at(window, cycles):
    """Time lead before a point of a window, cycles after its first rising edge."""
    offset = f"+{cycles:g}*period" if cycles else ""
    return f"{{{start_of(window)}{offset}-lead}}"


def checked_parts(parts):
    if not parts:
        raise ValueError("no parts to simulate")
    unknown = [label for label in parts if label not in PARTS]
    if unknown:
        raise ValueError(f"unknown part {unknown[0]!r} (known: {', '.join(PARTS)})")
    return [label for label in PARTS if label in parts]


def part_rows(label, cell, pair):
    """The sync2 cell, or with pair the flop twice in series, with its own sense sources."""
    supply = [[f"Vpwr_{label}", "vdd", f"pwr_{label}", "0"],
              [f"Vpb_{label}", "vdd", f"pb_{label}", "0"],
              [f"Vd_{label}", "d", f"d_{label}", "0"],
              [f"Vclk_{label}", "clk", f"clk_{label}", "0"]]
    rails = f"0 0 pb_{label} pwr_{label}"
    if pair:
        cells = [[f"X{label}_1", f"clk_{label} d_{label} rst {rails} q1_{label}", cell],
                 [f"X{label}_2", f"clk_{label} q1_{label} rst {rails} q_{label}", cell]]
    else:
        cells = [[f"X{label}", f"clk_{label} d_{label} rst q_{label} {rails}", cell]]
    return supply + cells + [[f"C{label}", f"q_{label}", "0", "{load}"]]


def window_rows(label, window):
    current = f"par('i(vpwr_{label})+i(vpb_{label})')"
    name = f"{label}_q_{window}"
    rows = [[name, "integ", current, f"from={at(window, 0)}", f"to={at(window, CYCLES)}"]]
    inputs = []

    # input charge from lead before each rising edge to lead before the next input edge
    for cycle in range(CYCLES):
        inputs.append(f"{name}_clk{cycle + 1}")
        rows.append([inputs[-1], "integ", f"i(vclk_{label})",
                     f"from={at(window, cycle)}", f"to={at(window, cycle + 0.5)}"])
    first = WINDOWS[window]
    rises = [number - first for number in d_rises() if first <= number < first + CYCLES]
    for count, cycle in enumerate(rises, 1):
        inputs.append(f"{name}_d{count}")
        rows.append([inputs[-1], "integ", f"i(vd_{label})",
                     f"from={at(window, cycle + 0.5)}", f"to={at(window, cycle + 1)}"])

    charge = " + ".join([f"{name} - {label}_i_leak*cycles*period"] + inputs)
    rows.append([f"{label}_{FIGURES[window]}", f"param='vdd*({charge})/cycles*1e15'"])
    return rows


def deck_of(units, ratios=()):
    """Deck for units, (label, cell, pair) each, and ratio rows (label over label)."""
    windows = [f".param {start_of(window):<8} = {ns(FIRST + first * PERIOD)}" for window, first in WINDOWS.items()]
    end = FIRST + EDGES * PERIOD - LEAD
    lines = ENERGY_HEAD.splitlines() + windows + [f".param t_end    = {ns(end)}", ""]

    sources = [["Vdd", "vdd", "0", "{vdd}"],
               ["Vrst", "rst", "0", pwl([(0.0, 0), (RELEASE, 0), (RELEASE + RAMP, 1)])],
               ["Vclk", "clk", "0", pwl(clock_points())],
               ["Vd", "d", "0", pwl(d_points())]]
    lines += ["* supply and inputs", *aligned(sources), ""]
    lines += ["* Gear integration, because the trapezoidal rule rings on the supply current",
              "* after the release and buries the leakage. The default gmin would add as",
              "* much again to the leakage. A 10 ps step keeps the figures within 0.5 % of",
              "* a 5 ps step.",
              ".option method=gear gmin=1e-15", ".tran 1p {t_end} 0 10p"]

    for label, cell, pair in units:
        rows = [[f"{label}_i_leak", "avg", f"par('i(vpwr_{label})+i(vpb_{label})')",
                 "from={t_quiet}", "to={t_still}"]]
        for window in WINDOWS:
            rows += window_rows(label, window)
        rows.append([f"{label}_clock_fj", f"param='max({label}_clock0_fj, {label}_clock1_fj)'"])
        title = f"two {cell} in series" if pair else cell
        lines += ["", RULE, f"* {title} ({label}), with its own sense sources", RULE]
        lines += aligned(part_rows(label, cell, pair))
        lines += ["", *measures(rows)]

    if ratios:
        rows = []
        for own, ref in ratios:
            rows += [[f"{own}_ratio", f"param='{own}_fj/{ref}_fj'"],
                     [f"{own}_clock_ratio", f"param='{own}_clock_fj/{ref}_clock_fj'"]]
        lines += ["", RULE, "* Ratios to the kit, with D toggling and with D held", RULE, *measures(rows)]
    return "\n".join(lines + ["", ".end"]) + "\n"


def energy_deck(parts):
    """Deck of the circuit study for parts, a mapping or (label, cell) pairs:
    "own" to the sync2 subcircuit, "ref" to the flop placed twice in series
    (None for dfrtp_1)."""
    cells = dict(parts)
    labels = checked_parts(cells)
    if "ref" in cells and cells["ref"] is None:
        cells["ref"] = KIT_FLOP
    if "own" in cells and not cells["own"]:
        raise ValueError("the own part needs the name of its subcircuit")
    return deck_of([(label, cells[label], label == "ref") for label in labels])


def bench_deck(drives=DRIVES):
    """Deck of the energy bench: each drive of sync2 beside two dfrtp of that drive."""
    if not drives:
        raise ValueError("no drives to simulate")
    units, ratios = [], []
    for drive in drives:
        if drive not in DRIVES or drives.count(drive) > 1:
            raise ValueError(f"drive {drive!r} is unknown or listed twice (known: {', '.join(map(str, DRIVES))})")
        own, ref = f"sync2_{drive}", f"ref_sync2_{drive}"
        units += [(own, full_name("sync2", drive), False), (ref, f"{KIT}__dfrtp_{drive}", True)]
        ratios.append((own, ref))
    return deck_of(units, ratios)


# ----------------------------------------------------------------------------
# Energy figures
# ----------------------------------------------------------------------------
# fj with D toggling, clock0_fj and clock1_fj with D held, clock_fj the larger
# of these two, and i_leak in A
ENERGY_FIELDS = ("fj", "clock0_fj", "clock1_fj", "clock_fj", "i_leak")


def energy_figures(log, parts, who="clocked energy bench"):
    """Figures of each part from the energy bench's log, as part: {field: value}."""
    labels = checked_parts(parts)
    values = parse_measures(log, [f"{label}_{field}" for label in labels for field in ENERGY_FIELDS], who)
    result = {}
    for label in labels:
        energy = {field: values[f"{label}_{field}"] for field in ENERGY_FIELDS}
        for field, value in energy.items():
            if not value > 0:
                raise SpiceError(f"{who}: {label}_{field} is {value:g}, not above 0")
        larger = max(energy["clock0_fj"], energy["clock1_fj"])
        if not math.isclose(energy["clock_fj"], larger, rel_tol=MATCH):
            raise SpiceError(f"{who}: {label}_clock_fj is {energy['clock_fj']:g}, "
                            f"not the larger held figure {larger:g}")
        result[label] = energy
    return result


# ----------------------------------------------------------------------------
# Reset deck
# ----------------------------------------------------------------------------
def reset_states():
    """(name, RESET_B, D, CLK, stored value) of every instance."""
    states = [(f"reset_d{d}_clk{clk}", 0, d, clk, None) for d in (0, 1) for clk in (0, 1)]
    states += [(f"stored{stored}_d{d}_clk{clk}", 1, d, clk, stored)
               for stored in (0, 1) for d in (0, 1) for clk in (0, 1)]
    return states


def holding(latch, clk):
    """Masters (sync2 names them M1, M2) hold while CLK is high, slaves while it is low."""
    return latch.name.startswith("M") == bool(clk)


def expected_levels(latches, reset_b, clk, stored, d=None):
    """(node label, net, level) of the nodes that must sit at a rail.

    In reset every stage holds 0. Released, every latch that holds keeps the
    stored value and passes it on to q1 and Q; the first master, open while
    CLK is low, takes D instead."""
    value = stored if reset_b else 0
    levels = [("q1", FIRST_OUTPUT, value), ("q", None, value)]
    for index, latch in enumerate(latches):
        carried = value
        if reset_b and not holding(latch, clk) and index == 0:
            if d is None:
                continue
            carried = d
        # parity is x against the D its stage sampled, so x sits at the
        # carried value XOR parity and xb at the other
        x = carried ^ latch.parity
        tag = latch.name.lower()
        levels += [(f"{tag}_x", latch.x, x), (f"{tag}_xb", latch.xb, x ^ 1)]
    return levels


def pin(level):
    return "vdd" if level else "0"


def reset_deck(cell, latches):
    """Operating points of the sync2 subcircuit cell with RESET_B low and
    released; latches are its storage pairs as sync2.latches gives them."""
    lines = [f"{LIBRARY} clocked reset bench", BANNER,
             f"* supply current of {cell} in reset and released", BANNER,
             "* the default gmin would add about as much current as the leakage itself",
             LEAKAGE_OPTIONS, "", "Vdd  vdd  0  {vdd}"]

    rows, nodesets, prints = [], [], [["let", "supply", "=", "v(vdd)"]]
    for name, reset_b, d, clk, stored in reset_states():
        rows += [[f"Vpwr_{name}", "vdd", f"pwr_{name}", "0"],
                 [f"Vpb_{name}", "vdd", f"pb_{name}", "0"],
                 [f"X{name}", f"{pin(clk)} {pin(d)} {pin(reset_b)} q_{name} 0 0 pb_{name} pwr_{name}", cell],
                 None]
        prints.append(["let", f"{name}_i", "=", f"i(vpwr_{name}) + i(vpb_{name})"])
        # every storage node is steered, open latches too, because .nodeset
        # on the holding ones alone once let the operating point settle in
        # the other stored value
        for label, net, level in expected_levels(latches, reset_b, clk, stored, d):
            node = f"q_{name}" if net is None else f"x{name}.{net}"
            prints.append(["let", f"{name}_{label}", "=", f"v({node})"])
            if reset_b and label not in ("q1", "q"):
                nodesets.append(f".nodeset v({node})={'{vdd}' if level else 0}")

    names = [row[1] for row in prints]
    lines += ["", RULE, "* States, one instance each with its own sense sources", RULE, *aligned(rows)]
    lines += ["* stored value of the released instances", *nodesets, ""]
    lines += [".control", "op", *aligned(prints)]
    lines += ["print " + " ".join(names[start:start + 8]) for start in range(0, len(names), 8)]
    return "\n".join(lines + [".endc", "", ".end"]) + "\n"


# ----------------------------------------------------------------------------
# Reset figures
# ----------------------------------------------------------------------------
def reset_figures(log, latches, who="clocked reset bench"):
    """Largest supply current with RESET_B low (reset_a) and high (running_a),
    and their ratio, each instance checked to hold the state it was given."""
    states = reset_states()
    wanted = ["supply"]
    for name, reset_b, d, clk, stored in states:
        levels = expected_levels(latches, reset_b, clk, stored, d)
        wanted += [f"{name}_i"] + [f"{name}_{label}" for label, _, _ in levels]
    values = parse_measures(log, wanted, who)
    supply = values["supply"]
    if not supply > 0:
        raise SpiceError(f"{who}: supply is {supply:g} V")

    currents = {0: [], 1: []}
    for name, reset_b, d, clk, stored in states:
        current = values[f"{name}_i"]
        for label, _, level in expected_levels(latches, reset_b, clk, stored, d):
            volts = values[f"{name}_{label}"]
            held = volts > (1 - MARGIN) * supply if level else volts < MARGIN * supply
            if not held:
                raise SpiceError(f"{who}: {name}: {label} is at {volts:g} V, not {level}, "
                                f"drawing {current:g} A")
        if not current > 0:
            raise SpiceError(f"{who}: {name}: supply current is {current:g} A, not above 0")
        currents[reset_b].append(current)

    reset_a, running_a = max(currents[0]), max(currents[1])
    return {"reset_a": reset_a, "running_a": running_a, "ratio": reset_a / running_a}
