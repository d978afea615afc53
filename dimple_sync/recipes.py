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
# Clocked cells: columns, posts, cuts and wires
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Diff:
    """Diffusion column: terminals on each row, contacted unless plain."""
    name: str
    n: tuple = ()
    p: tuple = ()
    n_plain: bool = False
    p_plain: bool = False
    pin: tuple = ()          # met1 tracks that a pin strip here covers
    align: bool = False      # centre on an li1 pin track
    space: int = 0


@dataclass(frozen=True)
class Post:
    """Gate column: one device in either row, or one in each on one net."""
    name: str
    n: str = None
    p: str = None
    pad: bool = False        # poly contact at this column
    join: str = None         # post whose poly contact this one reaches in poly
    pin: tuple = ()
    align: bool = False
    space: int = 0


@dataclass(frozen=True)
class Cut:
    """Both rows' diffusion stops; may hold a poly contact bridged to a post."""
    name: str
    pad: str = None          # post reached by the bridge, across the next column
    pin: tuple = ()
    align: bool = False
    space: int = 0


@dataclass(frozen=True)
class Lane:
    anchors: tuple           # (station, side): n, p or x for columns, pad for posts and cuts


@dataclass(frozen=True)
class Track:
    track: int
    anchors: tuple


@dataclass(frozen=True)
class Rail:
    """Poly above the PMOS row joining the gates of the named posts."""
    anchors: tuple


@dataclass
class ClockedRecipe:
    function: str
    stations: list
    wires: list = field(default_factory=list)
    kind: str = "clocked"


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
# Two-flop synchroniser
# ----------------------------------------------------------------------------
# Each latch is drawn with its clocked input and clocked feedback crossed:
# the input's PMOS clock and the feedback's NMOS clock share a phase and meet
# in poly across the storage column x, and the other phase is one gate in
# each row. Along the NMOS row of a latch:
#   VGND [a] in [on_n] x . x [hold_n] bn . bn [xb] br [RB] VGND | F
# and along the PMOS row:
#   VPWR [a] ip . ip [on_p] x . x [hold_p] bp [xb] VPWR [RB] bp | F
# where "." is a post whose device is in the other row. The forward inverter
# F sits beyond a cut that holds its poly contact, and its source column is
# the next latch's rail column. Met1: xb on track 1, clkp on 2, clkn on 3, x
# on 4 and the feedback node bp on 5 (x on 5 and bp on 4 in a slave). The reset gates share a poly rail above
# the PMOS row. The pins of RESET_B, D and CLK cover tracks 2 and 3 beyond
# the ends of the clock wires, and Q covers 4 and 5.
LATCHES = ("M1", "S1", "M2", "S2")


def _latch(name, master, wires):
    """Stations from the first clock gate to the forward inverter."""
    L = name
    stations = [
        Post(f"{L}2", n=f"MN{L}IC", pad=True),
        Diff(f"{L}2d", n=(f"MN{L}IC.d",), p=(f"MP{L}IC.s",), n_plain=True, p_plain=True),
        Post(f"{L}3", p=f"MP{L}IC", pad=True),
        Diff(f"{L}3d", n=(f"MN{L}BC.d",), p=(f"MP{L}IC.d", f"MP{L}BC.d")),
        Post(f"{L}4", n=f"MN{L}BC", join=f"{L}3"),
        Diff(f"{L}4d", n=(f"MN{L}BC.s",), p=(f"MP{L}BC.d",), n_plain=True, p_plain=True),
        Post(f"{L}5", p=f"MP{L}BC", pad=True),
        Diff(f"{L}5d", n=(f"MN{L}B.d",), p=(f"MP{L}BC.s", f"MP{L}B.d"), n_plain=True),
        Post(f"{L}6", n=f"MN{L}B", p=f"MP{L}B", pad=True),
        Diff(f"{L}6d", n=(f"MN{L}B.s", f"MN{L}BR.d"), p=(f"MP{L}B.s", f"MP{L}BR.s"), n_plain=True),
        Post(f"{L}7", n=f"MN{L}BR", p=f"MP{L}BR"),
        Diff(f"{L}7d", n=(f"MN{L}BR.s",), p=(f"MP{L}BR.d",)),
        Cut(f"{L}f", pad=f"{L}F"),
        Diff(f"{L}x", n=(f"MN{L}F.d",), p=(f"MP{L}F.d",)),
        Post(f"{L}F", n=f"MN{L}F", p=f"MP{L}F"),
    ]
    # x and bp swap tracks in a slave, so that neither meets the clock
    # contact beside it on the next track
    x_track, bp_track = (4, 5) if master else (5, 4)
    wires["local"] += [
        Track(x_track, ((f"{L}3d", "x"), (f"{L}f", "pad"))),
        Track(bp_track, ((f"{L}5d", "p"), (f"{L}7d", "p"))),
        Track(1, ((f"{L}6", "pad"), (f"{L}x", "x"))),
    ]
    on_n, on_p = ("clkn", "clkp") if master else ("clkp", "clkn")
    wires[on_n] += [(f"{L}2", "pad"), (f"{L}5", "pad")]
    wires[on_p] += [(f"{L}3", "pad")]
    wires["reset"].append(f"{L}7")
    return stations


def sync2(drive):
    wires = {"local": [], "clkn": [], "clkp": [], "reset": ["m0g"]}

    # first latch input: RESET_B and D, whose pins lie left of every clock
    # wire; RESET_B's poly contact sits over the first column's channel
    stations = [
        Cut("rcut", pad="m0g", pin=(2, 3), align=True),
        Diff("m0", n=("MNM1IR.s",), p=("MPM1IR.d",)),
        Post("m0g", n="MNM1IR", p="MPM1IR"),
        Diff("m0d", n=("MNM1IR.d", "MNM1I.s"), p=("MPM1IR.s", "MPM1I.s"), n_plain=True),
        Post("m1g", n="MNM1I", p="MPM1I", pad=True, pin=(2, 3), align=True),
        Diff("m1d", n=("MNM1I.d", "MNM1IC.s"), p=("MPM1I.d", "MPM1IC.s"), n_plain=True),
    ]
    wires["local"].append(Track(5, (("m0", "p"), ("m1d", "p"))))

    previous = None
    for name in LATCHES:
        if previous:
            stations += [
                Diff(f"{name}0", n=(f"MN{previous}F.s", f"MN{name}I.s"), p=(f"MP{previous}F.s", f"MP{name}I.s")),
                Post(f"{name}1", n=f"MN{name}I", p=f"MP{name}I", pad=True),
                Diff(f"{name}1d", n=(f"MN{name}I.d",), p=(f"MP{name}I.d",), n_plain=True, p_plain=True),
            ]
            wires["local"].append(Lane(((f"{previous}x", "x"), (f"{name}1", "pad"))))
        stations += _latch(name, name.startswith("M"), wires)
        previous = name

    # x1 inverter, then the clock buffer, so that the clock wires end before
    # the output stage and have the same length in every drive; qb crosses
    # the buffer on track 1, and CLK's pin lies beyond both clock wires
    stations += [
        Diff("o0", n=("MNS2F.s", "MNX.s"), p=("MPS2F.s", "MPX.s")),
        Post("X", n="MNX", p="MPX", pad=True),
        Diff("xq", n=("MNX.d",), p=("MPX.d",)),
        Cut("bcut0"),
        Diff("b1", n=("MNCP.s",), p=("MPCP.s",)),
        Post("bclkn", n="MNCP", p="MPCP"),
        Diff("bp", n=("MNCP.d",), p=("MPCP.d",)),
        Cut("bcut", pad="bclkn"),
        Diff("bn", n=("MNCN.d",), p=("MPCN.d",)),
        Post("bclk", n="MNCN", p="MPCN", pad=True, pin=(2, 3), align=True),
        Diff("b0", n=("MNCN.s",), p=("MPCN.s",)),
        Cut("ocut", pad="O0"),
    ]
    wires["clkn"] += [("bn", "x"), ("bcut", "pad")]
    wires["clkp"] += [("bp", "x")]
    wires["local"] += [Lane((("S2x", "x"), ("X", "pad"))), Track(1, (("xq", "x"), ("ocut", "pad")))]

    # output stage
    outputs = []
    if drive == 1:
        # Q's column first, which puts its pin on a track with no extra space
        stations += [
            Diff("oq0", n=("MNO0.d",), p=("MPO0.d",), pin=(4, 5), align=True),
            Post("O0", n="MNO0", p="MPO0"),
            Diff("orail1", n=("MNO0.s",), p=("MPO0.s",)),
        ]
    for finger in range(drive if drive > 1 else 0):
        inner = "d" if finger % 2 == 0 else "s"
        if finger == 0:
            stations.append(Diff("orail0", n=("MNO0.s",), p=("MPO0.s",)))
        stations.append(Post(f"O{finger}", n=f"MNO{finger}", p=f"MPO{finger}",
                             join=f"O{finger - 1}" if finger else None))
        n = [f"MNO{finger}.{inner}"]
        p = [f"MPO{finger}.{inner}"]
        if finger + 1 < drive:
            n.append(f"MNO{finger + 1}.{inner}")
            p.append(f"MPO{finger + 1}.{inner}")
        column = f"oq{finger}" if inner == "d" else f"orail{finger + 1}"
        first_output = inner == "d" and not outputs
        stations.append(Diff(column, n=tuple(n), p=tuple(p), pin=(4, 5) if first_output else (),
                             align=first_output))
        if inner == "d":
            outputs.append((column, "x"))
    if len(outputs) > 1:
        wires["local"].append(Track(1, tuple(outputs)))

    wire_list = wires["local"] + [
        Track(2, tuple(wires["clkp"])),
        Track(3, tuple(wires["clkn"])),
        Rail(tuple(wires["reset"])),
    ]
    return ClockedRecipe("sync2", stations, wires=wire_list)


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


FUNCTIONS = {"inv": inv, "buf": buf, "tie": tie, "c2": c2, "c2r": c2r, "sync2": sync2}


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
