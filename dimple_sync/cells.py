# ============================================================================
# cells.py: the cells built in this release
# ============================================================================
from .template import LIBRARY

FUNCTIONS = {
    "inv":   (1, 2, 4),
    "buf":   (1, 2, 4),
    "tie":   (1, 2, 4),
    "c2":    (1, 2, 4),
    "c2r":   (1, 2, 4),
    "sync2": (1, 2, 4),
    "tap":   (1,),
    "fill":  (1, 2, 4, 8),
}


def full_name(function, variant):
    return f"{LIBRARY}__{function}_{variant}"


CELLS = [full_name(function, variant) for function, variants in FUNCTIONS.items() for variant in variants]

# cells with logic, which the characteriser takes to Liberty
LOGIC_FUNCTIONS = ("inv", "buf", "tie", "c2", "c2r", "sync2")
LOGIC_CELLS = [full_name(function, variant) for function in LOGIC_FUNCTIONS for variant in FUNCTIONS[function]]

# clocked cells: sequential arcs, constraints characterised once on the x1 cell
SEQUENTIAL_FUNCTIONS = ("sync2",)
SEQUENTIAL_CELLS = [full_name(function, variant) for function in SEQUENTIAL_FUNCTIONS
                    for variant in FUNCTIONS[function]]

# drawn as schematics only, until their layouts come
SCHEMATIC_FUNCTIONS = {}
SCHEMATIC_CELLS = [full_name(function, variant) for function, variants in SCHEMATIC_FUNCTIONS.items()
                   for variant in variants]
