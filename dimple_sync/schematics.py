# ============================================================================
# schematics.py: xschem schematics of the cells, with their sizing
# ============================================================================
from __future__ import annotations

import math
import os
import subprocess
import tomllib
from dataclasses import dataclass, field
from itertools import zip_longest
from pathlib import Path

from .devices import L, MIN_W, NFET_MODEL, NFET_W, PFET_MODELS, PFET_W, Fet, nfet, pfet
from .sync2 import PORTS, Choice, CircuitError, Latch, build

LIB            = "sky130_ds_sc_7t"
XSCHEM_VERSION = "v {xschem version=3.4.7 file_version=1.2}"
WRITER         = "tools/draw_schematics.py"

SIZING_FILE = "schematics/sizing.toml"
CHOICE_FILE = "schematics/sync2.toml"

PIN_SYM   = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}
LABEL_SYM = "devices/lab_pin.sym"
NAME_SYM  = "devices/lab_wire.sym"
PIN_DIR = {
    "A": "in", "B": "in", "CLK": "in", "D": "in", "RESET_B": "in",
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


class SchematicError(Exception):
    pass


# ----------------------------------------------------------------------------
# Sizing of a cell
# ----------------------------------------------------------------------------
# The output stage keeps full-height fingers; the inner stage (buf's first
# inverter, the C-element's majority network, feedback and reset pair) takes
# its own widths. Each group has its own PMOS flavour.
@dataclass(frozen=True)
class Sizing:
    inner_n: float = NFET_W
    inner_p: float = PFET_W
    inner_pmos: str = PFET_MODELS[0]
    output_pmos: str = PFET_MODELS[0]

    def __post_init__(self):
        for flavour in (self.inner_pmos, self.output_pmos):
            if flavour not in PFET_MODELS:
                raise ValueError(f"PMOS flavour {flavour!r} is not one of {', '.join(PFET_MODELS)}")
        for width, top in ((self.inner_n, NFET_W), (self.inner_p, PFET_W)):
            if not MIN_W <= width <= top or round(width * 1000) % 5:
                raise ValueError(f"inner width {width} is not on the 5 nm grid from {MIN_W} to {top}")


FULL = Sizing()


def read_sizing(path: Path) -> dict[str, Sizing]:
    """Sizing of each cell named in the study's file; other cells are FULL."""
    try:
        rows = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: {error}") from error
    sizes = {}
    for cell, row in rows.items():
        if not isinstance(row, dict):
            raise ValueError(f"{path}: {cell} is not a table")
        unknown = set(row) - set(Sizing.__dataclass_fields__)
        if unknown:
            raise ValueError(f"{path}: {cell} has unknown keys {sorted(unknown)}")
        try:
            sizes[cell] = Sizing(**row)
        except (TypeError, ValueError) as error:
            raise ValueError(f"{path}: {cell}: {error}") from error
    return sizes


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
    names: list[tuple[str, Point, bool]] = field(default_factory=list)   # net, point, text flipped
    inputs: dict[str, Point] = field(default_factory=dict)     # net: track y, x where it ends
    outputs: dict[str, Point] = field(default_factory=dict)    # net: track y, x where it starts
    captions: list[tuple[str, Point]] = field(default_factory=list)
    title_gap: int = TITLE_GAP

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

    def name(self, net: str, x: int, y: int, flip: bool = False) -> None:
        self.names.append((net, (x, y), flip))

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
def inverter(sheet: Sheet, fingers: list[tuple[Fet, Fet]], x: int, y_in: int, y_out: int,
             rows: tuple[int, int] = (P_INNER, N_INNER)) -> int:
    """Places (PMOS, NMOS) fingers rightwards from x and returns the last x."""
    for i, (up_fet, down_fet) in enumerate(fingers):
        here = x + i * FINGER
        up = sheet.place(up_fet, here, rows[0])
        down = sheet.place(down_fet, here, rows[1])
        sheet.to_rail(up)
        sheet.to_rail(down)
        sheet.wire(up_fet.g, up.at("g"), down.at("g"))
        sheet.wire(up_fet.d, up.at("d"), down.at("d"))
        if i:
            sheet.wire(up_fet.g, (here - FINGER - 20, y_in), (here - 20, y_in))
            sheet.wire(up_fet.d, (here - FINGER + 20, y_out), (here + 20, y_out))
    return x + (len(fingers) - 1) * FINGER


def inv(n: int, sizing: Sizing = FULL) -> Cell:
    down = [nfet(f"MN{i}", "Y", "A", "VGND") for i in range(n)]
    up = [pfet(f"MP{i}", "Y", "A", "VPWR", model=sizing.output_pmos) for i in range(n)]

    sheet = Sheet(RAIL_NEAR)
    y_out = 0 if n == 1 else 40
    last = inverter(sheet, list(zip(up, down)), 0, 0, y_out)
    sheet.inputs["A"] = (0, -20)
    sheet.outputs["Y"] = (y_out, last + 20)
    return Cell(f"inv_{n}", ("A", "Y", "VGND", "VNB", "VPB", "VPWR"), tuple(down + up), sheet)


def buf(n: int, sizing: Sizing = FULL) -> Cell:
    first = (pfet("MPA", "ab", "A", "VPWR", sizing.inner_p, sizing.inner_pmos),
             nfet("MNA", "ab", "A", "VGND", sizing.inner_n))
    down = [nfet(f"MNI{i}", "X", "ab", "VGND") for i in range(n)]
    up = [pfet(f"MPI{i}", "X", "ab", "VPWR", model=sizing.output_pmos) for i in range(n)]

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


def c_element(n: int, reset: bool, sizing: Sizing = FULL) -> Cell:
    top = "zn" if reset else "zb"
    wn, wp, flavour = sizing.inner_n, sizing.inner_p, sizing.inner_pmos
    down = [
        nfet("MNA", "j", "A", "VGND", wn),
        nfet("MNB", top, "B", "j", wn),
        nfet("MNQ", top, "Q", "k", wn),
        nfet("MNA2", "k", "A", "VGND", wn),
        nfet("MNB2", "k", "B", "VGND", wn),
    ]
    up = [
        pfet("MPA", "jp", "A", "VPWR", wp, flavour),
        pfet("MPB", "zb", "B", "jp", wp, flavour),
        pfet("MPQ", "zb", "Q", "kp", wp, flavour),
        pfet("MPA2", "kp", "A", "VPWR", wp, flavour),
        pfet("MPB2", "kp", "B", "VPWR", wp, flavour),
    ]
    if reset:
        down.append(nfet("MNR", "zb", "RESET_B", "zn", wn))
        up.append(pfet("MPR", "zb", "RESET_B", "VPWR", wp, flavour))
    out_down = [nfet(f"MNI{i}", "Q", "zb", "VGND") for i in range(n)]
    out_up = [pfet(f"MPI{i}", "Q", "zb", "VPWR", model=sizing.output_pmos) for i in range(n)]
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


SIZED = ("inv", "buf", "c2", "c2r")


def sized_cell(function: str, n: int, sizing: Sizing = FULL) -> Cell:
    if function == "inv":
        return inv(n, sizing)
    if function == "buf":
        return buf(n, sizing)
    if function in ("c2", "c2r"):
        return c_element(n, function == "c2r", sizing)
    raise ValueError(f"no sized schematic for function {function!r}")


def cells(sizes: dict[str, Sizing] | None = None) -> list[Cell]:
    sizes = sizes or {}
    out = [sized_cell(function, n, sizes.get(f"{function}_{n}", FULL))
           for function in ("inv", "buf") for n in (1, 2, 4)]
    out += [tie(n) for n in (1, 2, 4)]
    out += [sized_cell(function, n, sizes.get(f"{function}_{n}", FULL))
            for function in ("c2", "c2r") for n in (1, 2, 4)]
    out.append(empty("tap_1", ("VGND", "VPWR")))
    out += [empty(f"fill_{n}", RAILS) for n in (1, 2, 4, 8)]
    return out


# ----------------------------------------------------------------------------
# Text boxes (xschem units, y grows downwards)
# ----------------------------------------------------------------------------
# xschem draws text of size s about 52 s units high. Widths go by character
# class, a little wider than DejaVu Sans, so that an estimate never falls short.
EM           = 52
LINE         = 1.2       # line height, in em
DEVICE_SIZE  = 0.2       # device name, model and parameters
BODY_SIZE    = 0.33      # lab_pin and the port pins
LABEL_SIZE   = 0.27      # lab_wire
CAPTION_SIZE = 0.3
MARGIN       = 3         # least gap between two texts
WIRE_MARGIN  = 1         # least gap between a text and a wire
SIGNS        = {"_": 0.5, "=": 0.84}     # ems of signs
SPACE        = 0.34      # ems of a space, dot, slash or any other sign

Box = tuple[float, float, float, float]   # left, top, right, bottom


def text_width(text: str, size: float) -> float:
    ems = 0.0
    for char in text:
        if char.isupper():
            ems += 0.75
        elif char.islower():
            ems += 0.6
        elif char.isdigit():
            ems += 0.64
        else:
            ems += SIGNS.get(char, SPACE)
    return ems * EM * size


def text_height(size: float) -> float:
    return LINE * EM * size


def device_boxes(device: Placed) -> list[Box]:
    """Name, model, parameters, HVT mark and body label of a placed device."""
    fet, x, y = device.fet, device.x, device.y
    high = text_height(DEVICE_SIZE)
    boxes = [
        (x + 5 - text_width(fet.name, DEVICE_SIZE), y - 30, x + 5, y - 30 + high),
        (x + 30, y - 8.75 - high, x + 30 + text_width(fet.model, DEVICE_SIZE), y - 8.75),
        (x + 31.25, y + 1.25, x + 31.25 + text_width("nf=1", DEVICE_SIZE), y + 1.25 + high),
        (x + 31.25, y + 13.75, x + 31.25 + text_width(f"1 x {fmt(fet.w)} / {fmt(L)}", DEVICE_SIZE),
         y + 13.75 + high),
        (x + 67.5, y - 8.125, x + 67.5 + text_width(fet.b, BODY_SIZE), y - 8.125 + text_height(BODY_SIZE)),
    ]
    if fet.model.endswith("_hvt"):
        boxes.append((x - text_width("HVT", 0.15), y + 7.5, x, y + 7.5 + text_height(0.15)))
    if device.flip:
        boxes = [(2 * x - right, top, 2 * x - left, bottom) for left, top, right, bottom in boxes]
    return boxes


def label_box(net: str, point: Point, flip: bool) -> Box:
    """Text of a lab_wire label: above its point, right of it when flipped."""
    x, y = point
    width = text_width(net, LABEL_SIZE)
    top, bottom = y - 1.25 - text_height(LABEL_SIZE), y - 1.25
    return (x + 2.5, top, x + 2.5 + width, bottom) if flip else (x - 2.5 - width, top, x - 2.5, bottom)


def boxes_meet(a: Box, b: Box, margin: float = 0) -> bool:
    return a[0] < b[2] + margin and b[0] < a[2] + margin and a[1] < b[3] + margin and b[1] < a[3] + margin


def wire_meets(box: Box, start: Point, end: Point, margin: float = 0) -> bool:
    (x1, y1), (x2, y2) = start, end
    wire = (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    return (box[0] - margin <= wire[2] and wire[0] <= box[2] + margin
            and box[1] - margin <= wire[3] and wire[1] <= box[3] + margin)


# ----------------------------------------------------------------------------
# Two-flop synchroniser
# ----------------------------------------------------------------------------
# The sync2 sheets are drawn from the devices that sync2.build makes, so every
# latch style draws without a layout of its own. Each logic gate is a column,
# with its PMOS network hanging from VPWR to the output and its NMOS network
# from the output to VGND, and each transmission gate is a column too. The
# columns of one latch stand together, and the latches follow the signal from
# CLK and D to Q. Nets between columns run on tracks across the band between
# the PMOS and NMOS rows, RESET_B runs outside the rails, and the clocks reach
# the latches by name.
ROW          = 100       # device row pitch
TRACK_PITCH  = 30
TRACK_GAP    = 40        # two nets on one track
BAND_IN      = 70        # inner PMOS row to the first track
BAND_OUT     = 60        # last track to the first NMOS row
RAIL_OUT     = 60        # outer device row to its rail
RESET_OUT    = 80        # rail to the RESET_B track past it
JOIN         = 10        # parallel devices join this far past their pins
LANE         = 10        # pitch of the gate lanes left of a column
LANE_CLEAR   = 4         # first lane to the text of its column
LOOP         = 40        # transmission-gate source loop past the device centre
CLEAR        = 10        # text of one column to the lanes or text of the next
GROUP_GAP    = 80
RISER_GAP    = 160       # last device to the RESET_B riser
CAPTION_GAP  = 40        # latch captions above the upper RESET_B track
SYNC_TITLE   = 200       # title above VPWR
CLOCKS       = ("clkn", "clkp")
CONTROLS     = (*CLOCKS, "RESET_B")
POWER        = ("VPWR", "VGND")


@dataclass(frozen=True)
class Series:
    parts: tuple       # top to bottom


@dataclass(frozen=True)
class Parallel:
    parts: tuple       # left to right


def leaves(tree) -> list[Fet]:
    if isinstance(tree, Fet):
        return [tree]
    return [fet for part in tree.parts for fet in leaves(part)]


def height(tree) -> int:
    if isinstance(tree, Fet):
        return 1
    heights = [height(part) for part in tree.parts]
    return sum(heights) if isinstance(tree, Series) else max(heights)


def width(tree) -> int:
    if tree is None:
        return 0
    if isinstance(tree, Fet):
        return 1
    widths = [width(part) for part in tree.parts]
    return max(widths) if isinstance(tree, Series) else sum(widths)


def network(fets: list[Fet], top: str, bottom: str, order: dict[str, int]):
    """Series-parallel tree of the devices between two nets, top first.

    A PMOS has its source above its drain on the sheet and an NMOS its drain
    above its source, so each device is an edge pointing down the stack.
    """
    def rank(tree):
        devices = leaves(tree)
        return (all(fet.g in CONTROLS for fet in devices), min(order[fet.name] for fet in devices))

    def in_parallel(trees):
        parts = [part for tree in trees for part in (tree.parts if isinstance(tree, Parallel) else [tree])]
        return Parallel(tuple(sorted(parts, key=rank)))

    def in_series(upper, lower):
        return Series(tuple(part for tree in (upper, lower)
                            for part in (tree.parts if isinstance(tree, Series) else [tree])))

    edges = [((fet.s, fet.d) if fet.kind == "p" else (fet.d, fet.s), fet) for fet in fets]
    while True:
        grouped: dict[tuple[str, str], list] = {}
        for ends, tree in edges:
            grouped.setdefault(ends, []).append(tree)
        merged = len(grouped) < len(edges)
        edges = [(ends, trees[0] if len(trees) == 1 else in_parallel(trees)) for ends, trees in grouped.items()]
        for net in sorted({net for ends, _ in edges for net in ends} - {top, bottom}):
            into = [edge for edge in edges if edge[0][1] == net]
            out = [edge for edge in edges if edge[0][0] == net]
            if len(into) == 1 and len(out) == 1:
                edges.remove(into[0])
                edges.remove(out[0])
                edges.append(((into[0][0][0], out[0][0][1]), in_series(into[0][1], out[0][1])))
                merged = True
                break
        if not merged:
            break
    if len(edges) != 1 or edges[0][0] != (top, bottom):
        names = ", ".join(fet.name for fet in fets)
        raise SchematicError(f"{names}: not a series-parallel network from {top} to {bottom}")
    return edges[0][1]


@dataclass(eq=False)
class Column:
    output: str
    up: object           # PMOS network from VPWR, or None
    down: object         # NMOS network to VGND, or None
    first: int           # build order of its first device

    @property
    def width(self) -> int:
        return max(width(self.up), width(self.down))

    @property
    def inputs(self) -> set[str]:
        return {fet.g for tree in (self.up, self.down) if tree for fet in leaves(tree)}


@dataclass(eq=False)
class PassGate:
    """Transmission gate from source to output."""
    n: Fet
    p: Fet
    first: int
    width: int = 1

    @property
    def output(self) -> str:
        return self.n.d

    @property
    def source(self) -> str:
        return self.n.s

    @property
    def inputs(self) -> set[str]:
        return {self.source, self.n.g, self.p.g}


@dataclass
class Group:
    latch: str | None
    units: list


def columns_of(fets: tuple[Fet, ...], latches: tuple[Latch, ...]) -> list:
    """Columns and transmission gates of a circuit, in build order."""
    order = {fet.name: index for index, fet in enumerate(fets)}
    pairs: dict[tuple[str, str], list[Fet]] = {}
    for fet in fets:
        if fet.d not in POWER and fet.s not in POWER:
            pairs.setdefault((fet.d, fet.s), []).append(fet)
    units: list = []
    for devices in pairs.values():
        downs = [fet for fet in devices if fet.kind == "n"]
        ups = [fet for fet in devices if fet.kind == "p"]
        for down, up in zip(downs, ups):
            units.append(PassGate(down, up, min(order[down.name], order[up.name])))
    passed = {fet.name for gate in units for fet in (gate.n, gate.p)}
    rest = [fet for fet in fets if fet.name not in passed]

    # nets a gate drives or reads; the others lie inside a stack
    named = set(PORTS) | {fet.g for fet in fets} | {net for latch in latches for net in (latch.x, latch.xb)}
    named |= {net for gate in units for net in (gate.output, gate.source)}
    inner = {net for fet in rest for net in (fet.d, fet.s)} - named

    # devices joined through inner nets drive one output from one rail
    parent = {fet.name: fet.name for fet in rest}

    def root(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    through: dict[str, str] = {}
    for fet in rest:
        for net in (fet.d, fet.s):
            if net in inner:
                parent[root(fet.name)] = root(through.setdefault(net, fet.name))
    branches: dict[str, list[Fet]] = {}
    for fet in rest:
        branches.setdefault(root(fet.name), []).append(fet)
    by_output: dict[str, dict[frozenset, list[Fet]]] = {}
    for devices in branches.values():
        kinds = {fet.kind for fet in devices}
        rail = {"p": "VPWR", "n": "VGND"}.get(kinds.pop()) if len(kinds) == 1 else None
        outside = {net for fet in devices for net in (fet.d, fet.s)} - inner
        outputs = outside - set(POWER)
        if rail is None or len(outputs) != 1 or outside != outputs | {rail}:
            raise SchematicError(f"{', '.join(fet.name for fet in devices)}: not a pull-up or pull-down of one net")
        data = frozenset(fet.g for fet in devices if fet.g not in CONTROLS)
        by_output.setdefault(outputs.pop(), {}).setdefault(data, []).extend(devices)

    # A device on controls alone (a reset pull-up, a NAND's reset PMOS) joins
    # the one gate that drives its output, or stands alone beside several.
    for output, by_data in by_output.items():
        driven = [data for data in by_data if data]
        if len(driven) == 1 and frozenset() in by_data:
            by_data[driven[0]] += by_data.pop(frozenset())
        for devices in by_data.values():
            ups = [fet for fet in devices if fet.kind == "p"]
            downs = [fet for fet in devices if fet.kind == "n"]
            up = network(ups, "VPWR", output, order) if ups else None
            down = network(downs, output, "VGND", order) if downs else None

            # fingers of a plain gate stand as columns of their own
            up_parts = list(up.parts) if isinstance(up, Parallel) else [up] * bool(up)
            down_parts = list(down.parts) if isinstance(down, Parallel) else [down] * bool(down)
            if len(up_parts) > 1 and len(down_parts) in (0, len(up_parts)) or len(down_parts) > 1 and not up_parts:
                fingers = list(zip_longest(up_parts, down_parts))
            else:
                fingers = [(up, down)]
            for finger in fingers:
                first = min(order[fet.name] for tree in finger if tree for fet in leaves(tree))
                units.append(Column(output, *finger, first))
    return sorted(units, key=lambda unit: unit.first)


def groups_of(units: list, latches: tuple[Latch, ...]) -> list[Group]:
    """Latches, and the chains of gates between them, in build order."""
    home = {net: latch.name for latch in latches for net in (latch.x, latch.xb)}
    for unit in units:
        if isinstance(unit, PassGate) and unit.output in home:
            home.setdefault(unit.source, home[unit.output])
    groups: list[Group] = []
    for unit in units:
        latch = home.get(unit.output)
        if groups and groups[-1].latch == latch:
            before = groups[-1].units[-1]
            if latch or unit.output == before.output or before.output in unit.inputs:
                groups[-1].units.append(unit)
                continue
        groups.append(Group(latch, [unit]))

    # a latch's inputs from outside it come first
    for group in groups:
        if group.latch:
            own = {unit.output for unit in group.units} | set(CONTROLS)
            group.units.sort(key=lambda unit: not unit.inputs - own)
    return groups


@dataclass
class Lane:
    net: str
    way: str             # "band", "up" to the upper RESET_B track or "down" to the lower
    devices: list        # (fet, side, row) served, as in Slot
    x: int = 0


@dataclass
class Slot:
    """One device column of a gate: its devices, gate lanes and extent."""
    unit: object
    index: int
    devices: list = field(default_factory=list)    # (fet, side, row): side "p" or "n", row from the band out
    labels: list = field(default_factory=list)     # clocks named at a gate pin
    lanes: list = field(default_factory=list)
    x: int = 0

    def left(self) -> float:
        """Leftmost text of the slot, relative to its x."""
        edges = [5 - text_width(fet.name, DEVICE_SIZE) for fet, _, _ in self.devices]
        edges += [-22.5 - text_width(net, LABEL_SIZE) for net in self.labels]
        edges += [17.5 - text_width(net, LABEL_SIZE) for net in self.inner_nets()]
        return min(edges)

    def right(self) -> float:
        edges = [box[2] for fet, _, _ in self.devices for box in device_boxes(Placed(fet, 0, 0))]
        return max(edges)

    def inner_nets(self) -> list[str]:
        if self.index or not isinstance(self.unit, Column):
            return []
        return [net for tree in (self.unit.up, self.unit.down) if tree for net in series_nets(tree)]


def series_nets(tree) -> list[str]:
    """Nets between the parts of every stack in a tree."""
    if isinstance(tree, Fet):
        return []
    nets = [net for part in tree.parts for net in series_nets(part)]
    if isinstance(tree, Series):
        nets += [bottom_net(part) for part in tree.parts[:-1]]
    return nets


def bottom_net(tree) -> str:
    """Net below a tree: a PMOS drain or an NMOS source at its foot."""
    if isinstance(tree, Fet):
        return tree.d if tree.kind == "p" else tree.s
    return bottom_net(tree.parts[-1] if isinstance(tree, Series) else tree.parts[0])


def arrange(tree, column: int, row: int, out: list) -> None:
    """(device, column, row) of a tree, rows counted from its top."""
    if isinstance(tree, Fet):
        out.append((tree, column, row))
    elif isinstance(tree, Series):
        for part in tree.parts:
            arrange(part, column, row, out)
            row += height(part)
    else:
        for part in tree.parts:
            arrange(part, column, row, out)
            column += width(part)


def lane_order(lane: Lane) -> tuple:
    # A lane from a row farther out lies farther left, so that its jog
    # crosses no nearer lane, and RESET_B lies outside the band nets.
    return lane.way != "band", max(row for _, _, row in lane.devices), lane.net


def floor_grid(value: float) -> int:
    return GRID * math.floor(value / GRID)


def ceil_grid(value: float) -> int:
    return GRID * math.ceil(value / GRID)


class SyncDrawing:
    """Places the gates of one sync2 build left to right and wires them."""

    def __init__(self, fets: tuple[Fet, ...], latches: tuple[Latch, ...]):
        self.units = columns_of(fets, latches)
        self.groups = groups_of(self.units, latches)
        self.group_of = {unit: group for group in self.groups for unit in group.units}
        self.drivers = {unit.output: self.group_of[unit] for unit in self.units}
        self.up_rows = max([height(unit.up) for unit in self.units if isinstance(unit, Column) and unit.up] + [1])
        self.down_rows = max([height(unit.down) for unit in self.units
                              if isinstance(unit, Column) and unit.down] + [1])
        self.sheet = Sheet(0)
        self.slots: list[Slot] = []
        self.spines: dict[object, int] = {}       # unit: x of its output wire
        self.taps: dict[str, dict[int, bool]] = {}   # net: x of a wire across the band, and whether it ends there

    # columns and lanes
    def wired(self, net: str, unit) -> bool:
        """A clock is wired inside the group that drives it and named elsewhere."""
        return net not in CLOCKS or self.drivers.get(net) is self.group_of[unit]

    def slots_of(self, unit) -> list[Slot]:
        slots = [Slot(unit, index) for index in range(unit.width)]
        if isinstance(unit, PassGate):
            slots[0].devices = [(unit.p, "p", 0), (unit.n, "n", 0)]
        else:
            for tree, side in ((unit.up, "p"), (unit.down, "n")):
                if tree is None:
                    continue
                placed: list = []
                arrange(tree, 0, 0, placed)
                tall = height(tree)
                for fet, column, row in placed:
                    slots[column].devices.append((fet, side, tall - 1 - row if side == "p" else row))
        for slot in slots:
            lanes: dict[tuple[str, str], Lane] = {}
            for fet, side, row in slot.devices:
                if fet.g == "RESET_B":
                    way = "up" if side == "p" else "down"
                elif self.wired(fet.g, unit):
                    way = "band"
                else:
                    slot.labels.append(fet.g)
                    continue
                lanes.setdefault((fet.g, way), Lane(fet.g, way, [])).devices.append((fet, side, row))
            slot.lanes = sorted(lanes.values(), key=lane_order)
            if isinstance(unit, PassGate):
                slot.lanes.append(Lane(unit.source, "loop", []))
        return slots

    def place_columns(self) -> None:
        cursor = None
        for number, group in enumerate(self.groups):
            for count, unit in enumerate(group.units):
                for slot in self.slots_of(unit):
                    first_lane = floor_grid(slot.left() - LANE_CLEAR)
                    far = first_lane - LANE * (len(slot.lanes) - 1) if slot.lanes else slot.left()
                    gap = GROUP_GAP if number and not count and not slot.index else 0
                    slot.x = 0 if cursor is None else ceil_grid(cursor + CLEAR + gap - far)
                    for index, lane in enumerate(slot.lanes):
                        lane.x = slot.x + first_lane - LANE * index
                    cursor = slot.x + slot.right()
                    self.slots.append(slot)
                self.spines[unit] = self.slots[-unit.width].x + 20

    # tracks
    def tap(self, net: str, x: int, ends: bool) -> None:
        self.taps.setdefault(net, {})[x] = ends

    def plan_tracks(self) -> None:
        for unit in self.units:
            both = isinstance(unit, PassGate) or (unit.up is not None and unit.down is not None)
            self.tap(unit.output, self.spines[unit], not both)
        for slot in self.slots:
            for lane in slot.lanes:
                if lane.way == "loop":
                    self.tap(lane.net, lane.x, False)
                elif lane.way == "band":
                    sides = {side for _, side, _ in lane.devices}
                    self.tap(lane.net, lane.x, len(sides) == 1)
        xs = [slot.x for slot in self.slots]
        self.left, self.right = min(xs) - PIN_GAP, max(xs) + OUT_GAP
        for net in PORTS:
            if net in self.taps and net != "RESET_B":
                self.tap(net, self.left if PIN_DIR[net] == "in" else self.right, False)

        # left-edge packing, one net per track where they overlap
        self.track: dict[str, int] = {}
        ends: list[int] = []
        spans = sorted((min(taps), max(taps), net) for net, taps in self.taps.items() if len(taps) > 1)
        for start, end, net in spans:
            free = [index for index, last in enumerate(ends) if last + TRACK_GAP <= start]
            if free:
                ends[free[0]] = end
                self.track[net] = free[0]
            else:
                self.track[net] = len(ends)
                ends.append(end)
        self.tracks = max(len(ends), 1)

    # rows
    def plan_rows(self) -> None:
        self.up_y = [-ROW * row for row in range(self.up_rows)]
        self.track_y = [BAND_IN + TRACK_PITCH * index for index in range(self.tracks)]
        first_down = self.track_y[-1] + BAND_OUT
        self.down_y = [first_down + ROW * row for row in range(self.down_rows)]
        top, bottom = self.up_y[-1] - RAIL_OUT, self.down_y[-1] + RAIL_OUT
        if (bottom - top) % (2 * GRID):
            bottom += GRID
        middle = (top + bottom) // 2
        self.up_y = [y - middle for y in self.up_y]
        self.track_y = [y - middle for y in self.track_y]
        self.down_y = [y - middle for y in self.down_y]
        self.rail = bottom - middle
        self.sheet.rail = self.rail
        self.sheet.title_gap = SYNC_TITLE
        self.reset_high = -self.rail - RESET_OUT
        self.reset_low = self.rail + RESET_OUT

    def row_y(self, side: str, row: int) -> int:
        return self.up_y[row] if side == "p" else self.down_y[row]

    def band_y(self, net: str) -> int | None:
        return self.track_y[self.track[net]] if net in self.track else None

    # drawing
    def draw(self) -> None:
        for slot in self.slots:
            for fet, side, row in slot.devices:
                self.sheet.place(fet, slot.x, self.row_y(side, row))
        for unit in self.units:
            if isinstance(unit, PassGate):
                self.draw_gate(unit)
            else:
                self.draw_column(unit)
        for slot in self.slots:
            for lane in slot.lanes:
                self.draw_lane(lane)
            for fet, side, row in slot.devices:
                if fet.g in slot.labels:
                    self.sheet.name(fet.g, *self.sheet.placed[fet.name].at("g"))
        self.draw_tracks()
        self.draw_reset()
        for group in self.groups:
            if group.latch:
                slot = next(slot for slot in self.slots if slot.unit is group.units[0])
                x = min([slot.x + slot.left()] + [lane.x for lane in slot.lanes])
                self.sheet.captions.append((f"latch {group.latch}", (floor_grid(x), self.reset_high - CAPTION_GAP)))

    def tree_ends(self, tree) -> tuple[list[Point], list[Point]]:
        """Draws a tree's inner wires and returns its top and bottom pins."""
        if isinstance(tree, Fet):
            device = self.sheet.placed[tree.name]
            upper, lower = ("s", "d") if tree.kind == "p" else ("d", "s")
            return [device.at(upper)], [device.at(lower)]
        ends = [self.tree_ends(part) for part in tree.parts]
        if isinstance(tree, Series):
            for (_, bottoms), (tops, _), part in zip(ends, ends[1:], tree.parts):
                net = bottom_net(part)
                start = self.gather(net, bottoms, JOIN)
                end = self.gather(net, tops, -JOIN)
                self.sheet.wire(net, start, end)
            return ends[0][0], ends[-1][1]
        bottom = max(point[1] for _, bottoms in ends for point in bottoms)
        lowest = []
        for _, bottoms in ends:
            for x, y in bottoms:
                if y < bottom:
                    self.sheet.wire(bottom_net(tree), (x, y), (x, bottom))
                lowest.append((x, bottom))
        return [point for tops, _ in ends for point in tops], lowest

    def gather(self, net: str, points: list[Point], offset: int) -> Point:
        """Joins pins of one net on a line just past them; returns the spine end."""
        if len(points) == 1:
            return points[0]
        y = points[0][1] + offset
        for point in points:
            self.sheet.wire(net, point, (point[0], y))
        self.sheet.wire(net, (points[0][0], y), (points[-1][0], y))
        return (points[0][0], y)

    def draw_column(self, unit: Column) -> None:
        band = self.band_y(unit.output)
        upper = lower = None
        if unit.up is not None:
            tops, bottoms = self.tree_ends(unit.up)
            for x, y in tops:
                self.sheet.wire("VPWR", (x, y), (x, -self.rail))
            upper = self.gather(unit.output, bottoms, JOIN)
        if unit.down is not None:
            tops, bottoms = self.tree_ends(unit.down)
            for x, y in bottoms:
                self.sheet.wire("VGND", (x, y), (x, self.rail))
            lower = self.gather(unit.output, tops, -JOIN)
        if upper and lower:
            self.sheet.wire(unit.output, upper, lower)
        elif band is not None:
            start = upper or lower
            self.sheet.wire(unit.output, start, (start[0], band))

    def draw_gate(self, unit: Gate) -> None:
        up, down = self.sheet.placed[unit.p.name], self.sheet.placed[unit.n.name]
        self.sheet.wire(unit.output, up.at("d"), down.at("d"))
        lane = next(slot for slot in self.slots if slot.unit is unit).lanes[-1]
        x = up.at("s")[0]
        high, low = up.y - LOOP, down.y + LOOP
        self.sheet.wire(unit.source, up.at("s"), (x, high), (lane.x, high), (lane.x, low), (x, low), down.at("s"))

    def draw_lane(self, lane: Lane) -> None:
        if lane.way == "loop":
            return
        ys = []
        for fet, side, row in lane.devices:
            pin = self.sheet.placed[fet.name].at("g")
            self.sheet.wire(lane.net, pin, (lane.x, pin[1]))
            ys.append(pin[1])
        if lane.way == "up":
            ys.append(self.reset_high)
        elif lane.way == "down":
            ys.append(self.reset_low)
        elif self.band_y(lane.net) is not None:
            ys.append(self.band_y(lane.net))
        ys = sorted(set(ys))
        for start, end in zip(ys, ys[1:]):
            self.sheet.wire(lane.net, (lane.x, start), (lane.x, end))

    def draw_tracks(self) -> None:
        for net, index in self.track.items():
            y = self.track_y[index]
            xs = sorted(self.taps[net])
            if net in PORTS and PIN_DIR[net] == "in":
                self.sheet.inputs[net] = (y, xs[1])
                xs = xs[1:]
            elif net in PORTS and PIN_DIR[net] == "out":
                self.sheet.outputs[net] = (y, xs[-2])
                xs = xs[:-1]
            for start, end in zip(xs, xs[1:]):
                self.sheet.wire(net, (start, y), (end, y))

    def draw_reset(self) -> None:
        riser = max(slot.x for slot in self.slots) + RISER_GAP
        self.sheet.inputs["RESET_B"] = (self.reset_low, riser)
        ups = [lane.x for slot in self.slots for lane in slot.lanes if lane.way == "up"]
        if ups:
            self.sheet.wire("RESET_B", (riser, self.reset_low), (riser, self.reset_high), (min(ups), self.reset_high))

    # net labels
    def name_nets(self, cell: Cell) -> None:
        """One label a net, where its text meets no other text and no wire."""
        wires, _ = drawn_wires(cell)
        texts = [box for device in self.sheet.placed.values() for box in device_boxes(device)]
        texts += [label_box(net, point, flip) for net, point, flip in self.sheet.names]
        texts += [(x, y, x + text_width(text, CAPTION_SIZE), y + text_height(CAPTION_SIZE))
                  for text, (x, y) in self.sheet.captions]
        band = (self.track_y[0], self.track_y[-1])
        nets = [net for net in dict.fromkeys(net for net, _, _ in wires) if net not in PORTS]
        for net in nets:
            candidates = []
            for _, start, end in (wire for wire in wires if wire[0] == net):
                (x1, y1), (x2, y2) = start, end
                if y1 == y2:
                    inside = band[0] <= y1 <= band[1]
                    for x in range(min(x1, x2), max(x1, x2) + 1, GRID):
                        candidates += [((0 if inside else 2, x), (x, y1), flip) for flip in (True, False)]
                else:
                    # the text sits above its point, so the point goes below the middle
                    middle = (y1 + y2) // 2 + GRID
                    for y in range(min(y1, y2), max(y1, y2) + 1, GRID):
                        candidates += [((1, abs(y - middle)), (x1, y), flip) for flip in (False, True)]
            others = [(start, end) for other, start, end in wires if other != net]
            for _, point, flip in sorted(candidates, key=lambda candidate: candidate[0]):
                if any(on_segment(point, start, end) for start, end in others):
                    continue
                box = label_box(net, point, flip)
                if any(boxes_meet(box, other, MARGIN) for other in texts):
                    continue
                if any(wire_meets(box, start, end, WIRE_MARGIN) for _, start, end in wires):
                    continue
                self.sheet.name(net, *point, flip)
                texts.append(box)
                break
            else:
                raise SchematicError(f"{cell.full}: no room for the label of {net}")


def sync2(choice: Choice, drive: int) -> Cell:
    """sync2_1, _2 or _4 drawn from the devices that sync2.build makes."""
    built = build(choice, drive)
    drawing = SyncDrawing(built.fets, tuple(built.latches))
    drawing.place_columns()
    drawing.plan_tracks()
    drawing.plan_rows()
    drawing.draw()
    cell = Cell(f"sync2_{drive}", PORTS, built.fets, drawing.sheet)
    drawing.name_nets(cell)
    return cell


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
    # Same attribute set the symbol template gives a freshly placed device.
    return (
        f"name={f.name}\n"
        f"L={fmt(L)}\n"
        f"W={fmt(f.w)}\n"
        "nf=1\n"
        "mult=1\n"
        "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
        "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
        "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
        "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
        "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
        "sa=0 sb=0 sd=0\n"
        f"model={f.model}\n"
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


def drawn_wires(cell: Cell) -> tuple[list[tuple[str, Point, Point]], list[tuple[str, Point, int]]]:
    """Every wire of the sheet, pins and body stubs included, and the stub ends."""
    sheet = cell.sheet
    left, right = sheet.left, sheet.right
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
    return wires + sheet.wires, stubs


def render(cell: Cell, writer: str = WRITER) -> str:
    sheet = cell.sheet
    left = sheet.left
    lines = [XSCHEM_VERSION, "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{{cell.full}\nWritten by {writer}}} "
                 f"{left} {-sheet.rail - sheet.title_gap} 0 0 0.4 0.4 {{}}")
    for text, (x, y) in sheet.captions:
        lines.append(f"T {{{text}}} {x} {y} 0 0 {CAPTION_SIZE} {CAPTION_SIZE} {{}}")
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
        sym = f"sky130_fd_pr/{fet.model}.sym"
        lines.append(f"C {{{sym}}} {device.x} {device.y} 0 {int(device.flip)} {{{fet_attrs(fet)}}}")
        terminals += [(getattr(fet, terminal), device.at(terminal)) for terminal in "dgsb"]

    # wires
    wires, stubs = drawn_wires(cell)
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
    for net, (x, y), flip in sheet.names:
        lines.append(f"C {{{NAME_SYM}}} {x} {y} 0 {int(flip)} {{name=l{index} sig_type=std_logic lab={net}}}")
        names.append((net, (x, y)))
        index += 1

    check(cell, names, terminals, wires)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Writing and netlisting
# ----------------------------------------------------------------------------
def write_all(outdir: Path, sizing: Path, choice: Path | None = None) -> list[Path]:
    """Every cell's schematic; sync2's come from the circuit study's choice file."""
    outdir.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in cells(read_sizing(sizing)):
        path = outdir / f"{cell.full}.sch"
        path.write_text(render(cell), encoding="utf-8")
        written.append(path)
    if choice is not None:
        written += write_sync2(outdir, read_choice(choice))
    return written


def read_choice(path: Path) -> Choice:
    """The sync2 circuit that the study chose."""
    try:
        rows = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: {error}") from error
    row = rows.get("sync2")
    if not isinstance(row, dict):
        raise ValueError(f"{path}: no [sync2] table")
    unknown = set(row) - set(Choice.__dataclass_fields__)
    if unknown:
        raise ValueError(f"{path}: unknown keys {sorted(unknown)}")
    try:
        return Choice(**row)
    except (TypeError, CircuitError) as error:
        raise ValueError(f"{path}: {error}") from error


def write_sync2(outdir: str | Path, choice: Choice) -> list[Path]:
    """Writes sync2_1, _2 and _4 of one choice into outdir."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    written = []
    for drive in (1, 2, 4):
        cell = sync2(choice, drive)
        path = outdir / f"{cell.full}.sch"
        path.write_text(render(cell), encoding="utf-8")
        written.append(path)
    return written


def xschem_netlist(cell: str, schematic_dir: str | Path, out_dir: str | Path) -> str:
    """The netlist xschem writes for LVS, with a live .subckt line."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SchematicError("PDK_ROOT is not set")
    rc = os.path.join(root, "sky130A", "libs.tech", "xschem", "xschemrc")
    os.makedirs(os.path.expanduser("~/.xschem"), exist_ok=True)
    os.makedirs(out_dir, exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--tcl", "set lvs_netlist 1; set undo_type memory",
               "--rcfile", rc, "-o", os.path.abspath(out_dir), "-N", f"{cell}.spice",
               os.path.join(schematic_dir, f"{cell}.sch")]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SchematicError(f"{cell}: xschem did not run: {error}") from error
    path = os.path.join(out_dir, f"{cell}.spice")
    if result.returncode != 0 or not os.path.isfile(path):
        raise SchematicError(f"{cell}: xschem wrote no netlist\n{result.stdout}{result.stderr}")
    return path
