# ============================================================================
# test_sync2_schematic.py: sync2 sheets against the circuit they draw
# ============================================================================
import dataclasses
import re
from collections import Counter
from itertools import combinations
from pathlib import Path

import pytest

from dimple_sync import sync2 as circuit
from dimple_sync.netlist import MODEL_PREFIX, read_netlist
from dimple_sync.schematics import LIB, PFET_MODELS, PIN_DIR, render, sync2, write_sync2, xschem_netlist

ROOT   = Path(__file__).resolve().parent.parent
SYMBOL = ROOT / "symbols" / "sync2.sym"
RAILS  = {"VGND", "VNB", "VPB", "VPWR"}
CLOCKS = {"clkn", "clkp"}
LABEL  = re.compile(r"^C \{devices/lab_pin\.sym\} .*\blab=([^\s}]+)", re.MULTILINE)
NAME   = re.compile(r"^C \{devices/lab_wire\.sym\} .*\blab=([^\s}]+)", re.MULTILINE)
PLACED = re.compile(r"^C \{devices/(lab_wire|lab_pin)\.sym\} (-?\d+) (-?\d+) 0 (\d) \{.*\blab=([^\s}]+)", re.MULTILINE)
DEVICE = re.compile(r"^C \{sky130_fd_pr/(\w+)\.sym\} (-?\d+) (-?\d+) 0 0 \{name=(\w+)\nL=\S+\nW=(\S+)", re.MULTILINE)
WIRE   = re.compile(r"^N (-?\d+) (-?\d+) (-?\d+) (-?\d+) ", re.MULTILINE)
CHAR   = 8       # width of a lab_wire character (text size 0.27), scaled for other sizes

CHOICES = [circuit.Choice(style=style, reset=reset) for style in circuit.STYLES for reset in circuit.RESETS]
# flavours swapped and loop widths off the minimum, to see them carried through
SIZED = circuit.Choice(style="tg", reset="nand", loop_pmos=PFET_MODELS[0], edge_pmos=PFET_MODELS[1],
                       loop_n=0.5, loop_p=0.65)
FINGERED = [circuit.Choice(style="jamb", fingers=2, clock_fingers=2),
            circuit.Choice(style="clocked", reset="nand", fingers=2)]


def tag(choice):
    return choice.tag


# ----------------------------------------------------------------------------
# Netlist of the sheet
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("choice", CHOICES + [SIZED] + FINGERED, ids=tag)
def test_sheet_holds_the_circuit(tmp_path, choice):
    for path, drive in zip(write_sync2(tmp_path, choice), (1, 2, 4)):
        cell = path.stem
        assert cell == f"{LIB}__sync2_{drive}"
        netlist = read_netlist(xschem_netlist(cell, tmp_path, tmp_path / "spice"), cell=cell)
        assert netlist.ports == list(circuit.PORTS)

        drawn = {device.name: (device.drain, device.gate, device.source, device.body,
                               round(device.w, 4), device.model.removeprefix(MODEL_PREFIX))
                 for device in netlist.devices.values()}
        built = {fet.name: (fet.d, fet.g, fet.s, fet.b, round(fet.w, 4), fet.model)
                 for fet in circuit.circuit(choice, drive)}
        assert sorted(drawn) == sorted(built), cell
        for name, terminals in built.items():
            assert drawn[name] == terminals, f"{cell} {name}: d, g, s, b, W, model"


# ----------------------------------------------------------------------------
# Labels and the connectivity check
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("choice", CHOICES, ids=tag)
def test_labels(choice):
    text = render(sync2(choice, 1))
    names = Counter(NAME.findall(text))
    nodes = {net for latch in circuit.latches(choice) for net in (latch.x, latch.xb)}
    assert nodes | {circuit.FIRST_OUTPUT} <= set(names)
    assert [net for net, count in names.items() if count > 1 and net not in CLOCKS] == []
    assert set(LABEL.findall(text)) <= RAILS


def test_device_off_its_net_is_refused():
    cell = sync2(circuit.Choice(), 1)
    device = cell.sheet.placed["MNM1F"]
    cell.sheet.placed["MNM1F"] = dataclasses.replace(device, x=device.x + 20)
    with pytest.raises(ValueError, match=f"{LIB}__sync2_1: net .* carries 0 names"):
        render(cell)


# ----------------------------------------------------------------------------
# Room for the text
# ----------------------------------------------------------------------------
def text_boxes(sheet):
    """(owner, box) of the device texts and labels of a sheet; a box is left, top, right, bottom."""
    def width(text, size):
        return CHAR * len(text) * size / 0.27

    boxes = []
    for model, x, y, name, w in DEVICE.findall(sheet):
        x, y = int(x), int(y)
        boxes += [(name, (x + 5 - width(name, 0.2), y - 30, x + 5, y - 18)),
                  (name, (x + 30, y - 21, x + 30 + width(model, 0.2), y - 9)),
                  (name, (x + 31, y + 14, x + 31 + width(f"1 x {w} / 0.15", 0.2), y + 26))]
    for symbol, x, y, flip, net in PLACED.findall(sheet):
        x, y = int(x), int(y)
        size, gap, top, bottom = (0.27, 2.5, -18, -1.25) if symbol == "lab_wire" else (0.33, 7.5, -8, 12)
        left = x + gap if flip == "1" else x - gap - width(net, size)
        boxes.append((f"{net} at {x},{y}", (left, y + top, left + width(net, size), y + bottom)))
    return boxes


def crowding(sheet):
    """Texts that meet another text or a wire."""
    def meet(a, b):
        return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]

    boxes = text_boxes(sheet)
    found = [f"{owner} and {other}" for (owner, box), (other, second) in combinations(boxes, 2)
             if owner != other and meet(box, second)]
    for x1, y1, x2, y2 in (map(int, wire) for wire in WIRE.findall(sheet)):
        line = (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        found += [f"{owner} and the wire {x1},{y1} {x2},{y2}" for owner, box in boxes if meet(box, line)]
    return found


@pytest.mark.parametrize("choice", CHOICES + FINGERED, ids=tag)
def test_no_text_meets_text_or_a_wire(choice):
    for drive in (1, 2, 4):
        sheet = render(sync2(choice, drive))
        assert len(DEVICE.findall(sheet)) == len(circuit.circuit(choice, drive))
        assert crowding(sheet) == [], f"sync2_{drive}"


def test_label_on_a_device_name_is_found():
    sheet = render(sync2(circuit.Choice(), 1))
    _, x, y, *_ = next(found for found in DEVICE.findall(sheet) if found[3] == "MNM1F")
    line = next(line for line in sheet.splitlines() if line.startswith("C {devices/lab_wire.sym}"))
    moved = sheet.replace(line, re.sub(r"\} -?\d+ -?\d+ 0 \d", f"}} {x} {int(y) - 10} 0 0", line, count=1))
    assert crowding(moved)


# ----------------------------------------------------------------------------
# Symbol
# ----------------------------------------------------------------------------
def test_symbol_pins(tmp_path):
    text = SYMBOL.read_text()
    assert f'format="@name @pinlist {LIB}__sync2_@drive"' in text
    pins = re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+) dir=(\w+)\}", text, re.MULTILINE)
    assert [(name, way) for *_, name, way in pins] == [(port, PIN_DIR[port]) for port in circuit.PORTS]

    # An instance netlists in .subckt order. Each of its pins gets a port of
    # the test sheet, because xschem fails an LVS netlist with no ports.
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{SYMBOL}}} 0 0 0 0 {{name=x1 drive=2}}"]
    for i, (x1, y1, x2, y2, name, _) in enumerate(pins):
        x, y = (float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2
        lines.append(f"C {{devices/iopin.sym}} {x:g} {y:g} 0 0 {{name=p{i} lab={name}}}")
    (tmp_path / "top.sch").write_text("\n".join(lines) + "\n")
    spice = Path(xschem_netlist("top", tmp_path, tmp_path)).read_text()
    instance = [line.split() for line in spice.splitlines() if line.startswith("x1 ")]
    assert instance == [["x1", *circuit.PORTS, f"{LIB}__sync2_2"]]
