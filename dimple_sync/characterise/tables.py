# ============================================================================
# tables.py: reader of the timing tables in Liberty
# ============================================================================
import re
from dataclasses import dataclass

import numpy as np

TABLES = ("cell_rise", "cell_fall", "rise_constraint", "fall_constraint")


class LibertyError(ValueError):
    pass


@dataclass(frozen=True)
class Timing:
    pin: str
    related: str
    kind: str
    when: str
    tables: dict


@dataclass(frozen=True)
class Flop:
    node: str
    inverted_node: str
    attributes: dict


# ----------------------------------------------------------------------------
# Groups and attributes
# ----------------------------------------------------------------------------
def numbers(text):
    """Numbers of the quoted lists in an index or values attribute."""
    if re.sub(r'"[^"]*"|[\s,\\]', "", text):
        raise LibertyError(f"text outside the quoted lists in ({' '.join(text.split())})")
    found = []
    for listed in re.findall(r'"([^"]*)"', text):
        for word in listed.split(","):
            try:
                found.append(float(word))
            except ValueError:
                raise LibertyError(f"{word.strip()!r} is not a number") from None
    return found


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


def groups(text, pattern):
    """(match, body) of each group whose head matches pattern, outside nested groups."""
    found = []
    position = 0
    while True:
        head = re.compile(pattern).search(text, position)
        if not head:
            return found
        body = block(text, head.start())
        found.append((head, body))
        position = text.index("{", head.start()) + len(body) + 2


def attributes(text):
    """Simple attributes of a group, leaving out those of nested groups."""
    outer = []
    depth = 0
    for character in text:
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        elif depth == 0:
            outer.append(character)
    return dict(re.findall(r'\b(\w+) : "([^"]*)";', "".join(outer)))


def cell_body(liberty_text, cell):
    found = re.search(rf'^\s*cell \("{re.escape(cell)}"\)', liberty_text, re.MULTILINE)
    if not found:
        raise LibertyError(f"{cell}: not in the Liberty file")
    return block(liberty_text, found.start())


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def read_table(cell, where, name, content):
    """(index_1, ..., values) with values shaped by the indices."""
    indices = []
    for number in (1, 2):
        index = re.search(rf"\bindex_{number} \(([^)]*)\)", content)
        if not index:
            break
        indices.append(numbers(index.group(1)))
    values = re.search(r"\bvalues \(([^)]*)\)", content)
    if not values:
        raise LibertyError(f"{cell}: {name} {where} is incomplete")
    grid = numbers(values.group(1))
    shape = tuple(len(index) for index in indices)
    if len(grid) != int(np.prod(shape)):
        raise LibertyError(f"{cell}: {name} {where} holds {len(grid)} values, "
                           f"not {' by '.join(map(str, shape)) or 1}")
    for index in indices:
        if any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise LibertyError(f"{cell}: {name} {where} has an index that does not rise")
    return (*indices, np.array(grid).reshape(shape))


def lookup(table, *point):
    """Linear interpolation along each index in turn, clamped to the index range."""
    *indices, values = table
    if len(point) != len(indices):
        raise LibertyError(f"a table of {len(indices)} indices looked up at {len(point)} values")
    for index, value in zip(indices, point):
        if len(index) == 1:
            values = values[0]
            continue
        value = min(max(value, index[0]), index[-1])
        low = min(np.searchsorted(index, value, side="right") - 1, len(index) - 2)
        share = (value - index[low]) / (index[low + 1] - index[low])
        values = (1 - share) * values[low] + share * values[low + 1]
    return float(values)


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
def cell_pins(liberty_text, cell):
    """{pin: its simple attributes}, in the order of the Liberty file."""
    body = cell_body(liberty_text, cell)
    return {head.group(1): attributes(text) for head, text in groups(body, r'\bpin \("(\w+)"\)')}


def cell_flops(liberty_text, cell):
    body = cell_body(liberty_text, cell)
    return [Flop(head.group(1), head.group(2), attributes(text))
            for head, text in groups(body, r'\bff \(\s*"(\w+)"\s*,\s*"(\w+)"\s*\)')]


def cell_timing(liberty_text, cell):
    """Every timing group of a cell, with its delay and constraint tables."""
    body = cell_body(liberty_text, cell)
    found = []
    for pin_head, pin_text in groups(body, r'\bpin \("(\w+)"\)'):
        pin = pin_head.group(1)
        for _, group in groups(pin_text, r"\btiming \(\)"):
            simple = attributes(group)
            related = simple.get("related_pin")
            if not related:
                raise LibertyError(f"{cell}: timing group of {pin} without related_pin")
            kind = simple.get("timing_type", "combinational")
            tables = {}
            for name in TABLES:
                heads = groups(group, rf'\b{name} \("\w*"\)')
                if len(heads) > 1:
                    raise LibertyError(f"{cell}: two {name} tables in the {kind} group of {pin} from {related}")
                if heads:
                    tables[name] = read_table(cell, f"from {related}", name, heads[0][1])
            found.append(Timing(pin, related, kind, simple.get("when", ""), tables))
    return found


def cell_arcs(liberty_text, cell):
    """Delay groups of a cell: [(related pin, when, {"rise": table, "fall": table})]."""
    arcs = []
    for timing in cell_timing(liberty_text, cell):
        if "rise_constraint" in timing.tables or "fall_constraint" in timing.tables:
            continue
        tables = {edge: timing.tables[f"cell_{edge}"] for edge in ("rise", "fall")
                  if f"cell_{edge}" in timing.tables}
        if not tables:
            raise LibertyError(f"{cell}: timing group from {timing.related} has no delay table")
        for edge, table in tables.items():
            if len(table) != 3:
                raise LibertyError(f"{cell}: cell_{edge} from {timing.related} is incomplete")
        arcs.append((timing.related, timing.when, tables))
    if not arcs:
        raise LibertyError(f"{cell}: no timing group")
    return arcs
