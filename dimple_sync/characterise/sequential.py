# ============================================================================
# sequential.py: clock-to-Q, clear, energy and leakage of clocked cells
# ============================================================================
import os
import re

import numpy as np

from . import CharacteriseError
from . import decks, measure
from .clocked import SEARCH_TOUR, TOUR, clocked_of, idle, side, tour
from .corners import corner as corner_named
from .corners import model_header
from .runner import SLEWS, TAIL, TARGET_SLEW, Job, edge_figures, fresh_session, read_waves
from ..storage import StorageError, find_latches, read_circuit

# Windows of toggles that leave Q alone end after the first stage settles,
# five times STAGE_SETTLE after the input ramp.  A window that switches Q
# adds the load's settling to SETTLE_BASE.  On the extracted sync2_1 at ss
# the first stage takes 0.8 ns from CLK and Q 1.1 ns from the clear.
STAGE_SETTLE = 0.3e-9
SETTLE_BASE  = 0.45e-9

# storage nodes sit within this share of their rail at a leakage state
NODE_MARGIN   = 0.1
LEAKAGE_BATCH = 4

# Largest time step of a tour: 20 ps, or a 25th of the settling at large
# loads.  Against a step of 5 ps it moves delays and slews by under 0.4 %
# and energies by under 0.3 % (schematic sync2_1 at tt and ss), in a fifth of
# the time.
MAX_STEP    = 20e-12
STEP_SHARES = 25

# side state whose energy an arc of Q carries, where it is met
HOLDING = "first stage holds"

# input edge, Liberty timing type and sense of each input that can switch Q
ARCS = {"CLK": ("rise", "rising_edge", "non_unate"), "RESET_B": ("fall", "clear", "positive_unate")}


def arc_energy(by_side):
    """Energy table of an arc from its side states' tables.

    The side state in which the first stage holds gives it, where the tour
    meets it, because the first stage's own switching falls on the CLK
    edge before.  Otherwise the largest value at each grid point is taken."""
    if HOLDING in by_side:
        return np.asarray(by_side[HOLDING])
    return np.max([np.asarray(table) for table in by_side.values()], axis=0)


def first_output_node(function):
    return f"xdut.{function.first_output}"


def storage_pairs(netlist, cell, function):
    """Latch pairs of the cell from its circuit, master and slave of each stage in turn."""
    try:
        with open(netlist) as handle:
            circuit = read_circuit(handle.read(), cell)
        pairs = find_latches(circuit, function.data)
    except (OSError, StorageError) as error:
        raise CharacteriseError(f"{cell}: storage nodes: {error}") from None
    if len(pairs) != 2 * function.stages:
        raise CharacteriseError(f"{cell}: {len(pairs)} latches in {netlist}, not {2 * function.stages}")
    nets = {net for device in circuit.devices for net in (device.d, device.s)}
    if function.first_output not in nets:
        raise CharacteriseError(f"{cell}: no net {function.first_output} (the first stage's output) in {netlist}")
    return pairs


# ----------------------------------------------------------------------------
# Job
# ----------------------------------------------------------------------------
class ClockedJob(Job):
    """Arc tables, pin capacitance, input energy and leakage of one clocked cell and corner."""

    def __init__(self, cell, corner_name, netlist, folder, max_load=None):
        found = clocked_of(cell)
        if found is None:
            raise CharacteriseError(f"{cell}: not a clocked cell")
        self.cell = cell
        self.corner = corner_named(corner_name)
        self.function, self.drive = found
        self.netlist = netlist
        self.folder = folder
        self.max_load = max_load
        self.ports = decks.read_ports(netlist, cell, self.function)
        self.pairs = storage_pairs(netlist, cell, self.function)
        self.moves = TOUR
        self.runs = 0

    def start(self):
        # the leakage states are decks of their own, written as they run
        self.header = model_header(self.corner)
        sweep = decks.sweep_deck(self.cell, self.function, self.ports, self.netlist, self.corner, self.header)
        self.session = fresh_session(self.folder, "sweep.sp", sweep, self.cell)

    def search_max_load(self):
        self.moves = SEARCH_TOUR
        try:
            return super().search_max_load()
        finally:
            self.moves = TOUR

    # ------------------------------------------------------------------------
    # One transient over the tour
    # ------------------------------------------------------------------------
    def schedule(self, slew, settle):
        function = self.function
        ramp = slew * decks.RAMP_PER_SLEW
        start_state = function.initial_state()
        points = {pin: [(0.0, level)] for pin, level in zip(function.inputs, start_state.levels)}
        events = []
        start = decks.FIRST_EDGE
        for pin, before, after in tour(function, self.moves):
            switches = function.q(after) != function.q(before)
            length = decks.window(slew, settle if switches else STAGE_SETTLE)
            old = function.level(before, pin)
            points[pin] += [(start, old), (start + ramp, 1 - old)]
            events.append((start, start + length, pin, before, after))
            start += length
        return events, points

    def tour(self, slew, load, settle=None):
        function = self.function
        vdd = self.corner.vdd
        if settle is None:
            settle = SETTLE_BASE + TARGET_SLEW * load / self.max_load
        events, points = self.schedule(slew, settle)
        stop = float(f"{events[-1][1] + TAIL:.6e}")
        step = max(MAX_STEP, settle / STEP_SHARES)
        self.runs += 1
        data = f"run{self.runs}.txt"
        inputs = function.inputs
        first = first_output_node(function)
        names = [f"v({decks.node(pin)})" for pin in inputs + (function.output,)] + [f"v({first})"]
        names += [f"i({decks.source(pin)})" for pin in inputs + ("VPWR", "VPB")]
        commands = [f"alter @{decks.source(pin)}[pwl] = {decks.pwl(points[pin], vdd)}" for pin in inputs]
        commands += [f"alter cload = {load:.6e}",
                     f"tran {step / 4:.4e} {stop:.6e} 0 {step:.4e}",
                     f"wrdata {data} {' '.join(names)}",
                     "destroy all"]
        self.session.command("\n".join(commands))
        time, waves = read_waves(os.path.join(self.folder, data), names, stop, self.cell)
        os.remove(os.path.join(self.folder, data))

        out = waves[f"v({decks.node(function.output)})"]
        stage = waves[f"v({first})"]
        supply = waves[f"i({decks.source('VPWR')})"] + waves[f"i({decks.source('VPB')})"]
        measured = []
        for start, end, pin, before, after in events:
            in_rising = function.level(after, pin) == 1
            where = (f"{self.cell} {self.corner.name} {pin} {'rise' if in_rising else 'fall'} from "
                     f"{function.when(before)} ({side(function, before, after)}) at slew {slew * 1e9:.4g} ns, "
                     f"load {load * 1e15:.4g} fF")
            event = {"pin": pin, "before": before, "after": after, "in_rising": in_rising,
                     "out_rising": None, "window": end - start}
            try:
                event.update(edge_figures(time, waves, pin, out, supply, vdd, in_rising, function.q(before),
                                          function.q(after), start, end, function.output))
                measure.settled(time, stage, vdd, function.q1(after), end, what=function.first_output)
            except measure.MeasureError as error:
                raise CharacteriseError(f"{where}: {error}") from None
            measured.append(event)
        return measured

    # ------------------------------------------------------------------------
    # Leakage: every stored value steered by .nodeset on both nodes of each latch
    # ------------------------------------------------------------------------
    def reset_levels(self):
        """Logic level of each storage node with every stage cleared, from the
        operating point of the sweep circuit, whose inputs all start low."""
        nodes = [node for pair in self.pairs for node in pair]
        lines = ["op"] + [f"let reset{number} = v(xdut.{node})" for number, node in enumerate(nodes)]
        lines.append("print " + " ".join(f"reset{number}" for number in range(len(nodes))))
        printed = self.session.command("\n".join(lines))
        values = dict(re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", printed, re.MULTILINE))
        levels = {}
        vdd = self.corner.vdd
        for number, node in enumerate(nodes):
            try:
                volts = float(values[f"reset{number}"])
            except (KeyError, ValueError):
                raise CharacteriseError(f"{self.cell}: no level of {node} in reset") from None
            if volts > (1 - NODE_MARGIN) * vdd:
                levels[node] = 1
            elif volts < NODE_MARGIN * vdd:
                levels[node] = 0
            else:
                raise CharacteriseError(f"{self.cell}: storage node {node} sits at {volts:.4g} V in reset")
        for x, xb in self.pairs:
            if levels[x] == levels[xb]:
                raise CharacteriseError(f"{self.cell}: storage nodes {x} and {xb} both sit at {levels[x]} in reset")
        return levels

    def node_levels(self, state, reset):
        """Expected level of the storage nodes, the first stage's output and Q in a state."""
        function = self.function
        levels = {}
        for (x, xb), value in zip(self.pairs, function.latch_values(state)):
            levels[f"xdut.{x}"] = reset[x] ^ value
            levels[f"xdut.{xb}"] = reset[xb] ^ value
        levels[first_output_node(function)] = function.q1(state)
        levels[decks.node(function.output)] = function.q(state)
        return levels

    def leakage_deck(self, states, reset, first=0):
        function = self.function
        vdd = self.corner.vdd
        lines = [f"* {self.cell} at {self.corner.name}, leakage states", self.header,
                 f".temp {self.corner.temp}", f".include {os.path.abspath(self.netlist)}"]
        for number, state in enumerate(states, first):
            lines.append(f".subckt state{number}")
            lines.append(f"xdut {' '.join(decks.node(pin) for pin in self.ports)} {self.cell}")
            for pin, level in decks.SUPPLIES.items():
                lines.append(f"{decks.source(pin)} {decks.node(pin)} 0 {vdd * level}")
            for pin, level in zip(function.inputs, state.levels):
                lines.append(f"{decks.source(pin)} {decks.node(pin)} 0 {vdd * level}")
            lines.append(".ends")
            lines.append(f"x{number} state{number}")
            for node, level in self.node_levels(state, reset).items():
                lines.append(f".nodeset v(x{number}.{node})={vdd * level}")
        lines += [decks.LEAKAGE_OPTIONS, ".end"]
        return "\n".join(lines) + "\n"

    def leakage(self):
        """Power of every leakage state, a few states to each operating point.

        ngspice's time to load the matrix under .nodeset grows with the
        square of the circuit, so twenty copies in one circuit take ten
        times as long as five circuits of four."""
        function = self.function
        vdd = self.corner.vdd
        reset = self.reset_levels()
        states = function.leakage_states()
        values = {}
        for first in range(0, len(states), LEAKAGE_BATCH):
            batch = states[first:first + LEAKAGE_BATCH]
            deck = f"leakage{first // LEAKAGE_BATCH}.sp"
            with open(os.path.join(self.folder, deck), "w") as handle:
                handle.write(self.leakage_deck(batch, reset, first))
            lines = [f"source {deck}", "op"]
            names = []
            for number, state in enumerate(batch, first):
                volts = {pin: vdd * level for pin, level in decks.SUPPLIES.items()}
                volts.update({pin: vdd * level for pin, level in zip(function.inputs, state.levels)})
                terms = [f"{volts[pin]:.6g}*i(v.x{number}.{decks.source(pin)})"
                         for pin in sorted(volts) if volts[pin]]
                lines.append(f"let leak{number} = -(" + "+".join(terms) + ")")
                names.append(f"leak{number}")
                for index, node in enumerate(self.node_levels(state, reset)):
                    lines.append(f"let level{number}_{index} = v(x{number}.{node})")
                    names.append(f"level{number}_{index}")
            for start in range(0, len(names), 20):
                lines.append("print " + " ".join(names[start:start + 20]))
            lines.append("remcirc")
            printed = self.session.command("\n".join(lines))
            values.update(re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", printed, re.MULTILINE))

        powers = []
        watched = {first_output_node(function): measure.SETTLED, decks.node(function.output): measure.SETTLED}
        for number, state in enumerate(states):
            try:
                power = float(values[f"leak{number}"])
                levels = [(node, want, float(values[f"level{number}_{index}"]))
                          for index, (node, want) in enumerate(self.node_levels(state, reset).items())]
            except (KeyError, ValueError):
                raise CharacteriseError(f"{self.cell}: no leakage figure for state {number}") from None
            for node, want, volts in levels:
                margin = watched.get(node, NODE_MARGIN)
                if abs(volts - want * vdd) > margin * vdd:
                    raise CharacteriseError(f"{self.cell}: leakage state {function.when(state)} with stages "
                                            f"{state.stored} settled with {node} at {volts:.4g} V")
            powers.append(power)
        return powers

    # ------------------------------------------------------------------------
    # Tables
    # ------------------------------------------------------------------------
    def collect(self, loads, grid, leakage):
        function = self.function
        vdd = self.corner.vdd
        states = function.leakage_states()
        leak_of = dict(zip(states, leakage))

        arcs = {}
        hidden = {}
        charges = {}
        for row, slew in enumerate(SLEWS):
            for column, load in enumerate(loads):
                for event in grid[row][column]:
                    pin = event["pin"]
                    before, after = event["before"], event["after"]
                    if after not in leak_of:
                        raise CharacteriseError(f"{self.cell}: no leakage state for {function.when(after)} "
                                                f"with stages {after.stored}")
                    energy = measure.internal_energy(event["supplied"], leak_of[after], event["window"],
                                                     load, vdd, bool(event["out_rising"]))
                    edge = "rise" if event["in_rising"] else "fall"
                    charges.setdefault((pin, edge), []).append(event["charge"] / vdd)
                    if event["out_rising"] is None:
                        # A clock edge that moves a latch carries data, which
                        # the clock's own energy leaves out.
                        if pin != function.clock or idle(function, before, after):
                            hidden.setdefault((pin, edge), [[] for _ in SLEWS])[row].append(energy)
                        continue
                    if ARCS.get(pin, (None,))[0] != edge:
                        raise CharacteriseError(f"{self.cell}: Q switched on a {edge} of {pin}")
                    key = (pin, "rise" if event["out_rising"] else "fall")
                    tables = arcs.setdefault(key, {}).setdefault(side(function, before, after), {
                        "delay": np.zeros((len(SLEWS), len(loads))),
                        "slew": np.zeros((len(SLEWS), len(loads))),
                        "energy": np.zeros((len(SLEWS), len(loads)))})
                    tables["delay"][row, column] = event["delay"]
                    tables["slew"][row, column] = event["slew"]
                    tables["energy"][row, column] = energy

        timing = []
        for (pin, out_edge), by_side in sorted(arcs.items()):
            candidates = {name: (tables["delay"], tables["slew"]) for name, tables in by_side.items()}
            delay, slew = measure.slowest(candidates)
            energy = arc_energy({name: tables["energy"] for name, tables in by_side.items()})
            _, kind, sense = ARCS[pin]
            timing.append({"pin": pin, "when": "", "edge": out_edge, "type": kind, "sense": sense,
                           "sides": sorted(by_side), "delay": delay.tolist(), "slew": slew.tolist(),
                           "energy": energy.tolist(),
                           "side_delays": {name: tables["delay"].tolist() for name, tables in by_side.items()}})
        expected = {("CLK", "rise"), ("CLK", "fall"), ("RESET_B", "fall")}
        if {(arc["pin"], arc["edge"]) for arc in timing} != expected:
            raise CharacteriseError(f"{self.cell}: the tour did not meet every arc")

        capacitance = {}
        for pin in function.inputs:
            rise = charges.get((pin, "rise"))
            fall = charges.get((pin, "fall"))
            if not rise or not fall:
                raise CharacteriseError(f"{self.cell}: pin {pin} was not toggled both ways")
            capacitance[pin] = {"rise": float(np.mean(rise)), "fall": float(-np.mean(fall))}

        input_power = {}
        if (function.clock, "rise") not in hidden or (function.clock, "fall") not in hidden:
            raise CharacteriseError(f"{self.cell}: the tour has no {function.clock} edge that moves no latch")
        for (pin, edge), rows in sorted(hidden.items()):
            input_power.setdefault(pin, {})[edge] = [float(np.mean(values)) for values in rows]

        by_when = {}
        for state, power in zip(states, leakage):
            by_when.setdefault(function.when(state), []).append(power)
        return {"cell": self.cell, "corner": self.corner.name, "vdd": vdd, "temp": self.corner.temp,
                "kind": "clocked", "slews": list(SLEWS), "loads": loads, "max_load": self.max_load,
                "timing": timing, "capacitance": capacitance, "input_power": input_power,
                "leakage": [{"when": when, "power": float(np.mean(powers))} for when, powers in by_when.items()],
                "leakage_states": [{"when": function.when(state), "stored": list(state.stored), "power": power}
                                   for state, power in zip(states, leakage)]}
