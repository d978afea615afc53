#!/usr/bin/env python3
# ============================================================================
# draw_schematics.py: writes the xschem schematics of the cells
# ============================================================================
# Usage: python tools/draw_schematics.py [FOLDER]   (default: schematics/)
# Ports are written in port-list order, which xschem keeps for the .subckt.
from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

LIB = "sky130_ds_sc_7t"
XSCHEM_VERSION = "v {xschem version=3.4.7 file_version=1.2}"

NFET_SYM = "sky130_fd_pr/nfet_01v8.sym"
PFET_SYM = "sky130_fd_pr/pfet_01v8_hvt.sym"
NFET_MODEL = "nfet_01v8"          # the symbol prefixes sky130_fd_pr__
PFET_MODEL = "pfet_01v8_hvt"
NFET_W = 0.52
PFET_W = 0.79
L = 0.15

# Pin points relative to the symbol origin (rotation 0, no flip).
# nfet_01v8.sym: D (20,-30) G (-20,0) S (20,30) B (20,0)
# pfet_01v8_hvt.sym: D (20,30) G (-20,0) S (20,-30) B (20,0)
PIN_XY = {
    "n": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "p": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
}

PIN_DIR = {"A": "in", "B": "in", "Y": "out", "Q": "out",
           "VGND": "inout", "VNB": "inout", "VPB": "inout", "VPWR": "inout"}
PIN_SYM = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}

COL = 200      # column pitch of the devices
P_ROW = 0      # y of the PMOS row
N_ROW = 200    # y of the NMOS row
PORT_X = -300  # x of the port column
PORT_DY = 40   # pitch of the port column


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


@dataclass(frozen=True)
class Cell:
    name: str          # short name, e.g. inv_1
    ports: tuple[str, ...]
    fets: tuple[Fet, ...]

    @property
    def full(self) -> str:
        return f"{LIB}__{self.name}"


def inv(n: int) -> Cell:
    fets = []
    for i in range(n):
        fets.append(Fet(f"MN{i}", "n", "Y", "A", "VGND"))
    for i in range(n):
        fets.append(Fet(f"MP{i}", "p", "Y", "A", "VPWR"))
    return Cell(f"inv_{n}", ("A", "Y", "VGND", "VNB", "VPB", "VPWR"), tuple(fets))


def c2(n: int) -> Cell:
    fets = [
        Fet("MNA", "n", "j", "A", "VGND"),
        Fet("MNB", "n", "zb", "B", "j"),
        Fet("MNQ", "n", "zb", "Q", "k"),
        Fet("MNA2", "n", "k", "A", "VGND"),
        Fet("MNB2", "n", "k", "B", "VGND"),
    ]
    fets += [Fet(f"MNI{i}", "n", "Q", "zb", "VGND") for i in range(n)]
    fets += [
        Fet("MPA", "p", "jp", "A", "VPWR"),
        Fet("MPB", "p", "zb", "B", "jp"),
        Fet("MPQ", "p", "zb", "Q", "kp"),
        Fet("MPA2", "p", "kp", "A", "VPWR"),
        Fet("MPB2", "p", "kp", "B", "VPWR"),
    ]
    fets += [Fet(f"MPI{i}", "p", "Q", "zb", "VPWR") for i in range(n)]
    return Cell(f"c2_{n}", ("A", "B", "Q", "VGND", "VNB", "VPB", "VPWR"), tuple(fets))


def cells() -> list[Cell]:
    out = [inv(n) for n in (1, 2, 4)]
    out += [c2(n) for n in (1, 2, 4)]
    out.append(Cell("tap_1", ("VGND", "VPWR"), ()))
    out += [Cell(f"fill_{n}", ("VGND", "VNB", "VPB", "VPWR"), ()) for n in (1, 2, 4, 8)]
    return out


def fmt(v: float) -> str:
    """Coordinates and sizes without trailing zeros (deterministic)."""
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


def label(net: str, x: float, y: float, right: bool, idx: int) -> str:
    # lab_pin.sym: pin point at its origin, text to the left; flip=1 puts
    # the text to the right (for labels on the D/S/B side of a device).
    flip = 1 if right else 0
    return (f"C {{devices/lab_pin.sym}} {fmt(x)} {fmt(y)} 0 {flip} "
            f"{{name=l{idx} sig_type=std_logic lab={net}}}")


def render(cell: Cell) -> str:
    lines = [XSCHEM_VERSION, "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(
        f"T {{{cell.full}\n"
        "Written by tools/draw_schematics.py} "
        f"{fmt(PORT_X - 40)} {fmt(P_ROW - 120)} 0 0 0.4 0.4 {{}}"
    )
    # ports, in .subckt order
    for i, port in enumerate(cell.ports):
        sym = PIN_SYM[PIN_DIR[port]]
        y = P_ROW + i * PORT_DY
        lines.append(f"C {{{sym}}} {fmt(PORT_X)} {fmt(y)} 0 0 {{name=p{i + 1} lab={port}}}")
    # devices: PMOS row on top, NMOS row below, one column per finger
    lab_idx = 1
    col = {"n": 0, "p": 0}
    for f in cell.fets:
        x = col[f.kind] * COL
        col[f.kind] += 1
        y = N_ROW if f.kind == "n" else P_ROW
        sym = NFET_SYM if f.kind == "n" else PFET_SYM
        lines.append(f"C {{{sym}}} {fmt(x)} {fmt(y)} 0 0 {{{fet_attrs(f)}}}")
        for term in "dgsb":
            dx, dy = PIN_XY[f.kind][term]
            net = getattr(f, term)
            lines.append(label(net, x + dx, y + dy, term != "g", lab_idx))
            lab_idx += 1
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
