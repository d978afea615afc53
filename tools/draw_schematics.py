#!/usr/bin/env python3
# ============================================================================
# draw_schematics.py: writes the xschem schematics of the cells
# ============================================================================
# Usage: python tools/draw_schematics.py [FOLDER]   (default: schematics/)
from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

LIB            = "sky130_ds_sc_7t"
XSCHEM_VERSION = "v {xschem version=3.4.7 file_version=1.2}"
WRITER         = "tools/draw_schematics.py"

NFET_SYM   = "sky130_fd_pr/nfet_01v8.sym"
PFET_SYM   = "sky130_fd_pr/pfet_01v8_hvt.sym"
NFET_MODEL = "nfet_01v8"          # the symbol prefixes sky130_fd_pr__
PFET_MODEL = "pfet_01v8_hvt"
NFET_W     = 0.52
PFET_W     = 0.79
L          = 0.15

PIN_SYM   = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}
LABEL_SYM = "devices/lab_pin.sym"
NAME_SYM  = "devices/lab_wire.sym"
PIN_DIR = {
    "A": "in", "B": "in", "RESET_B": "in",
    "Y": "out", "X": "out", "Q": "out", "HI": "out", "LO": "out",
    "VGND": "inout", "VNB": "inout", "VPB": "inout", "VPWR": "inout",
}
RAILS = ("VGND", "VNB", "VPB", "VPWR")

# pin points of the FET symbols, rotation 0 and no flip
TERMINALS = {
    "n": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "p": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
}

# ----------------------------------------------------------------------------
# Sheet geometry (xschem units, y grows downwards)
# ----------------------------------------------------------------------------
GRID          = 10
P_OUTER       = -220   # device rows
P_INNER       = -120
N_INNER       = 120
N_OUTER       = 220
RAIL_NEAR     = 200    # rail rows, one device row each side
RAIL_FAR      = 280    # rail rows, stacked devices
STAGE         = 220    # x pitch of network columns and stages
FINGER        = 160    # x pitch of inverter fingers
JOG           = 40     # outer-row gate wire, left of the gate
BODY_STUB     = 40     # body pin to its VPB or VNB label
RAIL_OVERHANG = 60     # rail past the last device
PIN_GAP       = 180    # first device to the input pins
OUT_GAP       = 220    # last device to the output pins
BULK_GAP      = 40     # rail to the VPB or VNB pin
TITLE_GAP     = 120    # rail to the title

# C-element tracks across the middle of the sheet
TRACK   = {"A": -80, "B": -50, "RESET_B": -20, "zb": 0, "zn": 60}
Q_TRACK = {False: 40, True: 80}    # below MNR when it is present

Point = tuple[int, int]


@dataclass(frozen=True)
class Fet:
    name: str
    kind: str      # "n" or "p"
    d: str
    g: str
    s: str

    @property
    def b(self) -> str:
        return "VNB" if self.kind == "n" else "VPB"


def nfet(name: str, d: str, g: str, s: str) -> Fet:
    return Fet(name, "n", d, g, s)


def pfet(name: str, d: str, g: str, s: str) -> Fet:
    return Fet(name, "p", d, g, s)


@dataclass(frozen=True)
class Placed:
    fet: Fet
    x: int
    y: int
    flip: bool = False

    def at(self, terminal: str) -> Point:
        dx, dy = TERMINALS[self.fet.kind][terminal]
        return (self.x - dx if self.flip else self.x + dx, self.y + dy)


@dataclass
class Sheet:
    rail: int
    placed: dict[str, Placed] = field(default_factory=dict)
    wires: list[tuple[str, Point, Point]] = field(default_factory=list)
    names: list[tuple[str, Point]] = field(default_factory=list)
    inputs: dict[str, Point] = field(default_factory=dict)     # net: track y, x where it ends
    outputs: dict[str, Point] = field(default_factory=dict)    # net: track y, x where it starts

    def place(self, fet: Fet, x: int, y: int, flip: bool = False) -> Placed:
        self.placed[fet.name] = Placed(fet, x, y, flip)
        return self.placed[fet.name]

    def wire(self, net: str, *points: Point) -> None:
        for start, end in zip(points, points[1:]):
            self.wires.append((net, start, end))

    def to_rail(self, device: Placed) -> None:
        x, y = device.at("s")
        self.wire(device.fet.s, (x, y), (x, self.rail if device.fet.kind == "n" else -self.rail))

    def stack(self, upper: Placed, lower: Placed) -> None:
        if upper.fet.kind == "p":
            self.wire(upper.fet.d, upper.at("d"), lower.at("s"))
        else:
            self.wire(upper.fet.s, upper.at("s"), lower.at("d"))

    def name(self, net: str, x: int, y: int) -> None:
        self.names.append((net, (x, y)))

    def span(self) -> tuple[int, int]:
        xs = [device.x for device in self.placed.values()] or [0]
        return min(xs), max(xs)

    @property
    def left(self) -> int:
        return self.span()[0] - PIN_GAP

    @property
    def right(self) -> int:
        return self.span()[1] + OUT_GAP


@dataclass(frozen=True)
class Cell:
    name: str          # short name, e.g. inv_1
    ports: tuple[str, ...]
    fets: tuple[Fet, ...]
    sheet: Sheet

    @property
    def full(self) -> str:
        return f"{LIB}__{self.name}"


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
def inverter(sheet: Sheet, fingers: list[tuple[Fet, Fet]], x: int, y_in: int, y_out: int) -> int:
    """Places (PMOS, NMOS) fingers rightwards from x and returns the last x."""
    for i, (up_fet, down_fet) in enumerate(fingers):
        here = x + i * FINGER
        up = sheet.place(up_fet, here, P_INNER)
        down = sheet.place(down_fet, here, N_INNER)
        sheet.to_rail(up)
        sheet.to_rail(down)
        sheet.wire(up_fet.g, up.at("g"), down.at("g"))
        sheet.wire(up_fet.d, up.at("d"), down.at("d"))
        if i:
            sheet.wire(up_fet.g, (here - FINGER - 20, y_in), (here - 20, y_in))
            sheet.wire(up_fet.d, (here - FINGER + 20, y_out), (here + 20, y_out))
    return x + (len(fingers) - 1) * FINGER


def inv(n: int) -> Cell:
    down = [nfet(f"MN{i}", "Y", "A", "VGND") for i in range(n)]
    up = [pfet(f"MP{i}", "Y", "A", "VPWR") for i in range(n)]

    sheet = Sheet(RAIL_NEAR)
    y_out = 0 if n == 1 else 40
    last = inverter(sheet, list(zip(up, down)), 0, 0, y_out)
    sheet.inputs["A"] = (0, -20)
    sheet.outputs["Y"] = (y_out, last + 20)
    return Cell(f"inv_{n}", ("A", "Y", "VGND", "VNB", "VPB", "VPWR"), tuple(down + up), sheet)


def buf(n: int) -> Cell:
    first = (pfet("MPA", "ab", "A", "VPWR"), nfet("MNA", "ab", "A", "VGND"))
    down = [nfet(f"MNI{i}", "X", "ab", "VGND") for i in range(n)]
    up = [pfet(f"MPI{i}", "X", "ab", "VPWR") for i in range(n)]

    sheet = Sheet(RAIL_NEAR)
    inverter(sheet, [first], 0, 0, 0)
    sheet.inputs["A"] = (0, -20)

    y_out = 0 if n == 1 else 40
    last = inverter(sheet, list(zip(up, down)), STAGE, 0, y_out)
    sheet.wire("ab", (20, 0), (STAGE - 20, 0))
    sheet.name("ab", STAGE // 2, 0)
    sheet.outputs["X"] = (y_out, last + 20)

    fets = (first[1], first[0], *down, *up)
    return Cell(f"buf_{n}", ("A", "X", "VGND", "VNB", "VPB", "VPWR"), fets, sheet)


def tie(n: int) -> Cell:
    up = [pfet(f"MPH{i}", "HI", "LO", "VPWR") for i in range(n)]
    down = [nfet(f"MNL{i}", "LO", "HI", "VGND") for i in range(n)]

    # The NMOS is flipped so that its drain sits under the PMOS gate (LO)
    # and its gate under the PMOS drain (HI), and the two wires never cross.
    sheet = Sheet(RAIL_NEAR)
    for i, (high_fet, low_fet) in enumerate(zip(up, down)):
        x = i * FINGER
        high = sheet.place(high_fet, x, P_INNER)
        low = sheet.place(low_fet, x, N_INNER, flip=True)
        sheet.to_rail(high)
        sheet.to_rail(low)
        sheet.wire("LO", high.at("g"), low.at("d"))
        sheet.wire("HI", high.at("d"), low.at("g"))
        if i:
            sheet.wire("HI", (x - FINGER + 20, -40), (x + 20, -40))
            sheet.wire("LO", (x - FINGER - 20, 40), (x - 20, 40))
    last = (n - 1) * FINGER
    sheet.outputs["HI"] = (-40, last + 20)
    sheet.outputs["LO"] = (40, last - 20)
    return Cell(f"tie_{n}", ("HI", "LO", "VGND", "VNB", "VPB", "VPWR"), tuple(up + down), sheet)


def c_element(n: int, reset: bool) -> Cell:
    top = "zn" if reset else "zb"
    down = [
        nfet("MNA", "j", "A", "VGND"),
        nfet("MNB", top, "B", "j"),
        nfet("MNQ", top, "Q", "k"),
        nfet("MNA2", "k", "A", "VGND"),
        nfet("MNB2", "k", "B", "VGND"),
    ]
    up = [
        pfet("MPA", "jp", "A", "VPWR"),
        pfet("MPB", "zb", "B", "jp"),
        pfet("MPQ", "zb", "Q", "kp"),
        pfet("MPA2", "kp", "A", "VPWR"),
        pfet("MPB2", "kp", "B", "VPWR"),
    ]
    if reset:
        down.append(nfet("MNR", "zb", "RESET_B", "zn"))
        up.append(pfet("MPR", "zb", "RESET_B", "VPWR"))
    out_down = [nfet(f"MNI{i}", "Q", "zb", "VGND") for i in range(n)]
    out_up = [pfet(f"MPI{i}", "Q", "zb", "VPWR") for i in range(n)]
    by_name = {fet.name: fet for fet in down + up}

    sheet = Sheet(RAIL_FAR)
    x1 = 0
    x2 = x1 + STAGE
    x3 = x2 + FINGER
    q_track = Q_TRACK[reset]
    middle = (P_OUTER + P_INNER) // 2

    # series branch
    mpa = sheet.place(by_name["MPA"], x1, P_OUTER)
    mpb = sheet.place(by_name["MPB"], x1, P_INNER)
    mnb = sheet.place(by_name["MNB"], x1, N_INNER)
    mna = sheet.place(by_name["MNA"], x1, N_OUTER)
    sheet.to_rail(mpa)
    sheet.to_rail(mna)
    sheet.stack(mpa, mpb)
    sheet.stack(mnb, mna)
    sheet.name("jp", x1 + 20, middle)
    sheet.name("j", x1 + 20, -middle)
    sheet.wire("B", mpb.at("g"), mnb.at("g"))
    sheet.wire("A", mpa.at("g"), (x1 - 20 - JOG, P_OUTER), (x1 - 20 - JOG, N_OUTER), mna.at("g"))

    # feedback branch
    mpa2 = sheet.place(by_name["MPA2"], x2, P_OUTER)
    mpb2 = sheet.place(by_name["MPB2"], x3, P_OUTER)
    mpq = sheet.place(by_name["MPQ"], x2, P_INNER)
    mnq = sheet.place(by_name["MNQ"], x2, N_INNER)
    mna2 = sheet.place(by_name["MNA2"], x2, N_OUTER)
    mnb2 = sheet.place(by_name["MNB2"], x3, N_OUTER)
    for device in (mpa2, mpb2, mna2, mnb2):
        sheet.to_rail(device)
    sheet.stack(mpa2, mpq)
    sheet.stack(mnq, mna2)
    sheet.wire("kp", mpb2.at("d"), (x3 + 20, middle), (x2 + 20, middle))
    sheet.wire("k", mnb2.at("d"), (x3 + 20, -middle), (x2 + 20, -middle))
    sheet.name("kp", x2 + 60, middle)
    sheet.name("k", x2 + 60, -middle)
    sheet.wire("Q", mpq.at("g"), mnq.at("g"))
    sheet.wire("A", mpa2.at("g"), (x2 - 20 - JOG, P_OUTER), (x2 - 20 - JOG, N_OUTER), mna2.at("g"))
    sheet.wire("B", mpb2.at("g"), mnb2.at("g"))

    # inputs across both branches
    sheet.inputs["A"] = (TRACK["A"], x1 - 20 - JOG)
    sheet.wire("A", (x1 - 20 - JOG, TRACK["A"]), (x2 - 20 - JOG, TRACK["A"]))
    sheet.inputs["B"] = (TRACK["B"], x1 - 20)
    sheet.wire("B", (x1 - 20, TRACK["B"]), (x3 - 20, TRACK["B"]))

    # zb, and zn under it when MNR is present
    for device in (mpb, mpq):
        x, _ = device.at("d")
        sheet.wire("zb", device.at("d"), (x, TRACK["zb"] if reset else N_INNER - 30))
    if reset:
        for device in (mnb, mnq):
            x, _ = device.at("d")
            sheet.wire("zn", device.at("d"), (x, TRACK["zn"]))
    sheet.wire("zb", (x1 + 20, TRACK["zb"]), (x2 + 20, TRACK["zb"]))
    sheet.name("zb", x1 + 80, TRACK["zb"])
    zb_end = x2 + 20
    x_out = x3 + STAGE

    # reset devices
    if reset:
        x_reset = x3 + STAGE
        mpr = sheet.place(by_name["MPR"], x_reset, P_INNER)
        mnr = sheet.place(by_name["MNR"], x_reset, (TRACK["zb"] + TRACK["zn"]) // 2)
        sheet.to_rail(mpr)
        sheet.wire("zb", mpr.at("d"), mnr.at("d"))
        sheet.wire("RESET_B", mpr.at("g"), mnr.at("g"))
        sheet.wire("zb", (zb_end, TRACK["zb"]), mnr.at("d"))
        sheet.wire("zn", (x1 + 20, TRACK["zn"]), (x2 + 20, TRACK["zn"]), mnr.at("s"))
        sheet.name("zn", x1 + 80, TRACK["zn"])
        sheet.inputs["RESET_B"] = (TRACK["RESET_B"], x_reset - 20)
        zb_end = x_reset + 20
        x_out = x_reset + STAGE

    # output inverter and feedback
    last = inverter(sheet, list(zip(out_up, out_down)), x_out, TRACK["zb"], q_track)
    sheet.wire("zb", (zb_end, TRACK["zb"]), (x_out - 20, TRACK["zb"]))
    sheet.wire("Q", (x2 - 20, q_track), (x_out + 20, q_track))
    sheet.outputs["Q"] = (q_track, last + 20)

    inputs = ("A", "B", "RESET_B") if reset else ("A", "B")
    name = f"c2r_{n}" if reset else f"c2_{n}"
    fets = (*down, *out_down, *up, *out_up)
    return Cell(name, (*inputs, "Q", "VGND", "VNB", "VPB", "VPWR"), fets, sheet)


def empty(name: str, ports: tuple[str, ...]) -> Cell:
    return Cell(name, ports, (), Sheet(RAIL_NEAR))


def cells() -> list[Cell]:
    out = [inv(n) for n in (1, 2, 4)]
    out += [buf(n) for n in (1, 2, 4)]
    out += [tie(n) for n in (1, 2, 4)]
    out += [c_element(n, reset=False) for n in (1, 2, 4)]
    out += [c_element(n, reset=True) for n in (1, 2, 4)]
    out.append(empty("tap_1", ("VGND", "VPWR")))
    out += [empty(f"fill_{n}", RAILS) for n in (1, 2, 4, 8)]
    return out


# ----------------------------------------------------------------------------
# Connectivity check
# ----------------------------------------------------------------------------
def on_segment(point: Point, start: Point, end: Point) -> bool:
    (x, y), (x1, y1), (x2, y2) = point, start, end
    return (min(x1, x2) <= x <= max(x1, x2) and min(y1, y2) <= y <= max(y1, y2)
            and (x - x1) * (y2 - y1) == (y - y1) * (x2 - x1))


def check(cell: Cell, names: list[tuple[str, Point]], terminals: list[tuple[str, Point]],
          wires: list[tuple[str, Point, Point]]) -> None:
    """Joins the sheet as xschem does, then checks that every net has one name.

    xschem joins a wire end or a pin to any wire it lands on, along the whole
    wire, so a stray crossing would short two nets without a warning here.
    """
    points = names + terminals
    parent = list(range(len(points) + len(wires)))

    def root(i: int) -> int:
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    def join(i: int, j: int) -> None:
        parent[root(i)] = root(j)

    base = len(points)
    for i, (net, start, end) in enumerate(wires):
        if start == end or (start[0] != end[0] and start[1] != end[1]):
            raise ValueError(f"{cell.full}: wire {net} {start} {end} is not straight")
        if any(value % GRID for value in (*start, *end)):
            raise ValueError(f"{cell.full}: wire {net} {start} {end} is off the grid")
        for j, (_, other_start, other_end) in enumerate(wires[:i]):
            if (on_segment(start, other_start, other_end) or on_segment(end, other_start, other_end)
                    or on_segment(other_start, start, end) or on_segment(other_end, start, end)):
                join(base + i, base + j)
        for k, (_, point) in enumerate(points):
            if on_segment(point, start, end):
                join(base + i, k)
    for k, (_, point) in enumerate(points):
        for m in range(k):
            if points[m][1] == point:
                join(k, m)

    given: dict[int, set[str]] = {}
    wanted: dict[int, set[str]] = {}
    for k, (net, _) in enumerate(points):
        (given if k < len(names) else wanted).setdefault(root(k), set()).add(net)
    for i, (net, _, _) in enumerate(wires):
        wanted.setdefault(root(base + i), set()).add(net)
    for group in sorted(set(given) | set(wanted)):
        labels = given.get(group, set())
        nets = wanted.get(group, set())
        if len(labels) != 1:
            raise ValueError(f"{cell.full}: net {sorted(labels | nets)} carries {len(labels)} names")
        if not nets <= labels:
            raise ValueError(f"{cell.full}: {sorted(nets)} joined to {sorted(labels)}")


# ----------------------------------------------------------------------------
# xschem text
# ----------------------------------------------------------------------------
def fmt(v: float) -> str:
    s = f"{v:.4f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def fet_attrs(f: Fet) -> str:
    w = NFET_W if f.kind == "n" else PFET_W
    model = NFET_MODEL if f.kind == "n" else PFET_MODEL
    # Same attribute set the symbol template gives a freshly placed device.
    return (
        f"name={f.name}\n"
        f"L={fmt(L)}\n"
        f"W={fmt(w)}\n"
        "nf=1\n"
        "mult=1\n"
        "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
        "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
        "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
        "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
        "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
        "sa=0 sb=0 sd=0\n"
        f"model={model}\n"
        "spiceprefix=X\n"
    )


def port_place(sheet: Sheet, port: str) -> tuple[int, int, int]:
    if port in sheet.inputs:
        return sheet.left, sheet.inputs[port][0], 0
    if port in sheet.outputs:
        return sheet.right, sheet.outputs[port][0], 0
    y = {"VPWR": -sheet.rail, "VGND": sheet.rail,
         "VPB": -sheet.rail - BULK_GAP, "VNB": sheet.rail + BULK_GAP}[port]
    return sheet.left, y, 1


def render(cell: Cell) -> str:
    sheet = cell.sheet
    left, right = sheet.left, sheet.right
    lines = [XSCHEM_VERSION, "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{{cell.full}\nWritten by {WRITER}}} "
                 f"{left} {-sheet.rail - TITLE_GAP} 0 0 0.4 0.4 {{}}")
    names: list[tuple[str, Point]] = []
    terminals: list[tuple[str, Point]] = []

    # Port pins go first and in .subckt order, because xschem orders the
    # .subckt ports by the order of the pin instances in the file.
    for i, port in enumerate(cell.ports):
        x, y, flip = port_place(sheet, port)
        lines.append(f"C {{{PIN_SYM[PIN_DIR[port]]}}} {x} {y} 0 {flip} {{name=p{i + 1} lab={port}}}")
        names.append((port, (x, y)))

    # devices
    for fet in cell.fets:
        device = sheet.placed[fet.name]
        sym = NFET_SYM if fet.kind == "n" else PFET_SYM
        lines.append(f"C {{{sym}}} {device.x} {device.y} 0 {int(device.flip)} {{{fet_attrs(fet)}}}")
        terminals += [(getattr(fet, terminal), device.at(terminal)) for terminal in "dgsb"]

    # wires
    wires = [(net, (left, y), (end, y)) for net, (y, end) in sheet.inputs.items()]
    wires += [(net, (start, y), (right, y)) for net, (y, start) in sheet.outputs.items()]
    for net, y in (("VPWR", -sheet.rail), ("VGND", sheet.rail)):
        if net in cell.ports:
            wires.append((net, (left, y), (sheet.span()[1] + RAIL_OVERHANG, y)))
    stubs = []
    for fet in cell.fets:
        device = sheet.placed[fet.name]
        x, y = device.at("b")
        end = (x - BODY_STUB if device.flip else x + BODY_STUB, y)
        wires.append((fet.b, (x, y), end))
        stubs.append((fet.b, end, 0 if device.flip else 1))
    wires += sheet.wires
    for net, (x1, y1), (x2, y2) in wires:
        lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    # body labels
    index = 1
    for net, (x, y), flip in stubs:
        lines.append(f"C {{{LABEL_SYM}}} {x} {y} 0 {flip} {{name=l{index} sig_type=std_logic lab={net}}}")
        names.append((net, (x, y)))
        index += 1

    # xschem ignores lab= on a wire when it names nets and would call an
    # unlabelled internal net net1, so each one carries a wire label.
    for net, (x, y) in sheet.names:
        lines.append(f"C {{{NAME_SYM}}} {x} {y} 0 0 {{name=l{index} sig_type=std_logic lab={net}}}")
        names.append((net, (x, y)))
        index += 1

    check(cell, names, terminals, wires)
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> int:
    root = Path(__file__).resolve().parent.parent
    outdir = Path(argv[1]) if len(argv) > 1 else root / "schematics"
    outdir.mkdir(parents=True, exist_ok=True)
    for cell in cells():
        path = outdir / f"{cell.full}.sch"
        path.write_text(render(cell), encoding="utf-8")
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
