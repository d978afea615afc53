# ============================================================================
# test_netlist.py: the netlist reader and the xschem netlists of the cells
# ============================================================================
import dataclasses
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from dimple_sync.netlist import Device, Netlist, NetlistError, read_netlist
from dimple_sync import sync2
from dimple_sync.schematics import read_choice, read_sizing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "netlist"
SCHEMATICS = ROOT / "schematics"
LIB = "sky130_ds_sc_7t"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
NFET_W, PFET_W, L = 0.52, 0.79, 0.15

INV_PORTS = ["A", "Y", "VGND", "VNB", "VPB", "VPWR"]
C2_PORTS = ["A", "B", "Q", "VGND", "VNB", "VPB", "VPWR"]
TAP_PORTS = ["VGND", "VPWR"]
BUF_PORTS = ["A", "X", "VGND", "VNB", "VPB", "VPWR"]
TIE_PORTS = ["HI", "LO", "VGND", "VNB", "VPB", "VPWR"]
C2R_PORTS = ["A", "B", "RESET_B", "Q", "VGND", "VNB", "VPB", "VPWR"]
FILL_PORTS = ["VGND", "VNB", "VPB", "VPWR"]
SYNC2_PORTS = ["CLK", "D", "RESET_B", "Q", "VGND", "VNB", "VPB", "VPWR"]

# cell -> port list, in .subckt order
PORTS = {
    **{f"inv_{n}": INV_PORTS for n in (1, 2, 4)},
    **{f"c2_{n}": C2_PORTS for n in (1, 2, 4)},
    **{f"buf_{n}": BUF_PORTS for n in (1, 2, 4)},
    **{f"tie_{n}": TIE_PORTS for n in (1, 2, 4)},
    **{f"c2r_{n}": C2R_PORTS for n in (1, 2, 4)},
    "tap_1": TAP_PORTS,
    **{f"fill_{n}": FILL_PORTS for n in (1, 2, 4, 8)},
    **{f"sync2_{n}": SYNC2_PORTS for n in (1, 2, 4)},
}


SIZES = read_sizing(ROOT / "schematics" / "sizing.toml")
CHOICE = read_choice(ROOT / "schematics" / "sync2.toml")


def nfet(name, d, g, s):
    return Device(name, NFET, d, g, s, "VNB", NFET_W, L)


def pfet(name, d, g, s):
    return Device(name, PFET, d, g, s, "VPB", PFET_W, L)


def expected_devices(cell, sizes=None):
    """The devices of each cell, from the cell list of the plan, at the given
    sizing (full height where none is given)."""
    kind, _, n = cell.partition("_")
    n = int(n)
    devs = []
    if kind == "inv":
        devs += [nfet(f"MN{i}", "Y", "A", "VGND") for i in range(n)]
        devs += [pfet(f"MP{i}", "Y", "A", "VPWR") for i in range(n)]
    elif kind == "c2":
        devs += [
            nfet("MNA", "j", "A", "VGND"), nfet("MNB", "zb", "B", "j"),
            nfet("MNQ", "zb", "Q", "k"), nfet("MNA2", "k", "A", "VGND"),
            nfet("MNB2", "k", "B", "VGND"),
            pfet("MPA", "jp", "A", "VPWR"), pfet("MPB", "zb", "B", "jp"),
            pfet("MPQ", "zb", "Q", "kp"), pfet("MPA2", "kp", "A", "VPWR"),
            pfet("MPB2", "kp", "B", "VPWR"),
        ]
        devs += [nfet(f"MNI{i}", "Q", "zb", "VGND") for i in range(n)]
        devs += [pfet(f"MPI{i}", "Q", "zb", "VPWR") for i in range(n)]
    elif kind == "buf":
        devs += [nfet("MNA", "ab", "A", "VGND"), pfet("MPA", "ab", "A", "VPWR")]
        devs += [nfet(f"MNI{i}", "X", "ab", "VGND") for i in range(n)]
        devs += [pfet(f"MPI{i}", "X", "ab", "VPWR") for i in range(n)]
    elif kind == "tie":
        devs += [pfet(f"MPH{i}", "HI", "LO", "VPWR") for i in range(n)]
        devs += [nfet(f"MNL{i}", "LO", "HI", "VGND") for i in range(n)]
    elif kind == "c2r":
        devs += [
            nfet("MNA", "j", "A", "VGND"), nfet("MNB", "zn", "B", "j"),
            nfet("MNQ", "zn", "Q", "k"), nfet("MNA2", "k", "A", "VGND"),
            nfet("MNB2", "k", "B", "VGND"), nfet("MNR", "zb", "RESET_B", "zn"),
            pfet("MPA", "jp", "A", "VPWR"), pfet("MPB", "zb", "B", "jp"),
            pfet("MPQ", "zb", "Q", "kp"), pfet("MPA2", "kp", "A", "VPWR"),
            pfet("MPB2", "kp", "B", "VPWR"), pfet("MPR", "zb", "RESET_B", "VPWR"),
        ]
        devs += [nfet(f"MNI{i}", "Q", "zb", "VGND") for i in range(n)]
        devs += [pfet(f"MPI{i}", "Q", "zb", "VPWR") for i in range(n)]
    return {d.name: sized(d, (sizes or {}).get(cell)) for d in devs}


def sized(device, sizing):
    """The device with the inner widths and PMOS flavours of a sizing."""
    if sizing is None or device.name.startswith(("MPH", "MNL")):
        return device
    output = device.name.startswith(("MN", "MP")) and device.name[2:].isdigit() or \
        device.name.startswith(("MNI", "MPI"))
    if device.model == PFET:
        model = f"sky130_fd_pr__{sizing.output_pmos if output else sizing.inner_pmos}"
        return dataclasses.replace(device, model=model, w=PFET_W if output else sizing.inner_p)
    return dataclasses.replace(device, w=NFET_W if output else sizing.inner_n)


# ----------------------------------------------------------------------------
# the reader on hand-written netlists
# ----------------------------------------------------------------------------
def test_good_netlist_parses():
    nl = read_netlist(CASES / "good_c2_1.spice")
    assert isinstance(nl, Netlist)
    assert nl.cell == f"{LIB}__c2_1"
    assert nl.ports == C2_PORTS
    assert nl.devices == expected_devices("c2_1")
    assert list(nl.devices) == [
        "MNA", "MNB", "MNQ", "MNA2", "MNB2", "MNI0",
        "MPA", "MPB", "MPQ", "MPA2", "MPB2", "MPI0"]
    assert nl.nets() == C2_PORTS + ["j", "jp", "k", "kp", "zb"]
    assert nl.pin_dirs == {"A": "I", "B": "I", "Q": "O", "VGND": "B",
                           "VNB": "B", "VPB": "B", "VPWR": "B"}
    mnq = nl.devices["MNQ"]       # written over three lines
    assert (mnq.terminal("d"), mnq.terminal("g"), mnq.terminal("s"),
            mnq.terminal("b")) == ("zb", "Q", "k", "VNB")
    assert (mnq.w, mnq.l, mnq.nf, mnq.m) == (0.52, 0.15, 1, 1)
    with pytest.raises(ValueError):
        mnq.terminal("x")


def test_good_netlist_from_text_and_with_cell():
    text = (CASES / "good_c2_1.spice").read_text()
    assert read_netlist(text) == read_netlist(CASES / "good_c2_1.spice")
    assert read_netlist(str(CASES / "good_c2_1.spice"),
                        cell=f"{LIB}__c2_1").cell == f"{LIB}__c2_1"


def test_default_format_device_lines():
    """Quoted expressions, '+' lines, an M line and mult= are read."""
    nl = read_netlist(CASES / "good_inv_1_default.spice")
    assert nl.ports == INV_PORTS
    assert nl.devices == {
        "MN0": nfet("MN0", "Y", "A", "VGND"),
        "MP0": pfet("MP0", "Y", "A", "VPWR"),     # M line: name kept whole
    }


def test_wrong_cell_name():
    with pytest.raises(NetlistError, match=f"{LIB}__inv_2.*{LIB}__c2_1"):
        read_netlist(CASES / "good_c2_1.spice", cell=f"{LIB}__inv_2")


# case file, cell named in the message, words of the message, line number
ERROR_CASES = [
    ("no_subckt.spice", "inv_1", "no live .subckt", None),
    ("two_subckt.spice", "inv_1", "more than one .subckt", 7),
    ("missing_ends.spice", "inv_1", "missing .ends", None),
    ("unparsed_line.spice", "inv_1", "unparsed line", 5),
    ("unknown_model.spice", "inv_1", "unknown model", 5),
    ("missing_w.spice", "inv_1", "missing W", 4),
    ("missing_l.spice", "inv_1", "missing L", 5),
    ("duplicate_device.spice", "inv_2", "duplicate device name 'MN0'", 5),
    ("missing_symbol.spice", "inv_1", "found no symbol", 4),
]


@pytest.mark.parametrize("case,cell,words,line", ERROR_CASES,
                         ids=[c[0] for c in ERROR_CASES])
def test_error_cases(case, cell, words, line):
    with pytest.raises(NetlistError) as exc:
        read_netlist(CASES / case)
    msg = str(exc.value)
    assert isinstance(exc.value, ValueError)
    assert f"{LIB}__{cell}" in msg
    assert words in msg
    if line is not None:
        assert f"line {line}:" in msg


@pytest.mark.parametrize("case,cell,words,line", ERROR_CASES,
                         ids=[c[0] for c in ERROR_CASES])
def test_error_cases_from_text(case, cell, words, line):
    """Without a path the cell name still comes from the netlist."""
    with pytest.raises(NetlistError) as exc:
        read_netlist((CASES / case).read_text())
    assert f"{LIB}__{cell}" in str(exc.value)
    assert words in str(exc.value)


@pytest.mark.parametrize("text,words", [
    ("* nothing\n", "no live .subckt"),
    (".subckt C A\n+ B\n.ends\n.ends\n", ".ends without"),
    ("+ A B\n.subckt C A\n.ends\n", "continuation line"),
    (".subckt C A B\nXM1 A B A B sky130_fd_pr__nfet_01v8 L=0.15 W=0.5\n"
     "xm1 A B A B sky130_fd_pr__nfet_01v8 L=0.15 W=0.5\n.ends\n",
     "duplicate device"),
    (".subckt C A B\nXM1 A B A sky130_fd_pr__nfet_01v8 L=0.15 W=0.5\n.ends\n",
     "expected 4 nets"),
    (".subckt C A B\nXM1 A B A B sky130_fd_pr__nfet_01v8 L=0.15 W=x\n.ends\n",
     "not a number"),
    (".subckt C A B\nx1 A B sky130_fd_sc_hd__inv_1\n.ends\n", "unparsed line"),
    (".subckt C A B\n.include foo.spice\n.ends\n", "unparsed line"),
    ("XM1 A B A B sky130_fd_pr__nfet_01v8 L=0.15 W=0.5\n.subckt C A B\n.ends\n",
     "outside the .subckt"),
    (".subckt C A B\n*.PININFO A:I C:O\n.ends\n", ".PININFO does not match"),
])
def test_more_errors_name_the_cell(text, words):
    with pytest.raises(NetlistError) as exc:
        read_netlist(text, cell="C")
    assert "cell C" in str(exc.value)
    assert words in str(exc.value)


def test_unreadable_file(tmp_path):
    missing = tmp_path / f"{LIB}__inv_1.spice"
    with pytest.raises(NetlistError, match=f"{LIB}__inv_1.*cannot read"):
        read_netlist(missing)
    with pytest.raises(NetlistError, match=f"{LIB}__c2_1.*cannot read"):
        read_netlist(missing, cell=f"{LIB}__c2_1")
    binary = tmp_path / f"{LIB}__c2_2.spice"
    binary.write_bytes(b"\xff\xfe\x00.subckt")
    with pytest.raises(NetlistError, match=f"{LIB}__c2_2.*cannot read"):
        read_netlist(binary)
    with pytest.raises(NetlistError, match="cannot read"):
        read_netlist(tmp_path)                      # a directory


# ----------------------------------------------------------------------------
# the schematics and the netlists xschem writes from them
# ----------------------------------------------------------------------------
def test_schematics_are_the_cell_list():
    found = sorted(p.stem for p in SCHEMATICS.glob("*.sch"))
    assert found == sorted(f"{LIB}__{c}" for c in PORTS)
    for path in SCHEMATICS.glob("*.sch"):
        assert "Written by tools/draw_schematics.py" in path.read_text()


def test_schematics_are_up_to_date(tmp_path):
    """draw_schematics.py is deterministic and its outputs are current."""
    out = tmp_path / "sch"
    for run in (1, 2):
        subprocess.run([sys.executable, str(ROOT / "tools" / "draw_schematics.py"),
                        str(out)], check=True, capture_output=True, timeout=60)
        for path in sorted(SCHEMATICS.glob("*.sch")):
            assert (out / path.name).read_bytes() == path.read_bytes(), (
                f"{path.name} differs from what tools/draw_schematics.py "
                f"writes (run {run})")


def xschem_netlist(sch: Path, outdir: Path) -> tuple[Path, subprocess.CompletedProcess]:
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "sky130A/libs.tech/xschem/xschemrc"
    cmd = ["xschem", "-n", "-s", "-q", "-x",
           # xschem keeps only the last --tcl, so both settings go in one
           "--tcl", "set lvs_netlist 1; set undo_type memory",
           "--rcfile", str(rcfile),
           "-o", str(outdir), "-N", f"{sch.stem}.spice", str(sch)]
    proc = subprocess.run(cmd, capture_output=True, text=True, timeout=60,
                          stdin=subprocess.DEVNULL)
    return outdir / f"{sch.stem}.spice", proc


def test_xschem_netlists(tmp_path):
    assert shutil.which("xschem"), "xschem is not on PATH"
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "sky130A/libs.tech/xschem/xschemrc"
    assert rcfile.is_file(), f"no xschemrc at {rcfile}"
    # xschem runs started together can fail without ~/.xschem
    (Path.home() / ".xschem").mkdir(exist_ok=True)

    schematics = sorted(SCHEMATICS.glob("*.sch"))
    assert len(schematics) == len(PORTS)
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(lambda s: xschem_netlist(s, tmp_path),
                                schematics))

    for sch, (spice, proc) in zip(schematics, results):
        cell = sch.stem
        short = cell.removeprefix(f"{LIB}__")
        assert proc.returncode == 0, f"{cell}: xschem failed:\n{proc.stderr}"
        assert spice.is_file(), f"{cell}: xschem wrote no netlist:\n{proc.stderr}"
        text = spice.read_text()
        live = [ln for ln in text.splitlines()
                if re.match(r"\s*\.subckt\b", ln, re.IGNORECASE)]
        assert len(live) == 1, f"{cell}: {len(live)} live .subckt lines"
        assert live[0].split()[1:] == [cell] + PORTS[short], f"{cell}: {live[0]}"
        nl = read_netlist(spice, cell=cell)
        assert nl.cell == cell
        assert nl.ports == PORTS[short]
        if short.startswith("sync2_"):
            expected = [Device(f.name, f"sky130_fd_pr__{f.model}", f.d, f.g, f.s, f.b, f.w, L)
                        for f in sync2.circuit(CHOICE, int(short.split("_")[1]))]
            assert nl.devices == {device.name: device for device in expected}, f"{cell}:\n{text}"
        else:
            assert nl.devices == expected_devices(short, SIZES), f"{cell}:\n{text}"
