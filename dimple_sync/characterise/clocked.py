# ============================================================================
# clocked.py: logic, tour and states of the clocked cells
# ============================================================================
# A clocked cell is a chain of flip-flop stages on one clock, all cleared
# by one active-low input.  The first stage's output is an internal net
# that the extracted netlist keeps by name.
from dataclasses import dataclass
from itertools import product

from . import CharacteriseError


@dataclass(frozen=True)
class State:
    levels: tuple      # level of each input, in the order of Clocked.inputs
    stored: tuple      # value held by each stage, first stage first


@dataclass(frozen=True)
class Clocked:
    name: str
    clock: str
    data: str
    clear: str
    output: str
    first_output: str
    stages: int

    # no output is tied, so the arc job sweeps as for any gate
    constants = ()

    @property
    def inputs(self):
        return (self.clock, self.data, self.clear)

    @property
    def outputs(self):
        return [self.output]

    @property
    def liberty_function(self):
        return f"IQ{self.stages}"

    def ff_groups(self):
        """(state, inverted state, next state) of each stage, as Liberty ff groups."""
        groups = []
        source = self.data
        for stage in range(1, self.stages + 1):
            groups.append((f"IQ{stage}", f"IQ{stage}N", source))
            source = f"IQ{stage}"
        return groups

    # ------------------------------------------------------------------------
    # Logic
    # ------------------------------------------------------------------------
    def initial_state(self):
        """Every input low, so the cell starts cleared."""
        return State((0, 0, 0), (0,) * self.stages)

    def level(self, state, pin):
        return state.levels[self.inputs.index(pin)]

    def step(self, state, pin, level):
        """State after one input moves to a level."""
        if pin not in self.inputs:
            raise CharacteriseError(f"{self.name}: no input {pin}")
        levels = dict(zip(self.inputs, state.levels))
        clocked = pin == self.clock and level == 1 and levels[self.clock] == 0
        levels[pin] = level
        stored = state.stored
        if not levels[self.clear]:
            stored = (0,) * self.stages
        elif clocked:
            stored = (levels[self.data],) + stored[:-1]
        return State(tuple(levels[name] for name in self.inputs), stored)

    def q(self, state):
        return state.stored[-1]

    def q1(self, state):
        return state.stored[0]

    # ------------------------------------------------------------------------
    # Leakage states
    # ------------------------------------------------------------------------
    def leakage_states(self):
        """Every input level with every stored value the inputs allow."""
        states = []
        for clock, data, clear in product((0, 1), repeat=3):
            if not clear:
                states.append(State((clock, data, clear), (0,) * self.stages))
                continue
            for stored in product((0, 1), repeat=self.stages):
                states.append(State((clock, data, clear), stored))
        return states

    def latch_values(self, state):
        """Value that each latch holds or passes on, master and slave of each stage in turn.

        While CLK is low a master follows its stage's input and the slave
        holds; while CLK is high the master holds and the slave follows it.
        The clear holds every latch at 0."""
        clock, data, clear = state.levels
        if not clear:
            return [0] * (2 * self.stages)
        values = []
        for stage, stored in enumerate(state.stored):
            if clock:
                values += [stored, stored]
            else:
                source = data if stage == 0 else state.stored[stage - 1]
                values += [source, stored]
        return values

    def when(self, state):
        """Liberty condition of a leakage state: the inputs and Q."""
        terms = [name if level else f"!{name}" for name, level in zip(self.inputs, state.levels)]
        terms.append(self.output if self.q(state) else f"!{self.output}")
        return "&".join(terms)


SYNC2 = Clocked("sync2", "CLK", "D", "RESET_B", "Q", "q1", 2)

CLOCKED = {"sync2": SYNC2}


def clocked_of(cell):
    """Clocked function and drive of a full cell name, or None for other cells."""
    try:
        _, short = cell.split("__", 1)
        name, drive = short.rsplit("_", 1)
        drive = int(drive)
    except ValueError:
        return None
    if name not in CLOCKED:
        return None
    return CLOCKED[name], drive


# ----------------------------------------------------------------------------
# Tour of the arcs
# ----------------------------------------------------------------------------
# The first clock cycle, with D low, moves no latch.  The data sequence
# 1 0 1 1 then takes Q up with the first stage switching, down with it
# switching and up with it holding.  D then toggles while CLK is high, where
# it reaches no latch, so that its charge and energy are means over both
# clock levels.  The clear comes with CLK high, where the second stage is
# cleared through its master and Q falls over 50 % later than with CLK low.
# After the clear, 1 0 0 takes Q down with the first stage holding, and the
# last toggle of RESET_B finds Q already low.
TOUR = (
    ("RESET_B", 1),
    ("CLK", 1), ("CLK", 0),
    ("D", 1), ("CLK", 1), ("CLK", 0),
    ("D", 0), ("CLK", 1), ("CLK", 0),
    ("D", 1), ("CLK", 1), ("CLK", 0),
    ("CLK", 1),
    ("D", 0), ("D", 1),
    ("RESET_B", 0), ("RESET_B", 1),
    ("CLK", 0), ("CLK", 1), ("CLK", 0),
    ("D", 0), ("CLK", 1), ("CLK", 0),
    ("CLK", 1), ("CLK", 0),
    ("RESET_B", 0),
)


# the largest-load search needs only one rise and one fall of Q
SEARCH_TOUR = TOUR[:11]


def tour(function, moves=TOUR):
    """Each toggle with the state before it: [(pin, state before, state after)]."""
    state = function.initial_state()
    steps = []
    for pin, level in moves:
        if function.level(state, pin) == level:
            raise CharacteriseError(f"{function.name}: the tour sets {pin} to {level}, where it already is")
        after = function.step(state, pin, level)
        steps.append((pin, state, after))
        state = after
    return steps


def idle(function, state, after):
    """Whether every latch carries the same value after a toggle as before."""
    return function.latch_values(state) == function.latch_values(after)


def side(function, state, after):
    """Side state of an arc: what the first stage does, and the clock level
    where the clock is not the input that moves."""
    moves = "switches" if function.q1(after) != function.q1(state) else "holds"
    if function.level(state, function.clock) == function.level(after, function.clock):
        return f"{function.clock}={function.level(state, function.clock)}, first stage {moves}"
    return f"first stage {moves}"
