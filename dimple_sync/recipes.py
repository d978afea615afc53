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
class RecipeError(KeyError):
    pass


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
class Tap:
    """Body ties inside a wide cell: a site whose implants are the tap cell's, with no device."""
    name: str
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


def _latch(name, master, wires, fingers=1, forward=1):
    """Stations from the first clock gate to the forward inverter, with fingers of the feedback and forward gates."""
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
    ]
    if fingers == 2:
        # the second feedback finger mirrors the first about VGND and bp
        stations += [
            Post(f"{L}7b", n=f"MN{L}BR1", p=f"MP{L}BR1"),
            Diff(f"{L}6db", n=(f"MN{L}BR1.d", f"MN{L}B1.s"), p=(f"MP{L}BR1.s", f"MP{L}B1.s"), n_plain=True),
            Post(f"{L}6b", n=f"MN{L}B1", p=f"MP{L}B1", pad=True),
            Diff(f"{L}5db", n=(f"MN{L}B1.d",), p=(f"MP{L}B1.d", f"MP{L}BC1.s"), n_plain=True),
            Post(f"{L}5b", p=f"MP{L}BC1", pad=True),
            Diff(f"{L}4db", n=(f"MN{L}BC1.s",), p=(f"MP{L}BC1.d",), n_plain=True, p_plain=True),
            Post(f"{L}4b", n=f"MN{L}BC1", pad=True),
            Diff(f"{L}3db", n=(f"MN{L}BC1.d",), p=(f"MP{L}BC1.d",)),
        ]
    # forward fingers from the cut's pad down to F, which feeds the next
    # latch: F's drain column is x, and the columns alternate source, drain
    fingers_f = [f"{L}F{number}" if number else f"{L}F" for number in range(forward)][::-1]
    columns = {0: f"{L}x", 1: f"{L}g", 2: f"{L}x2"}
    stations.append(Cut(f"{L}f", pad=fingers_f[0]))
    for index, post in enumerate(fingers_f):
        number = forward - 1 - index
        side = "d" if number % 2 == 0 else "s"
        terms = ([fingers_f[index - 1]] if index else []) + [post]
        stations.append(Diff(columns[number], n=tuple(f"MN{name}.{side}" for name in terms),
                             p=tuple(f"MP{name}.{side}" for name in terms)))
        stations.append(Post(post, n=f"MN{post}", p=f"MP{post}", join=fingers_f[index - 1] if index else None))
    # x and bp swap tracks in a slave, so that neither meets the clock
    # contact beside it on the next track
    x_track, bp_track = (4, 5) if master else (5, 4)
    second = fingers == 2
    wires["local"] += [
        Track(x_track, ((f"{L}3d", "x"),) + (((f"{L}3db", "x"),) if second else ()) + ((f"{L}f", "pad"),)),
        Track(bp_track, ((f"{L}5d", "p"), (f"{L}7d", "p")) + (((f"{L}5db", "p"),) if second else ())),
        Track(1, ((f"{L}6", "pad"),) + (((f"{L}6b", "pad"),) if second else ())
              + (((f"{L}x2", "x"),) if forward == 3 else ()) + ((f"{L}x", "x"),)),
    ]
    on_n, on_p = ("clkn", "clkp") if master else ("clkp", "clkn")
    wires[on_n] += [(f"{L}2", "pad"), (f"{L}5", "pad")] + ([(f"{L}5b", "pad")] if second else [])
    wires[on_p] += [(f"{L}3", "pad")] + ([(f"{L}4b", "pad")] if second else [])
    wires["reset"] += [f"{L}7"] + ([f"{L}7b"] if second else [])
    return stations


# ----------------------------------------------------------------------------
# Chains of posts, with their columns and tracks read from the netlist
# ----------------------------------------------------------------------------
# A chain lists posts (NMOS, PMOS or both on one gate) and cuts. The column
# between two posts takes the net their devices share; a column whose net
# reaches nothing else stays uncontacted. Every other net of the chain gets
# a met1 track: intervals are taken left to right, each on the lowest free
# track that its last user left at least two stations earlier.
RAILS_AND_CLOCKS = ("VGND", "VPWR", "VNB", "VPB", "clkn", "clkp", "RESET_B")
SPARE_TRACKS     = (1, 5, 4)


@dataclass(frozen=True)
class Link:
    name: str
    n: str = None
    p: str = None
    pin: tuple = ()
    align: bool = False


def _sides(netlist, device):
    found = netlist.devices[device]
    return found.drain, found.source


def _row(netlist, links, row, first):
    """Nets left and right of each post's device in one row, None where a post has none."""
    nets = {}
    index = 0
    while index < len(links):
        if getattr(links[index], row) is None:
            index += 1
            continue
        run = []
        while index < len(links) and getattr(links[index], row) is not None:
            run.append(links[index])
            index += 1
        # the first device's orientation is the one that lets the whole run follow
        sides = _sides(netlist, getattr(run[0], row))
        preferred = first.get(run[0].name)
        for left in sorted(set(sides), key=lambda net: net != preferred):
            walked = {}
            for link in run:
                device = getattr(link, row)
                terminals = _sides(netlist, device)
                if left not in terminals:
                    break
                right = terminals[1] if terminals[0] == left else terminals[0]
                walked[link.name] = (left, right)
                left = right
            else:
                nets.update(walked)
                break
        else:
            names = [getattr(link, row) for link in run]
            raise RecipeError(f"sync2: devices {names} do not chain on shared nets")
    return nets


def _chain(netlist, links, prefix, keep):
    """Stations of one diffusion run, and the nets each column and pad carries."""
    users = {}
    for device in netlist.devices.values():
        for net in (device.drain, device.source):
            users[net] = users.get(net, 0) + 1
    gates = {device.gate for device in netlist.devices.values()}

    n_nets = _row(netlist, links, "n", {})
    first = {name: left for name, (left, _) in n_nets.items()}
    p_nets = _row(netlist, links, "p", first)

    stations, anchors = [], []
    def column(index, left_link, right_link):
        refs = {}
        for row, nets in (("n", n_nets), ("p", p_nets)):
            terms = []
            for link, side in ((left_link, 1), (right_link, 0)):
                if link is not None and link.name in nets:
                    device = getattr(link, row)
                    net = nets[link.name][side]
                    found = netlist.devices[device]
                    terms.append((f"{device}.{'d' if found.drain == net else 's'}", net))
            if terms:
                refs[row] = terms
        if not refs:
            return
        name = f"{prefix}{index}"
        kwargs = {}
        for row, terms in refs.items():
            net = terms[0][1]
            if len({n for _, n in terms}) != 1:
                raise RecipeError(f"sync2: column {name} {row} joins {sorted({n for _, n in terms})}")
            kwargs[row] = tuple(ref for ref, _ in terms)
            inner = len(terms) == 2 and users.get(net) == 2 and net not in gates and net not in netlist.ports \
                and net not in keep
            kwargs[f"{row}_plain"] = inner
        stations.append(Diff(name, **kwargs))
        nets = {row: terms[0][1] for row, terms in refs.items()}
        if "n" in nets and "p" in nets and nets["n"] == nets["p"] and not kwargs["n_plain"]:
            anchors.append((name, "x", nets["n"]))
        else:
            for row, net in nets.items():
                if not kwargs[f"{row}_plain"]:
                    anchors.append((name, row, net))

    previous = None
    for index, link in enumerate(links):
        column(index, previous, link)
        gate = netlist.devices[link.n or link.p].gate
        joined = previous is not None and netlist.devices[previous.n or previous.p].gate == gate
        stations.append(Post(link.name, n=link.n, p=link.p, pad=not joined, join=previous.name if joined else None,
                             pin=link.pin, align=link.align))
        if not joined:
            anchors.append((link.name, "pad", gate))
        previous = link
    column(len(links), previous, None)
    return stations, anchors


def _tracks(stations, anchors, wires, reserved):
    """Met1 tracks for the nets that join two or more anchors."""
    order = {station.name: index for index, station in enumerate(stations)}
    spans = {}
    for name, side, net in anchors:
        if net in ("VGND", "VPWR"):
            continue
        spans.setdefault(net, []).append((order[name], name, side))
    clock_start = {}
    for net, track in (("clkp", 2), ("clkn", 3)):
        points = sorted(spans.pop(net, []))
        wires[net] += [(name, side) for _, name, side in points]
        clock_start[track] = points[0][0] if points else len(stations) + 10
    spans.pop("RESET_B", None)
    nets = []
    for net, points in sorted(spans.items(), key=lambda item: min(point[0] for point in item[1])):
        points = sorted(points) + reserved.get(net, [])
        if len(points) >= 2:
            nets.append((net, points))

    # a search over the tracks, nets taken in order of their first station
    def fits(track, low, high, taken):
        if track in clock_start and high + 2 > clock_start[track]:
            return False
        return all(high + 2 <= other_low or other_high + 2 <= low for other_low, other_high in taken[track])

    def assign(index, taken, chosen):
        if index == len(nets):
            return chosen
        net, points = nets[index]
        low, high = points[0][0], points[-1][0]
        for track in (2, 3) + SPARE_TRACKS:
            if fits(track, low, high, taken):
                taken[track].append((low, high))
                found = assign(index + 1, taken, chosen + [track])
                if found is not None:
                    return found
                taken[track].pop()
        return None

    chosen = assign(0, {track: [] for track in (2, 3) + SPARE_TRACKS}, [])
    if chosen is None:
        raise RecipeError(f"sync2: the first stage's nets {[net for net, _ in nets]} need more than five tracks")
    for (net, points), track in zip(nets, chosen):
        wires["local"].append(Track(track, tuple((name, side) for _, name, side in points)))


# jamb first stage: chains of links, cut where a chain ends on a net that the
# next one does not start with
JAMB_PATHS = {
    (1, "M1"): ("CX", "WX", "B", "F", "WY", "CY", "R"),
    (1, "S1"): ("R", "CX", "WX", "B", "F", "WY", "CY"),
    (2, "M1"): ("CX", "WX", "B", "F", "F1", "B1", "R", "CY", "WY"),
    (2, "S1"): ("R", "B", "F", "F1", "B1", "WX", "CX", "CY", "WY"),
}


def _jamb_latch(tag, fingers, order):
    links = []
    for part in JAMB_PATHS[(fingers, order)]:
        p = f"MP{tag}{part}" if part[0] in "BF" else None
        links.append(Link(f"{tag}{part}", n=f"MN{tag}{part}", p=p))
    return links


def _jamb_stage(netlist, wires):
    """rst, db and dt, then the jamb master and slave, ending beside M2's input."""
    fingers = 2 if "MNM1F1" in netlist.devices else 1
    runs = [[Link("RI", n="MNRI", p="MPRI", pin=(2, 3), align=True), Link("DR", n="MNDR", p="MPDR"),
             Link("DA", n="MNDA", p="MPDA", pin=(2, 3), align=True)],
            [Link("DI", n="MNDI", p="MPDI")] + _jamb_latch("M1", fingers, "M1"),
            _jamb_latch("S1", fingers, "S1")]
    stations, anchors = [], []
    for index, run in enumerate(runs):
        if index:
            stations.append(Cut(f"jcut{index}"))
        made, found = _chain(netlist, run, f"j{index}c", keep=())
        stations += made
        anchors += found
    wires["reset"].append("RI")
    return stations, anchors


def _clocked_front(wires):
    """RESET_B and D into the first clocked master, whose pins lie left of every clock wire."""
    # RESET_B's poly contact sits over the first column's channel
    wires["local"].append(Track(5, (("m0", "p"), ("m1d", "p"))))
    wires["reset"].append("m0g")
    return [
        Cut("rcut", pad="m0g", pin=(2, 3), align=True),
        Diff("m0", n=("MNM1IR.s",), p=("MPM1IR.d",)),
        Post("m0g", n="MNM1IR", p="MPM1IR"),
        Diff("m0d", n=("MNM1IR.d", "MNM1I.s"), p=("MPM1IR.s", "MPM1I.s"), n_plain=True),
        Post("m1g", n="MNM1I", p="MPM1I", pad=True, pin=(2, 3), align=True),
        Diff("m1d", n=("MNM1I.d", "MNM1IC.s"), p=("MPM1I.d", "MPM1IC.s"), n_plain=True),
    ]


def _widths(netlist, *names):
    return {(round(netlist.devices[name].w, 3)) for name in names if name in netlist.devices}


def sync2(drive, netlist=None):
    """sync2 of the netlist's first stage: clocked latches, or jamb latches (MNM1WX present)."""
    wires = {"local": [], "clkn": [], "clkp": [], "reset": []}
    jamb = netlist is not None and "MNM1WX" in netlist.devices
    fingers = 2 if netlist is not None and "MNM1B1" in netlist.devices else 1
    forward = 1 + sum(1 for name in ("MNM1F1", "MNM1F2") if netlist is not None and name in netlist.devices)
    clock_fingers = 2 if netlist is not None and "MNCN1" in netlist.devices else 1
    # a cell of two stages with fingered loops is too wide for the taps beside
    # it alone (LU.2, LU.3: diffusion within 15 um of a tap), so it ties its
    # own bodies between the x1 inverter and the clock buffer
    wide = fingers == 2

    if jamb:
        stations, anchors = _jamb_stage(netlist, wires)
        later = ("M2", "S2")
        previous = "S1"
    else:
        stations = _clocked_front(wires)
        later = LATCHES
        previous = None
    for name in later:
        if previous:
            # a stage of other widths starts on a diffusion island of its own
            if jamb and previous == "S1":
                stations += [Cut("S1cut"), Diff(f"{name}0", n=(f"MN{name}I.s",), p=(f"MP{name}I.s",)),
                             Post(f"{name}1", n=f"MN{name}I", p=f"MP{name}I", pad=True)]
                anchors.append((f"{name}1", "pad", "q1"))
                _tracks(stations, anchors, wires, {})
            else:
                split = netlist is not None and previous == "S1" and (
                    len(_widths(netlist, "MNS1F", "MNM2I")) > 1 or len(_widths(netlist, "MPS1F", "MPM2I")) > 1)
                if split:
                    stations += [
                        Diff(f"{previous}e", n=(f"MN{previous}F.s",), p=(f"MP{previous}F.s",)),
                        Cut(f"{previous}cut"),
                        Diff(f"{name}0", n=(f"MN{name}I.s",), p=(f"MP{name}I.s",)),
                    ]
                else:
                    stations.append(Diff(f"{name}0", n=(f"MN{previous}F.s", f"MN{name}I.s"),
                                         p=(f"MP{previous}F.s", f"MP{name}I.s")))
                stations.append(Post(f"{name}1", n=f"MN{name}I", p=f"MP{name}I", pad=True))
                wires["local"].append(Lane(((f"{previous}x", "x"), (f"{name}1", "pad"))))
            stations.append(Diff(f"{name}1d", n=(f"MN{name}I.d",), p=(f"MP{name}I.d",), n_plain=True, p_plain=True))
        first = name in ("M1", "S1")
        stations += _latch(name, name.startswith("M"), wires, fingers if first else 1, forward if first else 1)
        previous = name

    # x1 inverter, then the clock buffer, so that the clock wires end before
    # the output stage and have the same length in every drive; qb crosses
    # the buffer on track 1, and CLK's pin lies beyond both clock wires
    stations += [
        Diff("o0", n=("MNS2F.s", "MNX.s"), p=("MPS2F.s", "MPX.s")),
        Post("X", n="MNX", p="MPX", pad=True),
        Diff("xq", n=("MNX.d",), p=("MPX.d",)),
        Tap("btap") if wide else Cut("bcut0"),
    ]
    if clock_fingers == 2:
        # each buffer inverter's two fingers share their output column
        stations += [
            Diff("b1", n=("MNCP.s",), p=("MPCP.s",)),
            Post("bclkn0", n="MNCP", p="MPCP"),
            Diff("bp", n=("MNCP.d", "MNCP1.d"), p=("MPCP.d", "MPCP1.d")),
            Post("bclkn", n="MNCP1", p="MPCP1", join="bclkn0"),
            Diff("b2", n=("MNCP1.s",), p=("MPCP1.s",)),
            Cut("bcut", pad="bclkn"),
            Diff("b3", n=("MNCN1.s",), p=("MPCN1.s",)),
            Post("bclk1", n="MNCN1", p="MPCN1", join="bclk"),
            Diff("bn", n=("MNCN1.d", "MNCN.d"), p=("MPCN1.d", "MPCN.d")),
            Post("bclk", n="MNCN", p="MPCN", pad=True, pin=(2, 3), align=True),
            Diff("b0", n=("MNCN.s",), p=("MPCN.s",)),
            Cut("ocut", pad="O0"),
        ]
    else:
        stations += [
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


def recipe_for(cell, netlist=None):
    """Recipe of a cell; sync2's follows the first stage of its netlist."""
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
    if function == "sync2":
        return sync2(int(drive), netlist)
    return FUNCTIONS[function](int(drive))
