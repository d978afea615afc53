# ============================================================================
# test_sync2_schematic.py: sync2 sheets against the circuit they draw
# ============================================================================
import dataclasses
import re
from collections import Counter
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

CHOICES = [circuit.Choice(style=style, reset=reset) for style in circuit.STYLES for reset in circuit.RESETS]
# flavours swapped and loop widths off the minimum, to see them carried through
SIZED = circuit.Choice(style="tg", reset="nand", loop_pmos=PFET_MODELS[0], edge_pmos=PFET_MODELS[1],
                       loop_n=0.5, loop_p=0.65)


def tag(choice):
    return choice.tag


# ----------------------------------------------------------------------------
# Netlist of the sheet
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("choice", CHOICES + [SIZED], ids=tag)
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
