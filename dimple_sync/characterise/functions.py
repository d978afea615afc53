# ============================================================================
# functions.py: logic of each cell function for characterisation
# ============================================================================
# A state is the tuple of input levels and the output level.  The walk in
# each transient reaches every arc's start state by single-input toggles, so
# a sequential cell such as the C-element enters its held states the way it
# does in use.
from collections import deque
from dataclasses import dataclass

from . import CharacteriseError


@dataclass(frozen=True)
class Function:
    name: str
    inputs: tuple
    output: str
    sequential: bool
    liberty_function: str = ""
    statetable: tuple = ()
    constants: tuple = ()

    def next_output(self, levels, output):
        values = dict(zip(self.inputs, levels))
        if self.name == "inv":
            return 1 - values["A"]
        if self.name == "buf":
            return values["A"]
        if self.name == "c2":
            return values["A"] if values["A"] == values["B"] else output
        if self.name == "c2r":
            if not values["RESET_B"]:
                return 0
            return values["A"] if values["A"] == values["B"] else output
        raise CharacteriseError(f"no logic for function {self.name}")

    @property
    def outputs(self):
        """Output pins with the level each holds in a state: [(pin, level)]."""
        return [pin for pin, _ in self.constants] if self.constants else [self.output]

    def output_levels(self, state):
        if self.constants:
            return list(self.constants)
        return [(self.output, state[1])]

    def settle(self, levels, output=0):
        """Output after the inputs have been at these levels long enough."""
        return self.next_output(levels, output)

    # ------------------------------------------------------------------------
    # States and arcs
    # ------------------------------------------------------------------------
    def initial_state(self):
        levels = (0,) * len(self.inputs)
        if self.constants:
            return levels, None
        return levels, self.settle(levels)

    def states(self):
        """Every state reachable from the initial one, in a fixed order."""
        start = self.initial_state()
        seen = {start}
        queue = deque([start])
        order = [start]
        while queue:
            levels, output = queue.popleft()
            for index in range(len(self.inputs)):
                step = self.toggle((levels, output), index)
                if step not in seen:
                    seen.add(step)
                    order.append(step)
                    queue.append(step)
        return sorted(order)

    def toggle(self, state, index):
        levels, output = state
        changed = tuple(1 - level if i == index else level for i, level in enumerate(levels))
        return changed, self.next_output(changed, output)

    def arcs(self):
        """Input toggles that switch the output, as (state, input index)."""
        found = []
        for state in self.states():
            for index in range(len(self.inputs)):
                if self.toggle(state, index)[1] != state[1]:
                    found.append((state, index))
        return found

    def path(self, start, goal):
        """Shortest list of input indices that walks from start to goal."""
        if start == goal:
            return []
        previous = {start: None}
        queue = deque([start])
        while queue:
            state = queue.popleft()
            for index in range(len(self.inputs)):
                step = self.toggle(state, index)
                if step in previous:
                    continue
                previous[step] = (state, index)
                if step == goal:
                    moves = []
                    while previous[step] is not None:
                        step, move = previous[step]
                        moves.append(move)
                    return moves[::-1]
                queue.append(step)
        raise CharacteriseError(f"{self.name}: state {goal} cannot be reached from {start}")

    def tour(self):
        """Toggles that visit every arc once, from the initial state.

        Returns a list of (input index, state before the toggle)."""
        state = self.initial_state()
        moves = []
        for start, index in self.arcs():
            for move in self.path(state, start) + [index]:
                moves.append((move, state))
                state = self.toggle(state, move)
        return moves

    # ------------------------------------------------------------------------
    # Liberty conditions
    # ------------------------------------------------------------------------
    def when(self, state, index):
        """Condition on the other inputs of an arc, or "" where there are none."""
        levels = state[0]
        terms = [name if levels[i] else f"!{name}" for i, name in enumerate(self.inputs) if i != index]
        return "&".join(terms)

    def state_condition(self, state):
        levels, output = state
        terms = [name if levels[i] else f"!{name}" for i, name in enumerate(self.inputs)]
        if self.sequential:
            terms.append(self.output if output else f"!{self.output}")
        return "&".join(terms)


FUNCTIONS = {
    "inv": Function("inv", ("A",), "Y", False, liberty_function="(!A)"),
    "buf": Function("buf", ("A",), "X", False, liberty_function="(A)"),
    "tie": Function("tie", (), "HI", False, constants=(("HI", 1), ("LO", 0))),
    "c2": Function("c2", ("A", "B"), "Q", True,
                   statetable=("A B", "IQ", ("L L : - : L", "H H : - : H", "L H : - : N", "H L : - : N"))),
    "c2r": Function("c2r", ("A", "B", "RESET_B"), "Q", True,
                    statetable=("A B RESET_B", "IQ", ("- - L : - : L", "L L H : - : L", "H H H : - : H",
                                                      "L H H : - : N", "H L H : - : N"))),
}


def function_of(cell):
    """Function and drive of a full cell name (sky130_ds_sc_7t__c2_4)."""
    try:
        _, short = cell.split("__", 1)
        name, drive = short.rsplit("_", 1)
        return FUNCTIONS[name], int(drive)
    except (ValueError, KeyError):
        raise CharacteriseError(f"{cell}: not a cell with logic that the characteriser knows") from None
