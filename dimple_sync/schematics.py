# ============================================================================
# schematics.py: xschem schematics of the cells, with their sizing
# ============================================================================
from __future__ import annotations

import os
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from typing import TYPE_CHECKING

if TYPE_CHECKING:
    from .sync2 import Choice, Latch

LIB            = "sky130_ds_sc_7t"
XSCHEM_VERSION = "v {xschem version=3.4.7 file_version=1.2}"
WRITER         = "tools/draw_schematics.py"

NFET_MODEL  = "nfet_01v8"          # the symbol prefixes sky130_fd_pr__
PFET_MODELS = ("pfet_01v8_hvt", "pfet_01v8")
NFET_W      = 0.52
PFET_W      = 0.79
MIN_W       = 0.42
L           = 0.15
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


@dataclass(frozen=True)
class Fet:
    name: str
    kind: str      # "n" or "p"
    d: str
    g: str
    s: str
    w: float = 0.0
    model: str = ""

    @property
    def b(self) -> str:
        return "VNB" if self.kind == "n" else "VPB"


def nfet(name: str, d: str, g: str, s: str, w: float = NFET_W) -> Fet:
    return Fet(name, "n", d, g, s, w, NFET_MODEL)


def pfet(name: str, d: str, g: str, s: str, w: float = PFET_W, model: str = PFET_MODELS[0]) -> Fet:
    return Fet(name, "p", d, g, s, w, model)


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
# Two-flop synchroniser
# ----------------------------------------------------------------------------
# The clocked stacks hold three NMOS (clock, data, reset cut) under two PMOS,
# so sync2 has rows and rails of its own. D and RESET_B run outside the rails
# to leave the band between the rows to the latch nodes: D under VGND to the
# first master, RESET_B under VGND to the NMOS cuts and over VPWR to the
# PMOS pull-ups.
SYNC_RAIL   = 380
PMOS_ROWS   = (-320, -220)       # rail side first
NMOS_ROWS   = (120, 220, 320)    # band side first
P_MIDDLE    = -270               # between the PMOS rows
N_MIDDLE    = (170, 270)         # between the NMOS rows
LOOP_Y      = -150               # the node a latch keeps to itself
CHAIN_Y     = -40                # CLK, stage to stage, qb
D_Y         = SYNC_RAIL + 80
RESET_LOW   = SYNC_RAIL + 120
RESET_HIGH  = -SYNC_RAIL - 60
NEAR_JOG    = 60                 # gate to a data jog, clear of the clock labels
FAR_JOG     = 100                # gate to a data jog round a source loop
DROP_JOG    = 40                 # RESET_B drop beside a gate wall
TEXT_RIGHT  = 140                # device text right of the centre
BARE_LEFT   = 40                 # device name left of the centre
COLUMN_GAP  = 30
STUB        = 80                 # clkp out of the clock buffer
RISER_GAP   = 160                # last finger to the RESET_B riser
CHAR        = 8                  # label character width
CLOCKS      = ("clkn", "clkp")


@dataclass(frozen=True)
class Chain:
    net: str
    x: int
    shared: bool     # ends on a feedback jog that the next input takes over


class SyncDrawing:
    """Places the devices of one sync2 build column by column, left to right."""

    def __init__(self, fets: tuple[Fet, ...]):
        self.fets = {fet.name: fet for fet in fets}
        self.sheet = Sheet(SYNC_RAIL)
        self.cursor = 0
        self.chain: Chain | None = None
        self.pull_ups: list[int] = []

    def has(self, name: str) -> bool:
        return name in self.fets

    def source(self, tag: str) -> str:
        for name in (f"MP{tag}I", f"MP{tag}D"):
            if self.has(name):
                return self.fets[name].g
        return self.fets[f"MP{tag}T"].s

    # columns
    def column(self, left: int, right: int, flip: bool = False, at: int | None = None) -> int:
        if flip:
            left, right = right, left
        x = self.cursor + left if at is None else at
        self.cursor = x + right + COLUMN_GAP
        return x

    def stack(self, x: int, flip: bool, ups: list[str], downs: list[str]) -> tuple[list[Placed], list[Placed]]:
        """PMOS from the rail down, NMOS from the band down."""
        up = [self.sheet.place(self.fets[name], x, y, flip) for y, name in zip(PMOS_ROWS[-len(ups):], ups)]
        down = [self.sheet.place(self.fets[name], x, y, flip) for y, name in zip(NMOS_ROWS, downs)]
        for row in (up, down):
            for upper, lower in zip(row, row[1:]):
                self.sheet.stack(upper, lower)
        for device in (up[0], down[-1]):
            if device.fet.s in RAILS:
                self.sheet.to_rail(device)
        return up, down

    @staticmethod
    def line(device: Placed) -> int:
        return device.at("d")[0]

    @staticmethod
    def outward(device: Placed, reach: int) -> int:
        x = device.at("g")[0]
        return x + reach if device.flip else x - reach

    # gates
    def gates(self, devices: list[Placed]) -> None:
        for device in devices:
            if device.fet.g in CLOCKS:
                self.sheet.name(device.fet.g, *device.at("g"), flip=device.flip)
            elif device.fet.g == "RESET_B":
                self.reset(device)

    def reset(self, device: Placed, aside: int = 0) -> None:
        x, y = device.at("g")
        if device.fet.kind == "p":
            self.sheet.wire("RESET_B", (x, y), (x, RESET_HIGH))
            self.pull_ups.append(x)
        elif aside:
            self.sheet.wire("RESET_B", (x, y), (x - aside, y), (x - aside, RESET_LOW))
        else:
            self.sheet.wire("RESET_B", (x, y), (x, RESET_LOW))

    def jog(self, upper: Placed, lower: Placed, reach: int, shared: bool = False) -> int:
        """Joins a PMOS and an NMOS gate outside the column; shared reuses the jog already there."""
        (x1, y1), (x2, y2) = upper.at("g"), lower.at("g")
        x = self.outward(upper, reach)
        if shared:
            self.sheet.wire(upper.fet.g, (x1, y1), (x, y1))
            self.sheet.wire(lower.fet.g, (x, y2), (x2, y2))
        else:
            self.sheet.wire(upper.fet.g, (x1, y1), (x, y1), (x, y2), (x2, y2))
        return x

    # nets
    def label_after(self, net: str, x: int, y: int) -> None:
        """Label on a track that leaves x, far enough along to clear the wire at x."""
        width = CHAR * len(net) + 10
        self.sheet.name(net, x + GRID * -(-width // GRID), y)

    def middles(self, up: list[Placed], down: list[Placed], skip: str = "") -> None:
        pairs = [(up[0], P_MIDDLE)] if len(up) == 2 else []
        pairs += list(zip(down, N_MIDDLE[:len(down) - 1]))
        for upper, y in pairs:
            net = upper.fet.d if upper.fet.kind == "p" else upper.fet.s
            if net != skip:
                self.sheet.name(net, self.line(upper), y, upper.flip)

    def output(self, up: Placed, down: Placed) -> None:
        self.sheet.wire(up.fet.d, up.at("d"), down.at("d"))

    def source_loop(self, up: list[Placed], down: list[Placed], shared: bool = False) -> int:
        """Joins the sources of a transmission gate round its gate side."""
        x = self.line(up[-1])
        loop = self.outward(up[-1], NEAR_JOG)
        net = up[-1].fet.s
        top = [(x, P_MIDDLE)] if len(up) == 2 else [up[-1].at("s"), (x, P_MIDDLE)]
        bottom = [(x, N_MIDDLE[0])] if len(down) > 1 else [(x, N_MIDDLE[0]), down[0].at("s")]
        if shared:
            self.sheet.wire(net, *top, (loop, P_MIDDLE))
            self.sheet.wire(net, (loop, N_MIDDLE[0]), *bottom)
        else:
            self.sheet.wire(net, *top, (loop, P_MIDDLE), (loop, N_MIDDLE[0]), *bottom)
        if len(up) == 2:
            self.sheet.name(net, x + 10 if up[-1].flip else x - 10, P_MIDDLE, up[-1].flip)
        return loop

    def pull_up(self, name: str, track: int) -> None:
        """A lone PMOS on the inner row, from RESET_B, with its drain down to a track."""
        x = self.column(BARE_LEFT, TEXT_RIGHT)
        device = self.sheet.place(self.fets[name], x, PMOS_ROWS[1])
        self.sheet.to_rail(device)
        self.reset(device)
        self.sheet.wire(device.fet.d, device.at("d"), (self.line(device), track))

    def inverter_column(self, up: str, down: str) -> Placed:
        x = self.column(BARE_LEFT, TEXT_RIGHT)
        inverter(self.sheet, [(self.fets[up], self.fets[down])], x, CHAIN_Y, CHAIN_Y, (PMOS_ROWS[1], NMOS_ROWS[0]))
        return self.sheet.placed[up]

    # stages
    def clock_buffer(self) -> None:
        first = self.inverter_column("MPCN", "MNCN")
        second = self.inverter_column("MPCP", "MNCP")
        self.sheet.inputs["CLK"] = (CHAIN_Y, first.at("g")[0])
        self.sheet.wire("clkn", (self.line(first), CHAIN_Y), (second.at("g")[0], CHAIN_Y))
        self.label_after("clkn", self.line(first), CHAIN_Y)
        end = self.line(second) + STUB
        self.sheet.wire("clkp", (self.line(second), CHAIN_Y), (end, CHAIN_Y))
        self.sheet.name("clkp", end, CHAIN_Y)
        self.cursor = max(self.cursor, end + COLUMN_GAP)

    def latch(self, latch: Latch, following: str) -> None:
        """Input, forward gate and feedback of one latch, with its reset devices.

        A latch that hands xb to the next stage has its feedback mirrored, so
        the feedback jog sits on the right where xb leaves, and the next input
        takes the same jog.
        """
        tag = latch.name
        passes_xb = following == latch.xb
        x_track, xb_track = (LOOP_Y, CHAIN_Y) if passes_xb else (CHAIN_Y, LOOP_Y)

        # input: clocked inverter, inverter and gate, or gate alone
        if self.has(f"MP{tag}I"):
            ups, downs, reach = [f"MP{tag}I", f"MP{tag}IC"], [f"MN{tag}IC", f"MN{tag}I"], NEAR_JOG
        elif self.has(f"MP{tag}D"):
            ups, downs, reach = [f"MP{tag}D", f"MP{tag}T"], [f"MN{tag}T", f"MN{tag}D"], FAR_JOG
        else:
            ups, downs, reach = [f"MP{tag}T"], [f"MN{tag}T"], NEAR_JOG
        downs += [name for name in (f"MN{tag}IR", f"MN{tag}DR") if self.has(name)]
        shared = self.chain is not None and self.chain.shared

        # the first input as a NAND with RESET_B: its parallel PMOS goes ahead of it
        parallel = None
        for name in (f"MP{tag}IR", f"MP{tag}DR"):
            if self.has(name):
                parallel = self.sheet.place(self.fets[name], self.column(BARE_LEFT, TEXT_RIGHT), PMOS_ROWS[0])
                self.sheet.to_rail(parallel)
                self.reset(parallel)
        x = self.column(reach + 30, TEXT_RIGHT, at=self.chain.x + reach + 20 if shared else None)
        up, down = self.stack(x, False, ups, downs)
        self.gates(up + down)
        if parallel:
            self.sheet.wire(parallel.fet.d, parallel.at("d"), (self.line(parallel), P_MIDDLE),
                            (self.line(up[0]), P_MIDDLE))
        if len(up) == 2:
            entry = self.jog(up[0], down[1], reach, shared)
        if not self.has(f"MP{tag}I"):
            loop = self.source_loop(up, down, shared and len(up) == 1)
            if len(up) == 1:
                entry = loop
        self.middles(up, down, skip=up[-1].fet.s if self.has(f"MP{tag}D") else "")
        self.output(up[-1], down[0])
        if self.chain is None:
            self.sheet.inputs["D"] = (D_Y, entry)
            self.sheet.wire("D", (entry, D_Y), (entry, NMOS_ROWS[1]))
        elif not shared:
            self.sheet.wire(self.chain.net, (self.chain.x, CHAIN_Y), (entry, CHAIN_Y))
        start = self.line(up[-1])
        self.label_after(latch.x, start, x_track)
        if self.has(f"MP{tag}S") and self.fets[f"MP{tag}S"].d == latch.x:
            self.pull_up(f"MP{tag}S", x_track)

        # forward gate: inverter, with a cut or as a NAND with RESET_B
        cut = self.has(f"MN{tag}FR")
        x = self.column(BARE_LEFT + DROP_JOG * cut, TEXT_RIGHT)
        up, down = self.stack(x, False, [f"MP{tag}F"], [f"MN{tag}F"] + [f"MN{tag}FR"] * cut)
        if cut:
            self.reset(down[1], aside=DROP_JOG)
        self.middles(up, down)
        forward_gate = up[0].at("g")[0]
        self.sheet.wire(latch.x, up[0].at("g"), down[0].at("g"))
        self.sheet.wire(latch.x, (start, x_track), (forward_gate, x_track))
        self.output(up[0], down[0])
        forward_line = self.line(up[0])
        if self.has(f"MP{tag}FR"):
            self.pull_up(f"MP{tag}FR", xb_track)
        if self.has(f"MP{tag}S") and self.fets[f"MP{tag}S"].d == latch.xb:
            self.pull_up(f"MP{tag}S", xb_track)

        # feedback: clocked inverter, or inverter and gate, NAND PMOS ahead of it
        clocked = self.has(f"MP{tag}BC")
        gate_up, gate_down = (f"MP{tag}BC", f"MN{tag}BC") if clocked else (f"MP{tag}G", f"MN{tag}G")
        reach = NEAR_JOG if clocked else FAR_JOG
        parallel = None
        if self.has(f"MP{tag}BR"):
            x = self.column(BARE_LEFT, TEXT_RIGHT)
            parallel = self.sheet.place(self.fets[f"MP{tag}BR"], x, PMOS_ROWS[0])
            self.sheet.to_rail(parallel)
            self.reset(parallel)
        x = self.column(reach + 30, TEXT_RIGHT, passes_xb)
        downs = [gate_down, f"MN{tag}B"] + [f"MN{tag}BR"] * self.has(f"MN{tag}BR")
        up, down = self.stack(x, passes_xb, [f"MP{tag}B", gate_up], downs)
        self.gates(up + down)
        entry = self.jog(up[0], down[1], reach)
        if not clocked:
            self.source_loop(up, down)
        if parallel:
            self.sheet.wire(parallel.fet.d, parallel.at("d"), (self.line(parallel), P_MIDDLE),
                            (self.line(up[0]), P_MIDDLE))
        self.middles(up, down, skip="" if clocked else up[1].fet.s)
        self.output(up[1], down[0])
        back_line = self.line(up[1])

        # the two nodes
        self.sheet.wire(latch.x, (forward_gate, x_track), (back_line, x_track))
        self.sheet.wire(latch.xb, (forward_line, xb_track), (entry, xb_track))
        self.label_after(latch.xb, forward_line, xb_track)
        self.chain = Chain(latch.xb, entry, True) if passes_xb else Chain(latch.x, back_line, False)

    def output_stage(self, drive: int) -> None:
        first = self.inverter_column("MPX", "MNX")
        self.sheet.wire(self.chain.net, (self.chain.x, CHAIN_Y), (first.at("g")[0], CHAIN_Y))
        x = self.column(BARE_LEFT, TEXT_RIGHT)
        fingers = [(self.fets[f"MPO{i}"], self.fets[f"MNO{i}"]) for i in range(drive)]
        y_out = CHAIN_Y if drive == 1 else CHAIN_Y + 60
        last = inverter(self.sheet, fingers, x, CHAIN_Y, y_out, (PMOS_ROWS[1], NMOS_ROWS[0]))
        self.sheet.wire("qb", (self.line(first), CHAIN_Y), (x - 20, CHAIN_Y))
        self.label_after("qb", self.line(first), CHAIN_Y)
        self.sheet.outputs["Q"] = (y_out, last + 20)

        # RESET_B rises past the output stage to the pull-ups
        riser = last + RISER_GAP
        self.sheet.inputs["RESET_B"] = (RESET_LOW, riser)
        self.sheet.wire("RESET_B", (riser, RESET_LOW), (riser, RESET_HIGH), (min(self.pull_ups), RESET_HIGH))


def sync2(choice: Choice, drive: int) -> Cell:
    """sync2_1, _2 or _4 drawn from the devices that sync2.circuit builds."""
    # Imported here because sync2.py itself imports this module.
    from .sync2 import PORTS, circuit, latches

    fets = circuit(choice, drive)
    drawing = SyncDrawing(fets)
    drawing.clock_buffer()
    stages = latches(choice)
    following = [drawing.source(stage.name) for stage in stages[1:]] + [drawing.fets["MPX"].g]
    for stage, net in zip(stages, following):
        drawing.latch(stage, net)
    drawing.output_stage(drive)
    return Cell(f"sync2_{drive}", PORTS, fets, drawing.sheet)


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


def render(cell: Cell, writer: str = WRITER) -> str:
    sheet = cell.sheet
    left, right = sheet.left, sheet.right
    lines = [XSCHEM_VERSION, "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{{cell.full}\nWritten by {writer}}} "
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
        sym = f"sky130_fd_pr/{fet.model}.sym"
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
    from .sync2 import Choice as SyncChoice, CircuitError

    try:
        rows = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: {error}") from error
    row = rows.get("sync2")
    if not isinstance(row, dict):
        raise ValueError(f"{path}: no [sync2] table")
    unknown = set(row) - set(SyncChoice.__dataclass_fields__)
    if unknown:
        raise ValueError(f"{path}: unknown keys {sorted(unknown)}")
    try:
        return SyncChoice(**row)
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
