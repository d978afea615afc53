# ============================================================================
# tables.py: reader of the delay tables in Liberty
# ============================================================================
import re

import numpy as np


class LibertyError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Liberty tables of one cell
# ----------------------------------------------------------------------------
def numbers(text):
    return [float(value) for value in re.findall(r"-?\d+\.\d+(?:[eE][-+]?\d+)?|-?\d+", text)]


def block(text, start):
    """Text of the brace group that opens at or after start."""
    opening = text.index("{", start)
    depth = 0
    for position in range(opening, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:position]
    raise LibertyError("unbalanced braces")


def cell_arcs(liberty_text, cell):
    """Timing groups of a cell: [(related pin, when, {"rise": table, "fall": table})]."""
    found = re.search(rf'^\s*cell \("{re.escape(cell)}"\)', liberty_text, re.MULTILINE)
    if not found:
        raise LibertyError(f"{cell}: not in the Liberty file")
    body = block(liberty_text, found.start())
    arcs = []
    for timing in re.finditer(r"\btiming \(\)", body):
        group = block(body, timing.start())
        pin = re.search(r'related_pin : "(\w+)";', group)
        when = re.search(r'\bwhen : "([^"]*)";', group)
        if not pin:
            raise LibertyError(f"{cell}: timing group without related_pin")
        tables = {}
        for edge in ("rise", "fall"):
            table = re.search(rf'cell_{edge} \("\w+"\)', group)
            if not table:
                continue
            content = block(group, table.start())
            index_1 = re.search(r"index_1 \(([^)]*)\)", content)
            index_2 = re.search(r"index_2 \(([^)]*)\)", content)
            values = re.search(r"values \(([^)]*)\)", content)
            if not (index_1 and index_2 and values):
                raise LibertyError(f"{cell}: cell_{edge} from {pin.group(1)} is incomplete")
            slews, loads = numbers(index_1.group(1)), numbers(index_2.group(1))
            grid = numbers(values.group(1))
            if len(grid) != len(slews) * len(loads):
                raise LibertyError(f"{cell}: cell_{edge} from {pin.group(1)} holds {len(grid)} values, "
                                   f"not {len(slews)} by {len(loads)}")
            tables[edge] = (slews, loads, np.array(grid).reshape(len(slews), len(loads)))
        if not tables:
            raise LibertyError(f"{cell}: timing group from {pin.group(1)} has no delay table")
        arcs.append((pin.group(1), when.group(1) if when else "", tables))
    if not arcs:
        raise LibertyError(f"{cell}: no timing group")
    return arcs


def lookup(table, slew, load):
    """Bilinear interpolation inside the table, clamped to its index range."""
    slews, loads, values = table
    slew = min(max(slew, slews[0]), slews[-1])
    load = min(max(load, loads[0]), loads[-1])
    row = min(np.searchsorted(slews, slew, side="right") - 1, len(slews) - 2)
    column = min(np.searchsorted(loads, load, side="right") - 1, len(loads) - 2)
    x = (slew - slews[row]) / (slews[row + 1] - slews[row])
    y = (load - loads[column]) / (loads[column + 1] - loads[column])
    corner = values[row:row + 2, column:column + 2]
    return float((1 - x) * (1 - y) * corner[0, 0] + x * (1 - y) * corner[1, 0]
                 + (1 - x) * y * corner[0, 1] + x * y * corner[1, 1])
