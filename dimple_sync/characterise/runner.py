# ============================================================================
# runner.py: ngspice sessions and the jobs of the characteriser
# ============================================================================
# A job is one cell at one corner.  It drives a single ngspice process in
# pipe mode, so every sweep of the job shares one reading of the models.
import json
import os
import re
import shutil
import subprocess

import numpy as np

from . import CharacteriseError
from . import decks, measure
from .corners import corner as corner_named
from .corners import model_header
from .functions import function_of

SLEWS        = (0.01e-9, 0.035e-9, 0.1225e-9, 0.4287e-9, 1.5e-9)
MIN_LOAD     = 0.5e-15
LOAD_POINTS  = 5
SEARCH_STEPS = 4
TARGET_SLEW  = 1.5e-9
SETTLE_BASE  = 0.15e-9      # covers the slowest stack at the smallest load (c2r_4 at ss)
LIMIT_CORNER = "ss"
TAIL         = 1e-12

# ngspice reports these and still carries on, so each one stops the job
FAILURES = re.compile(r"error|timestep too small|aborted|singular matrix|not converge|no such vector",
                      re.IGNORECASE)
PROMPT = re.compile(r"^ngspice \d+ -> ")


class Session:
    """One ngspice process in pipe mode, fed one command block at a time."""

    def __init__(self, deck, folder, cell):
        self.cell = cell
        self.folder = folder
        self.count = 0
        self.log = open(os.path.join(folder, "ngspice.log"), "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.command("echo ready")

    def command(self, text):
        """Runs a block of control commands and returns what ngspice printed."""
        self.count += 1
        marker = f"@@done{self.count}"
        try:
            self.process.stdin.write(text + f"\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise CharacteriseError(f"{self.cell}: ngspice stopped; see {self.log.name}") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise CharacteriseError(f"{self.cell}: ngspice stopped early; see {self.log.name}")
            if line.strip() == marker:
                break
            lines.append(line)
        output = "".join(lines)
        self.log.write(output)
        self.log.flush()
        for line in lines:
            # ngspice echoes each command after its prompt; only its answers count
            if FAILURES.search(line) and not PROMPT.match(line):
                raise CharacteriseError(f"{self.cell}: ngspice: {line.strip()} (see {self.log.name})")
        return output

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()


def read_waves(path, names, stop, cell):
    """Columns of a wrdata file, which must reach the end of the run."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise CharacteriseError(f"{cell}: cannot read {path}: {error}") from error
    if data.shape[1] != len(names) + 1 or data.shape[0] < 10:
        raise CharacteriseError(f"{cell}: {path} holds {data.shape} values, not {len(names) + 1} columns")
    if data[-1, 0] < stop * (1 - 1e-9):
        raise CharacteriseError(f"{cell}: the run stopped at {data[-1, 0] * 1e9:.4f} ns, "
                                f"before {stop * 1e9:.4f} ns")
    return data[:, 0], {name: data[:, column + 1] for column, name in enumerate(names)}


def edge_figures(time, waves, pin, out, supply, vdd, in_rising, before, after, start, end, output):
    """Figures of one input edge in its window: the delay and slew where the
    output switches, the supply energy and the charge into the pin."""
    figures = {"out_rising": None}
    if after != before:
        out_rising = after == 1
        figures["out_rising"] = out_rising
        figures["delay"] = measure.delay(time, waves[f"v({decks.node(pin)})"], out, vdd, in_rising, out_rising,
                                         start, end, what=output)
        figures["slew"] = measure.slew(time, out, vdd, out_rising, start, end, what=output)
    measure.settled(time, out, vdd, after, end, what=output)
    figures["supplied"] = measure.supply_energy(time, supply, vdd, start, end)
    figures["charge"] = -measure.integral(time, waves[f"i({decks.source(pin)})"], start, end)
    return figures


def fresh_session(folder, deck_name, deck, cell):
    """Empties a job's folder, writes its deck and starts ngspice on it."""
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(decks.SPICEINIT)
    with open(os.path.join(folder, deck_name), "w") as handle:
        handle.write(deck)
    return Session(deck_name, folder, cell)


# ----------------------------------------------------------------------------
# Job
# ----------------------------------------------------------------------------
class Job:
    def __init__(self, cell, corner_name, netlist, folder, max_load=None):
        self.cell = cell
        self.corner = corner_named(corner_name)
        self.function, self.drive = function_of(cell)
        self.netlist = netlist
        self.folder = folder
        self.max_load = max_load
        self.ports = decks.read_ports(netlist, cell, self.function)
        self.runs = 0

    def start(self):
        """Writes the job's decks and starts its ngspice session."""
        header = model_header(self.corner)
        sweep = decks.sweep_deck(self.cell, self.function, self.ports, self.netlist, self.corner, header)
        self.session = fresh_session(self.folder, "sweep.sp", sweep, self.cell)
        with open(os.path.join(self.folder, "leakage.sp"), "w") as handle:
            handle.write(decks.leakage_deck(self.cell, self.function, self.ports, self.netlist, self.corner, header))

    def stop(self):
        self.session.close()

    def run(self):
        self.start()
        if self.function.constants:
            # a tie has no input to sweep: leakage and output levels only
            try:
                leakage = self.leakage()
            finally:
                self.stop()
            return self.collect([], [], leakage)
        try:
            if self.max_load is None:
                if self.corner.name != LIMIT_CORNER:
                    raise CharacteriseError(f"{self.cell}: the largest load comes from the {LIMIT_CORNER} job")
                self.max_load = self.search_max_load()
            loads = load_index(self.max_load)
            grid = [[self.tour(slew, load) for load in loads] for slew in SLEWS]
            leakage = self.leakage()
        finally:
            self.stop()
        result = self.collect(loads, grid, leakage)
        with open(os.path.join(self.folder, "result.json"), "w") as handle:
            json.dump(result, handle, indent=1, sort_keys=True)
        return result

    # ------------------------------------------------------------------------
    # One transient over the tour
    # ------------------------------------------------------------------------
    def tour(self, slew, load, settle=None):
        vdd = self.corner.vdd
        if settle is None:
            settle = SETTLE_BASE + TARGET_SLEW * load / self.max_load
        events, points = decks.schedule(self.function, slew, settle)
        # the run goes on a little past the last window, which rounding must not cut
        stop = float(f"{events[-1][1] + TAIL:.6e}")
        ramp = slew * decks.RAMP_PER_SLEW
        step = max(0.5e-12, min(ramp, settle) / 10)
        self.runs += 1
        data = f"run{self.runs}.txt"
        inputs = self.function.inputs
        output = self.function.output
        names = [f"v({decks.node(pin)})" for pin in inputs + (output,)]
        names += [f"i({decks.source(pin)})" for pin in inputs + ("VPWR", "VPB")]
        commands = [f"alter @{decks.source(pin)}[pwl] = {decks.pwl(points[pin], vdd)}" for pin in inputs]
        commands += [f"alter cload = {load:.6e}",
                     f"tran {step / 4:.4e} {stop:.6e} 0 {step:.4e}",
                     f"wrdata {data} {' '.join(names)}",
                     "destroy all"]
        self.session.command("\n".join(commands))
        time, waves = read_waves(os.path.join(self.folder, data), names, stop, self.cell)
        os.remove(os.path.join(self.folder, data))

        measured = []
        out = waves[f"v({decks.node(output)})"]
        supply = waves[f"i({decks.source('VPWR')})"] + waves[f"i({decks.source('VPB')})"]
        for start, end, index, state in events:
            pin = inputs[index]
            after = self.function.toggle(state, index)
            in_rising = state[0][index] == 0
            where = f"{self.cell} {self.corner.name} {pin} {'rise' if in_rising else 'fall'} " \
                    f"from {self.function.state_condition(state)} at slew {slew * 1e9:.4g} ns, " \
                    f"load {load * 1e15:.4g} fF"
            try:
                event = {"index": index, "state": state, "in_rising": in_rising, "window": end - start}
                event.update(edge_figures(time, waves, pin, out, supply, vdd, in_rising, state[1], after[1],
                                          start, end, output))
            except measure.MeasureError as error:
                raise CharacteriseError(f"{where}: {error}") from None
            measured.append(event)
        return measured

    # ------------------------------------------------------------------------
    # Largest load: an output slew of TARGET_SLEW at the slowest input slew
    # ------------------------------------------------------------------------
    def search_max_load(self):
        """Secant search, a fixed number of steps, on the slower output edge."""
        def worst(load):
            events = self.tour(SLEWS[-1], load, settle=2 * TARGET_SLEW)
            return max(event["slew"] for event in events if event["out_rising"] is not None)

        loads = [20e-15 * self.drive, 60e-15 * self.drive]
        slews = [worst(load) for load in loads]
        for _ in range(SEARCH_STEPS - 2):
            (load0, load1), (slew0, slew1) = loads[-2:], slews[-2:]
            if slew1 == slew0:
                raise CharacteriseError(f"{self.cell}: output slew does not change with load")
            estimate = load1 + (TARGET_SLEW - slew1) * (load1 - load0) / (slew1 - slew0)
            if estimate <= 0:
                raise CharacteriseError(f"{self.cell}: no positive load gives a {TARGET_SLEW * 1e9} ns slew")
            loads.append(estimate)
            slews.append(worst(estimate))
        (load0, load1), (slew0, slew1) = loads[-2:], slews[-2:]
        final = load1 + (TARGET_SLEW - slew1) * (load1 - load0) / (slew1 - slew0)
        return float(np.floor(final * 1e16) / 1e16)

    # ------------------------------------------------------------------------
    # Leakage of every state, as operating points of a second circuit
    # ------------------------------------------------------------------------
    def leakage(self):
        states = self.function.states()
        lines = ["source leakage.sp", "op"]
        names = []
        for number, state in enumerate(states):
            lines.append(f"let leak{number} = {decks.leakage_power(self.function, self.corner, number)}")
            names.append(f"leak{number}")
            for pin, _ in self.function.output_levels(state):
                lines.append(f"let level{number}_{decks.node(pin)} = v(x{number}.{decks.node(pin)})")
                names.append(f"level{number}_{decks.node(pin)}")
        lines.append("print " + " ".join(names))
        printed = self.session.command("\n".join(lines))
        values = dict(re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", printed, re.MULTILINE))
        powers = []
        for number, state in enumerate(states):
            try:
                power = float(values[f"leak{number}"])
                levels = [(pin, want, float(values[f"level{number}_{decks.node(pin)}"]))
                          for pin, want in self.function.output_levels(state)]
            except (KeyError, ValueError):
                raise CharacteriseError(f"{self.cell}: no leakage figure for state {number}") from None
            for pin, want, level in levels:
                if abs(level - want * self.corner.vdd) > measure.SETTLED * self.corner.vdd:
                    raise CharacteriseError(f"{self.cell}: leakage state {self.function.state_condition(state)} "
                                            f"settled with {pin} at {level:.4g} V")
            powers.append(power)
        return powers

    # ------------------------------------------------------------------------
    # Tables
    # ------------------------------------------------------------------------
    def collect(self, loads, grid, leakage):
        function = self.function
        states = function.states()
        vdd = self.corner.vdd
        leak_of = {state: power for state, power in zip(states, leakage)}

        arcs = {}
        hidden = {}
        charges = {}
        for row, slew in enumerate(SLEWS):
            for column, load in enumerate(loads):
                for event in grid[row][column]:
                    state = event["state"]
                    index = event["index"]
                    pin = function.inputs[index]
                    after = function.toggle(state, index)
                    energy = measure.internal_energy(event["supplied"], leak_of[after], event["window"],
                                                     load, vdd, bool(event["out_rising"]))
                    edge = "rise" if event["in_rising"] else "fall"
                    charges.setdefault((pin, edge), []).append(event["charge"] / vdd)
                    if event["out_rising"] is None:
                        hidden.setdefault((pin, edge), [[] for _ in SLEWS])[row].append(energy)
                        continue
                    key = (pin, function.when(state, index), "rise" if event["out_rising"] else "fall")
                    tables = arcs.setdefault(key, {}).setdefault(state, {
                        "delay": np.zeros((len(SLEWS), len(loads))),
                        "slew": np.zeros((len(SLEWS), len(loads))),
                        "energy": np.zeros((len(SLEWS), len(loads))),
                        "in_rising": event["in_rising"]})
                    tables["delay"][row, column] = event["delay"]
                    tables["slew"][row, column] = event["slew"]
                    tables["energy"][row, column] = energy

        timing = []
        for (pin, when, out_edge), by_state in sorted(arcs.items()):
            candidates = {state: (tables["delay"], tables["slew"]) for state, tables in by_state.items()}
            delay, slew = measure.slowest(candidates)
            energy = np.max([tables["energy"] for tables in by_state.values()], axis=0)
            senses = {tables["in_rising"] == (out_edge == "rise") for tables in by_state.values()}
            timing.append({"pin": pin, "when": when, "edge": out_edge,
                           "sense": "positive_unate" if senses == {True} else
                                    "negative_unate" if senses == {False} else "non_unate",
                           "delay": delay.tolist(), "slew": slew.tolist(), "energy": energy.tolist()})

        capacitance = {}
        for pin in function.inputs:
            rise = charges.get((pin, "rise"))
            fall = charges.get((pin, "fall"))
            if not rise or not fall:
                raise CharacteriseError(f"{self.cell}: pin {pin} was not toggled both ways")
            capacitance[pin] = {"rise": float(np.mean(rise)), "fall": float(-np.mean(fall))}

        input_power = {}
        for (pin, edge), rows in sorted(hidden.items()):
            input_power.setdefault(pin, {})[edge] = [float(np.mean(values)) for values in rows]

        return {"cell": self.cell, "corner": self.corner.name, "vdd": vdd, "temp": self.corner.temp,
                "slews": list(SLEWS), "loads": loads, "max_load": self.max_load,
                "timing": timing, "capacitance": capacitance, "input_power": input_power,
                "leakage": [{"when": function.state_condition(state), "power": power}
                            for state, power in zip(states, leakage)]}


def load_index(max_load):
    """Five loads from MIN_LOAD to the largest, evenly spaced in log, rounded to 0.01 fF."""
    if max_load <= MIN_LOAD:
        raise CharacteriseError(f"largest load {max_load * 1e15:.4g} fF is below {MIN_LOAD * 1e15} fF")
    ratio = max_load / MIN_LOAD
    loads = [MIN_LOAD * ratio ** (step / (LOAD_POINTS - 1)) for step in range(LOAD_POINTS)]
    loads = [round(load * 1e17) / 1e17 for load in loads[:-1]] + [max_load]
    return loads
