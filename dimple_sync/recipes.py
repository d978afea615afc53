# ============================================================================
# recipes.py: device order and wiring for each cell function
# ============================================================================
# A recipe names device instances and their terminals (MN0.d, MPQ.g), never
# nets. The drawing module looks the nets up in the cell's netlist, so a pin
# swapped in a schematic moves labels and leaves the geometry alone.

from dataclasses import dataclass, field


# ----------------------------------------------------------------------------
# Slots along the row
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Column:
    n: tuple = ()
    p: tuple = ()
    poly: str = None
    pin: bool = False
    pin_tracks: tuple = (2, 3)
    space: int = 0


@dataclass(frozen=True)
class Contact(Column):
    """A contacted diffusion column."""


@dataclass(frozen=True)
class Gap(Column):
    """Diffusion shared by two series gates, with no contact."""


@dataclass(frozen=True)
class Pad(Column):
    """A poly contact with no diffusion, bridged in poly to its gate."""


@dataclass(frozen=True)
class Gate:
    n: str
    p: str


@dataclass(frozen=True)
class Break:
    pass


@dataclass(frozen=True)
class Metal:
    track: int
    anchors: tuple


@dataclass
class Recipe:
    function: str
    slots: list
    bars: list = field(default_factory=list)
    channel: list = field(default_factory=list)
    metal: list = field(default_factory=list)
    kind: str = "logic"
    sites: int = 0
    drive: int = 1


# ----------------------------------------------------------------------------
# Inverter: fingers share sources, A enters at the left column
# ----------------------------------------------------------------------------
def inv(drive):
    def left(finger):
        return "s" if finger % 2 == 0 else "d"

    def right(finger):
        return "d" if finger % 2 == 0 else "s"

    slots = [Contact(n=("MN0.s",), p=("MP0.s",), poly="MN0", pin=True)]
    for finger in range(drive):
        slots.append(Gate(f"MN{finger}", f"MP{finger}"))
        n = [f"MN{finger}.{right(finger)}"]
        p = [f"MP{finger}.{right(finger)}"]
        if finger + 1 < drive:
            n.append(f"MN{finger + 1}.{left(finger + 1)}")
            p.append(f"MP{finger + 1}.{left(finger + 1)}")
        slots.append(Contact(n=tuple(n), p=tuple(p), pin=(finger == 0)))

    bars = [(f"MN{finger}", f"MN{finger + 1}") for finger in range(drive - 1)]
    drains = tuple(f"MN{finger}.d" for finger in range(0, drive, 2))
    channel = [drains] if len(drains) > 1 else []
    return Recipe("inv", slots, bars=bars, channel=channel)


# ----------------------------------------------------------------------------
# Output stage of the C-elements: Q [I0] VGND [I1] Q [I2] VGND [I3] Q
# ----------------------------------------------------------------------------
def _output_stage(drive):
    slots = [Contact(n=("MNI0.d",), p=("MPI0.d",), pin=True)]
    for finger in range(drive):
        inner = "s" if finger % 2 == 0 else "d"
        slots.append(Gate(f"MNI{finger}", f"MPI{finger}"))
        n = [f"MNI{finger}.{inner}"]
        p = [f"MPI{finger}.{inner}"]
        if finger + 1 < drive:
            n.append(f"MNI{finger + 1}.{inner}")
            p.append(f"MPI{finger + 1}.{inner}")
        poly = f"MNI{finger}" if inner == "s" else None
        slots.append(Contact(n=tuple(n), p=tuple(p), poly=poly))
    return slots


# ----------------------------------------------------------------------------
# C-element, majority form
# ----------------------------------------------------------------------------
# NMOS row, left to right (the PMOS row mirrors it with VPWR):
#   VGND [B2] k [A2] VGND [A] j [B] zb [Q] k | Q [I] VGND [I] Q ...
# A2 and A share a poly bar over the middle ground column, which holds the A
# pin. B enters in the widened j gap and reaches B2 in met1. The output stage
# sits in its own island so that the feedback gate meets Q in the channel.
def _majority_network(stand_off=0):
    return [
        Contact(n=("MNB2.s",), p=("MPB2.s",), poly="MNB2"),
        Gate("MNB2", "MPB2"),
        Contact(n=("MNB2.d", "MNA2.d"), p=("MPB2.d", "MPA2.d")),
        Gate("MNA2", "MPA2"),
        Contact(n=("MNA2.s", "MNA.s"), p=("MPA2.s", "MPA.s"), poly="MNA", pin=True),
        Gate("MNA", "MPA"),
        Gap(n=("MNA.d", "MNB.s"), p=("MPA.d", "MPB.s"), poly="MNB", pin=True),
        Gate("MNB", "MPB"),
        Contact(n=("MNB.d", "MNQ.d"), p=("MPB.d", "MPQ.d"), space=stand_off),
        Gate("MNQ", "MPQ"),
        Contact(n=("MNQ.s",), p=("MPQ.s",), poly="MNQ"),
    ]


def _c_element_bars(drive):
    return [("MNA2", "MNA")] + [(f"MNI{finger}", f"MNI{finger + 1}") for finger in range(0, drive - 1, 2)]


def _output_gates(drive):
    return tuple(f"MNI{finger}.g" for finger in range(0, drive, 2))


def _outputs(drive):
    return ("MNI0.d",) + tuple(f"MNI{finger}.d" for finger in range(1, drive, 2))


def c2(drive):
    slots = _majority_network() + [Break()] + _output_stage(drive)
    channel = [("MNQ.g", "MNI0.d")]
    metal = [
        Metal(1, ("MNA2.d", "MNQ.s")),
        Metal(5, ("MPA2.d", "MPQ.s")),
        Metal(4, ("MNB2.g", "MNB.g")),
        Metal(2, ("MNB.d",) + _output_gates(drive)),
    ]
    if drive > 1:
        metal.append(Metal(3, _outputs(drive)))
    return Recipe("c2", slots, bars=_c_element_bars(drive), channel=channel, metal=metal)


# ----------------------------------------------------------------------------
# C-element with reset
# ----------------------------------------------------------------------------
# The majority network of c2 ends in zn, and MNR joins zn to zb. The reset
# pair sits in its own island between the network and the output stage, with
# the RESET_B pad beyond it, so Q reaches the feedback gate in met1:
#   ... [B] zn [Q] k | zn [R] zb (RESET_B) | Q [I] VGND ...
# c4 stands off the B gap so that the zn met1 clears a via on the B pin.
def c2r(drive):
    reset = [
        Contact(n=("MNR.s",), p=("MPR.s",)),
        Gate("MNR", "MPR"),
        Contact(n=("MNR.d",), p=("MPR.d",)),
        Pad(poly="MNR", pin=True),
    ]
    slots = _majority_network(stand_off=60) + [Break()] + reset + [Break()] + _output_stage(drive)
    metal = [
        Metal(1, ("MNA2.d", "MNQ.s")),
        Metal(5, ("MPA2.d", "MPQ.s")),
        Metal(3, ("MNB2.g", "MNB.g")),
        Metal(2, ("MNB.d", "MNR.s")),
        Metal(4, ("MPB.d", "MPR.d") + _output_gates(drive)),
        Metal(3, ("MNQ.g",) + _outputs(drive)),
    ]
    return Recipe("c2r", slots, bars=_c_element_bars(drive), metal=metal)


# ----------------------------------------------------------------------------
# Cells with no devices
# ----------------------------------------------------------------------------
# ----------------------------------------------------------------------------
# Buffer and tie, placed by the compact module
# ----------------------------------------------------------------------------
def buf(drive):
    return Recipe("buf", [], kind="buf", drive=drive)


def tie(drive):
    return Recipe("tie", [], kind="tie", drive=drive)


def tap():
    return Recipe("tap", [], kind="tap", sites=1)


def fill(sites):
    return Recipe("fill", [], kind="fill", sites=sites)


FUNCTIONS = {"inv": inv, "buf": buf, "tie": tie, "c2": c2, "c2r": c2r}


def recipe_for(cell):
    base = cell.split("__", 1)[-1]
    function, _, drive = base.rpartition("_")
    if not drive.isdigit():
        raise KeyError(f"{cell}: no drive in the cell name")
    if function == "tap":
        return tap()
    if function == "fill":
        return fill(int(drive))
    if function not in FUNCTIONS:
        raise KeyError(f"{cell}: no recipe for function {function}")
    return FUNCTIONS[function](int(drive))
