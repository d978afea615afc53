# ============================================================================
# constraints.py: setup, hold, recovery, removal and pulse widths
# ============================================================================
import json
import math
import os
from dataclasses import dataclass, field

import numpy as np

from . import CharacteriseError
from . import decks, measure
from .clocked import clocked_of
from .corners import corner as corner_named
from .corners import model_header
from .runner import MIN_LOAD, fresh_session, read_waves

SLEWS       = (0.01e-9, 0.5e-9, 1.5e-9)
RESOLUTION  = 2e-12
BRACKET     = (-1.5e-9, 3.2e-9)
PULSES      = (0.0, 4.7e-9)
STEPS       = 12            # 4.7 ns down to 1.15 ps
FIRST_STEP  = 64e-12        # walk from the starting guess of a table
EDGE_STEP   = 16e-12        # least and largest first step along the first row or column
WIDE_STEP   = 128e-12
NEAR_STEP   = 8e-12         # walk from a guess made from three neighbours
WIDENINGS   = 10
START       = 0.0           # starting guess of a constraint table
PULSE_START = 0.2e-9        # and of the pulse widths
DEGRADE     = 0.10          # growth of the first stage's clock-to-output delay

# Trial timing, with room for the extracted sync2_1 at ss, whose first stage
# follows CLK by up to 1.3 ns and Q by about 1.1 ns.
FAST        = 0.01e-9       # slew of every edge that is not timed
T_RELEASE   = 0.1e-9
T_DATA      = 0.2e-9
T_PREPARE   = 0.6e-9        # first preparing clock edge, 0.4 ns after D (sync2's setup at ss is 0.23 ns)
PERIOD      = 3.0e-9        # of the preparing edges
HIGH        = 2.0e-9        # CLK high after the timed edge's ramp
LOW         = 1.0e-9
LAST        = 2.0e-9        # for Q after the second edge
MAX_STEP    = 50e-12
LOAD        = MIN_LOAD

# jobs of one cell and corner: (kind, edge) of each table or pulse width
GROUPS = {
    "setup":    (("setup", "rise"), ("setup", "fall")),
    "hold":     (("hold", "rise"), ("hold", "fall")),
    "recovery": (("recovery", "rise"),),
    "removal":  (("removal", "rise"),),
    "pulse":    (("clock_high", "rise"), ("clock_low", "fall"), ("clear_low", "fall")),
}
TABLES = ("setup", "hold", "recovery", "removal")

# Liberty pin and constraint edge of each pulse width
PULSE_PINS = {"clock_high": ("CLK", "rise"), "clock_low": ("CLK", "fall"), "clear_low": ("RESET_B", "fall")}


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------
def steps_needed(low, high, resolution):
    return max(0, math.ceil(math.log2((high - low) / resolution) - 1e-9))


def bisect(stores, low, high, resolution=RESOLUTION, steps=STEPS, where="bisection"):
    """Final bracket of a bisection that takes low as failing and high as storing.

    The ends themselves are not simulated.  The bracket must come within
    the resolution in the given count of steps; one that needs more fails
    before any trial is run."""
    if not high > low:
        raise CharacteriseError(f"{where}: bracket {low * 1e12:.4g} to {high * 1e12:.4g} ps is empty")
    needed = steps_needed(low, high, resolution)
    if needed > steps:
        raise CharacteriseError(f"{where}: a bracket of {(high - low) * 1e12:.4g} ps needs {needed} steps to "
                                f"reach {resolution * 1e12:.3g} ps, more than {steps}")
    for _ in range(needed):
        middle = (low + high) / 2
        if stores(middle):
            high = middle
        else:
            low = middle
    return low, high


def search(stores, guess, step, limits, where, widenings=WIDENINGS):
    """Smallest value within limits at which stores() holds, within the resolution.

    From the guess, steps that double in length walk towards the boundary
    until one trial stores and the one beside it fails.  The bisection
    between the two then takes at most STEPS steps."""
    low_limit, high_limit = limits
    value = min(max(guess, low_limit), high_limit)
    if stores(value):
        high = value
        for _ in range(widenings):
            if high <= low_limit:
                raise CharacteriseError(f"{where}: the cell stores even at {high * 1e12:.4g} ps")
            low = max(low_limit, high - step)
            if not stores(low):
                break
            high, step = low, 2 * step
        else:
            raise CharacteriseError(f"{where}: no failing value within {widenings} steps below "
                                    f"{value * 1e12:.4g} ps")
    else:
        low = value
        for _ in range(widenings):
            if low >= high_limit:
                raise CharacteriseError(f"{where}: the cell does not store even at {low * 1e12:.4g} ps")
            high = min(high_limit, low + step)
            if stores(high):
                break
            low, step = high, 2 * step
        else:
            raise CharacteriseError(f"{where}: no storing value within {widenings} steps above "
                                    f"{value * 1e12:.4g} ps")
    return bisect(stores, low, high, where=where)[1]


def along(known, slews, target):
    """Guess and first step for the next point along a row or column.

    After one point the guess is that point.  After two it lies halfway
    between the last point and the straight line through both, since the
    figures bend away from the line towards slow slews, and the first step
    is half the distance between the two."""
    if len(known) == 1:
        return known[0], FIRST_STEP
    (s0, v0), (s1, v1) = zip(slews[-2:], known[-2:])
    line = v1 + (v1 - v0) * (target - s1) / (s1 - s0)
    return (line + v1) / 2, min(WIDE_STEP, max(EDGE_STEP, abs(line - v1) / 2))


def predict(values, row, column, slews=SLEWS):
    """Guess and first step at a grid point from the points already found,
    or None for the first point."""
    if row == 0 and column == 0:
        return None
    if row == 0:
        return along(values[0][:column], slews[:column], slews[column])
    if column == 0:
        return along([values[k][0] for k in range(row)], slews[:row], slews[row])
    return values[row][column - 1] + values[row - 1][column] - values[row - 1][column - 1], NEAR_STEP


# ----------------------------------------------------------------------------
# Trials
# ----------------------------------------------------------------------------
class Waves:
    """PWL points of the inputs, built edge by edge in time order."""

    def __init__(self, pins):
        self.points = {pin: [(0.0, 0)] for pin in pins}
        self.level = {pin: 0 for pin in pins}
        self.end = 0.0

    def edge(self, pin, middle, level, slew):
        ramp = slew * decks.RAMP_PER_SLEW
        start = middle - ramp / 2
        if start <= self.points[pin][-1][0]:
            raise CharacteriseError(f"trial: {pin} edge at {middle * 1e9:.4f} ns overlaps the one before")
        self.points[pin] += [(start, self.level[pin]), (start + ramp, level)]
        self.level[pin] = level
        self.end = max(self.end, start + ramp)
        return start + ramp

    def pulse(self, pin, middle, width, slew):
        """Away from the pin's level and back, width apart at 50 %.  Both
        ramps keep the slew, so a pulse narrower than the ramp turns back
        before it reaches the other rail."""
        ramp = slew * decks.RAMP_PER_SLEW
        start = middle - ramp / 2
        if start <= self.points[pin][-1][0]:
            raise CharacteriseError(f"trial: {pin} pulse at {middle * 1e9:.4f} ns overlaps the edge before")
        old = self.level[pin]
        new = 1 - old
        if width > ramp:
            self.points[pin] += [(start, old), (start + ramp, new), (start + width, new),
                                 (start + width + ramp, old)]
        else:
            peak = (width + ramp) / 2
            self.points[pin] += [(start, old), (start + peak, old + (new - old) * peak / ramp),
                                 (start + 2 * peak, old)]
        self.end = max(self.end, start + width + ramp)
        return start + width + ramp


@dataclass
class Plan:
    waves: Waves
    reference: float            # 50 % time of the edge the delay is timed from
    q1_before: int
    q1_after: int
    watch: float                # the first stage's output is watched from here
    judge: float                # to here, where it must have settled
    q_end: int                  # Q at the end, after the second edge (None: not judged)
    stop: float
    q_judge: int = None         # Q where the first stage is judged, where it matters
    notes: dict = field(default_factory=dict)


def ramp_of(slew):
    return slew * decks.RAMP_PER_SLEW


def plan(kind, edge, clock_slew, pin_slew, value, full=True):
    """Stimulus and expectations of one trial.

    Setup and hold time D against the rising CLK edge, recovery and removal
    time RESET_B, and the pulses hold CLK high or low, or RESET_B low, for
    the given width.  A value of None gives the nominal trial of the kind.
    A trial that is not full stops where the first stage is judged."""
    waves = Waves(("CLK", "D", "RESET_B"))
    rc, rp = ramp_of(clock_slew), ramp_of(pin_slew)
    prepared = {("setup", "fall"): 1, ("hold", "rise"): 1, ("clear_low", "fall"): 2}.get((kind, edge), 0)
    if kind not in ("recovery", "removal"):
        waves.edge("RESET_B", T_RELEASE, 1, FAST)
    if prepared or kind in ("recovery", "removal", "clock_high"):
        waves.edge("D", T_DATA, 1, FAST)
    for number in range(prepared):
        waves.edge("CLK", T_PREPARE + number * PERIOD, 1, FAST)
        waves.edge("CLK", T_PREPARE + (number + 0.5) * PERIOD, 0, FAST)
    free = T_PREPARE + prepared * PERIOD
    q1_before = 1 if prepared else 0
    q_judge = None

    if kind == "setup":
        captured = 1 if edge == "rise" else 0
        clock = free + max(rc / 2, BRACKET[1] + rp / 2)
        if value is not None:
            waves.edge("D", clock - value, captured, pin_slew)
        waves.edge("CLK", clock, 1, clock_slew)
    elif kind == "hold":
        captured = 0 if edge == "rise" else 1
        waves.edge("D", free, captured, FAST)
        clock = free + ramp_of(FAST) + max(rc / 2, rp / 2 - BRACKET[0])
        waves.edge("CLK", clock, 1, clock_slew)
        if value is not None:
            waves.edge("D", clock + value, 1 - captured, pin_slew)
    elif kind == "recovery":
        captured = 1
        clock = free + max(rc / 2, BRACKET[1] + rp / 2)
        waves.edge("RESET_B", clock - value, 1, pin_slew)
        waves.edge("CLK", clock, 1, clock_slew)
    elif kind == "removal":
        captured = 0
        clock = free + max(rc / 2, rp / 2 - BRACKET[0])
        waves.edge("CLK", clock, 1, clock_slew)
        waves.edge("RESET_B", clock + value, 1, pin_slew)
    elif kind == "clock_high":
        captured = 1
        clock = free + rc / 2
        waves.pulse("CLK", clock, PULSES[1] if value is None else value, clock_slew)
    elif kind == "clock_low":
        captured = 1
        waves.edge("CLK", T_PREPARE, 1, FAST)
        waves.edge("D", T_PREPARE + T_DATA, 1, FAST)
        falling = T_PREPARE + 2 * T_DATA + rc / 2
        width = PULSES[1] if value is None else value
        waves.pulse("CLK", falling, width, clock_slew)
        clock = falling + width
    elif kind == "clear_low":
        captured = 0
        clock = free + rp / 2
        waves.pulse("RESET_B", clock, PULSES[1] if value is None else value, pin_slew)
        q_judge = 0
    else:
        raise CharacteriseError(f"trial: unknown kind {kind}")

    # The first stage is judged once it has had time after the timed edge and
    # after the last ramp; a full trial then lets CLK fall, if it is high, and
    # rise once more, so that Q takes its value.
    judge = max(waves.end + LOW, clock + (rp if kind == "clear_low" else rc) / 2 + HIGH)
    if not full:
        return Plan(waves, clock, q1_before, captured, free, judge, None, judge, q_judge)
    if kind not in ("clear_low", "clock_high"):
        waves.edge("CLK", judge + ramp_of(FAST) / 2, 0, FAST)
    second = waves.end + LOW
    waves.edge("CLK", second, 1, FAST)
    return Plan(waves, clock, q1_before, captured, free, second - ramp_of(FAST) / 2, captured, second + LAST,
                q_judge)


def crossings(time, wave, level, start, stop):
    """Every crossing of a level in [start, stop], as (time, rising)."""
    time = np.asarray(time)
    wave = np.asarray(wave)
    inside = np.nonzero((time[1:] >= start) & (time[:-1] <= stop))[0]
    found = []
    for index in inside:
        v0, v1 = wave[index], wave[index + 1]
        if (v0 < level) == (v1 < level):
            continue
        moment = time[index] + (level - v0) * (time[index + 1] - time[index]) / (v1 - v0)
        if start <= moment <= stop:
            found.append((float(moment), bool(v1 > v0)))
    return found


def judge(plan, time, first, q, vdd, nominal):
    """Whether the cell stored correctly, the first stage's delay, and why not.

    The first stage's output must cross half the supply once, the right
    way (or never, where it keeps its value), no more than DEGRADE later
    than the nominal delay, and settle before the second edge; Q must then
    take the first stage's value."""
    hits = crossings(time, first, vdd / 2, plan.watch, plan.judge)
    delay = None
    if plan.q1_before == plan.q1_after:
        if hits:
            return False, None, f"first stage crossed {len(hits)} times"
    else:
        if len(hits) != 1 or hits[0][1] != bool(plan.q1_after):
            return False, None, f"first stage crossed {len(hits)} times, not once to {plan.q1_after}"
        delay = hits[0][0] - plan.reference
        if nominal is not None and delay > (1 + DEGRADE) * nominal:
            return False, delay, f"first stage delay {delay * 1e12:.2f} ps against {nominal * 1e12:.2f} ps"
    checks = [("first stage", first, plan.judge, plan.q1_after)]
    if plan.q_end is not None:
        checks.append(("Q", q, plan.stop, plan.q_end))
    if plan.q_judge is not None:
        checks.append(("Q before the second edge", q, plan.judge, plan.q_judge))
    for name, wave, moment, level in checks:
        volts = float(np.interp(moment, time, wave))
        if abs(volts - level * vdd) > measure.SETTLED * vdd:
            return False, delay, f"{name} at {volts:.3g} V at {moment * 1e9:.4f} ns, not {level}"
    return True, delay, "stores"


# ----------------------------------------------------------------------------
# Job
# ----------------------------------------------------------------------------
class ConstraintJob:
    """Constraint tables or pulse widths of one clocked cell and corner, in one ngspice process."""

    def __init__(self, cell, corner_name, netlist, folder, group):
        found = clocked_of(cell)
        if found is None:
            raise CharacteriseError(f"{cell}: not a clocked cell")
        if group not in GROUPS:
            raise CharacteriseError(f"{cell}: unknown constraint group {group!r}")
        self.cell = cell
        self.corner = corner_named(corner_name)
        self.function, _ = found
        self.netlist = netlist
        self.folder = folder
        self.group = group
        self.ports = decks.read_ports(netlist, cell, self.function)
        self.runs = 0
        self.nominals = {}

    def start(self):
        header = model_header(self.corner)
        trials = decks.sweep_deck(self.cell, self.function, self.ports, self.netlist, self.corner, header)
        self.session = fresh_session(self.folder, "trials.sp", trials, self.cell)
        self.log = open(os.path.join(self.folder, "trials.log"), "w")
        self.session.command(f"alter cload = {LOAD:.6e}")

    def stop(self):
        self.session.close()
        self.log.close()

    def run(self):
        self.start()
        try:
            found = {"cell": self.cell, "corner": self.corner.name, "slews": list(SLEWS), "tables": {},
                     "pulses": {}}
            for kind, edge in GROUPS[self.group]:
                if kind in TABLES:
                    found["tables"].setdefault(kind, {})[edge] = self.table(kind, edge)
                else:
                    pin, pin_edge = PULSE_PINS[kind]
                    found["pulses"].setdefault(pin, {})[pin_edge] = self.pulse_widths(kind, edge)
            found["trials"] = self.runs
        finally:
            self.stop()
        with open(os.path.join(self.folder, "result.json"), "w") as handle:
            json.dump(found, handle, indent=1, sort_keys=True)
        return found

    # ------------------------------------------------------------------------
    # One trial
    # ------------------------------------------------------------------------
    def simulate(self, trial):
        vdd = self.corner.vdd
        self.runs += 1
        data = f"trial{self.runs}.txt"
        first = f"v(xdut.{self.function.first_output})"
        names = [first, f"v({decks.node(self.function.output)})"]
        stop = float(f"{trial.stop + 1e-12:.6e}")
        commands = [f"alter @{decks.source(pin)}[pwl] = {decks.pwl(points, vdd)}"
                    for pin, points in trial.waves.points.items()]
        commands += [f"tran {MAX_STEP / 4:.4e} {stop:.6e} 0 {MAX_STEP:.4e}",
                     f"wrdata {data} {' '.join(names)}",
                     "destroy all"]
        self.session.command("\n".join(commands))
        time, waves = read_waves(os.path.join(self.folder, data), names, stop, self.cell)
        os.remove(os.path.join(self.folder, data))
        return time, waves[first], waves[names[1]]

    def verdict(self, kind, edge, clock_slew, pin_slew, value, nominal, full=False):
        trial = plan(kind, edge, clock_slew, pin_slew, value, full)
        time, first, q = self.simulate(trial)
        stored, delay, reason = judge(trial, time, first, q, self.corner.vdd, nominal)
        shown = "nominal" if value is None else f"{value * 1e12:9.3f} ps"
        late = "" if delay is None else f" {delay * 1e12:.2f} ps"
        self.log.write(f"{kind} {edge} clock {clock_slew * 1e9:g} ns pin {pin_slew * 1e9:g} ns {shown}"
                       f"{' full' if full else ''}: {reason}{late}\n")
        return stored, delay

    def nominal(self, kind, edge, clock_slew, pin_slew):
        """Delay of the first stage with the constraint met by far, for the growth limit."""
        if kind == "removal":
            return None
        if kind in ("setup", "hold", "recovery", "clock_high", "clock_low"):
            # the first stage rises or falls; hold of a rising D captures a 0
            falls = (kind, edge) in (("setup", "fall"), ("hold", "rise"))
            key = ("clock", falls, clock_slew)
            trial = ("hold", "rise" if falls else "fall", clock_slew, FAST, None)
        else:
            key = ("clear", pin_slew)
            trial = ("clear_low", "fall", clock_slew, pin_slew, None)
        if key not in self.nominals:
            stored, delay = self.verdict(*trial, None)
            if not stored or delay is None:
                raise CharacteriseError(f"{self.cell} {self.corner.name}: the nominal trial of {kind} {edge} "
                                        f"at {clock_slew * 1e9:g} ns does not store")
            self.nominals[key] = delay
        return self.nominals[key]

    # ------------------------------------------------------------------------
    # Tables and pulse widths
    # ------------------------------------------------------------------------
    def table(self, kind, edge):
        values = [[None] * len(SLEWS) for _ in SLEWS]
        for row, clock_slew in enumerate(SLEWS):
            for column, pin_slew in enumerate(SLEWS):
                nominal = self.nominal(kind, edge, clock_slew, pin_slew)
                where = (f"{self.cell} {self.corner.name} {kind} of {edge} at CLK slew {clock_slew * 1e9:g} ns, "
                         f"pin slew {pin_slew * 1e9:g} ns")

                def stores(value):
                    return self.verdict(kind, edge, clock_slew, pin_slew, value, nominal)[0]

                guess, step = predict(values, row, column) or (START, FIRST_STEP)
                found = search(stores, guess, step, BRACKET, where)
                self.confirm(kind, edge, clock_slew, pin_slew, found, nominal, where)
                values[row][column] = found
        return values

    def confirm(self, kind, edge, clock_slew, pin_slew, value, nominal, where):
        """The search judges the first stage alone; at the value found, Q must follow it."""
        if not self.verdict(kind, edge, clock_slew, pin_slew, value, nominal, full=True)[0]:
            raise CharacteriseError(f"{where}: at {value * 1e12:.4g} ps the first stage stores but the "
                                    f"full trial with the next CLK edge fails")

    def pulse_widths(self, kind, edge):
        values = []
        for number, slew in enumerate(SLEWS):
            clock_slew, pin_slew = (slew, FAST) if kind.startswith("clock") else (FAST, slew)
            nominal = self.nominal(kind, edge, clock_slew, pin_slew)
            where = f"{self.cell} {self.corner.name} {kind} pulse at slew {slew * 1e9:g} ns"

            def stores(value):
                return self.verdict(kind, edge, clock_slew, pin_slew, value, nominal)[0]

            guess, step = along(values, SLEWS[:number], slew) if values else (PULSE_START, FIRST_STEP)
            found = search(stores, guess, step, PULSES, where)
            self.confirm(kind, edge, clock_slew, pin_slew, found, nominal, where)
            values.append(found)
        return values
