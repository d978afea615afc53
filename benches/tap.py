#!/usr/bin/env python3
# ============================================================================
# tap.py: well ties of tap_1 beside a tapless inverter
# ============================================================================
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

TAP       = "sky130_ds_sc_7t__tap_1"
NEIGHBOUR = "sky130_ds_sc_7t__inv_1"
HOLD_OHM  = "1e9"
RAILS     = {"VPWR": "vpwr", "VGND": "vgnd"}

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
SPICE_ERROR = re.compile(r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                         r"Unable to open input file|no such vector|^Too (few|many) parameters for subcircuit")
VOLTAGE = re.compile(r"(?m)^v\((\w+)\)\s*=\s*(\S+)\s*$")

MAGIC_SCRIPT = """\
crashbackups stop
if {{[catch {{
drc off
units internal
snap internal
gds read "{tap_gds}"
gds read "{neighbour_gds}"
foreach cell {{{tap} {neighbour}}} {{
    if {{[cellname list exists $cell] eq 0}} {{ error "$cell was not read" }}
}}
load {tap}
set tap_box [property FIXED_BBOX]
load {neighbour}
set neighbour_box [property FIXED_BBOX]

load tap_pair -silent
box values 0 0 0 0
getcell {tap} child [lindex $tap_box 0] [lindex $tap_box 1] parent 0 0
identify tap
set width [expr {{[lindex $tap_box 2] - [lindex $tap_box 0]}}]
getcell {neighbour} child [lindex $neighbour_box 0] [lindex $neighbour_box 1] parent $width 0
identify neighbour

select clear
foreach rail {{VPWR VGND}} {{
    if {{[goto tap/$rail] eq ""}} {{ error "{tap} has no label $rail" }}
    label $rail c metal1
}}

flatten tap_pair_flat
load tap_pair_flat
extract do local
extract all
ext2spice lvs
ext2spice -o tap_pair.spice
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "\\nSCRIPT FINISHED" }}
quit -noprompt
"""


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def arguments():
    parser = argparse.ArgumentParser(description="tap_1 beside inv_1: well bodies against the rails")
    parser.add_argument("--gds", default="build/gds", help="folder of the cells' GDS")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    args = parser.parse_args()
    for name in ("work", "header", "netlist"):
        if not getattr(args, name):
            raise BenchError(f"no --{name} given and no SIGNOFF_{name.upper()} set")
    return args


def magic_rc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    path = Path(root, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    if not path.is_file():
        raise BenchError(f"no Magic startup file at {path}")
    return path


def check_netlist(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read the netlist {path}: {error}") from error
    if not re.search(rf"(?im)^\.subckt\s+{TAP}\s+\S", text):
        raise BenchError(f"the netlist {path} defines no {TAP}")


def cell_gds(folder, cell):
    path = Path(folder, f"{cell}.gds").resolve()
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"no GDS of {cell} at {path}")
    return path


# ----------------------------------------------------------------------------
# Placement and extraction
# ----------------------------------------------------------------------------
def extract(work, gds_folder):
    script = work / "tap_pair.tcl"
    script.write_text(MAGIC_SCRIPT.format(tap=TAP, neighbour=NEIGHBOUR, tap_gds=cell_gds(gds_folder, TAP),
                                          neighbour_gds=cell_gds(gds_folder, NEIGHBOUR)))
    for stale in ("tap_pair.spice", "tap_pair_flat.ext"):
        (work / stale).unlink(missing_ok=True)
    log = work / "magic.log"
    with open(log, "w") as handle:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rc()), script.name],
                              cwd=work, stdout=handle, stderr=subprocess.STDOUT, timeout=300)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"Magic exited {done.returncode}; see {log}")
    if "SCRIPT FINISHED" not in text or re.search(r"(?m)^Error", text):
        raise BenchError(f"Magic reported an error; see {log}")
    for name in ("tap_pair.spice", "tap_pair_flat.ext"):
        if not (work / name).is_file():
            raise BenchError(f"Magic wrote no {name}; see {log}")
    return (work / "tap_pair.spice").read_text(), (work / "tap_pair_flat.ext").read_text()


def net_classes(ext_text):
    """Every name of each net, from the node and equiv lines of the .ext file."""
    # VGND joins the substrate, which keeps the name of the p-well label of
    # inv_1 in the SPICE file. The rails are therefore found through these
    # equivalences, not by their SPICE names.
    parent = {}

    def find(name):
        parent.setdefault(name, name)
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    for kind, first, second in re.findall(r'(?m)^(node|substrate|equiv) "([^"]+)"(?: "([^"]+)")?', ext_text):
        if kind == "equiv":
            parent[find(first)] = find(second)
        else:
            find(first)
    if missing := [label for label in RAILS if label not in parent]:
        raise BenchError(f"the extracted pair has no net {', '.join(missing)}")
    return find


def devices(spice_text):
    found = []
    for line in re.sub(r"\n\+", " ", spice_text).splitlines():
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        if words[0][0].upper() != "X":
            raise BenchError(f"unexpected element in the extracted pair: {line}")
        plain = [word for word in words[1:] if "=" not in word]
        parameters = [word for word in words[1:] if "=" in word]
        if len(plain) < 2:
            raise BenchError(f"unreadable element in the extracted pair: {line}")
        found.append((words[0], plain[:-1], plain[-1], parameters))
    return found


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
def deck(header, found, find):
    rail_of = {find(label): node for label, node in RAILS.items()}
    if len(rail_of) != len(RAILS):
        raise BenchError("VPWR and VGND are one net in the extracted pair")
    names = {}

    def node(net):
        root = find(net)
        if root in rail_of:
            return rail_of[root]
        return names.setdefault(root, f"net{len(names) + 1}")

    elements, bodies = [], {"pfet": [], "nfet": []}
    for name, nets, model, parameters in found:
        nodes = [node(net) for net in nets]
        elements.append(" ".join([name, *nodes, model, *parameters]))
        kind = next((kind for kind in bodies if kind in model), None)
        if kind and len(nodes) == 4:
            bodies[kind].append(nodes[3])
    if not bodies["pfet"] or not bodies["nfet"]:
        raise BenchError(f"no {'PMOS' if not bodies['pfet'] else 'NMOS'} found in the extracted pair")

    probes = dict.fromkeys(["vpwr", "vgnd", *bodies["pfet"], *bodies["nfet"]])
    lines = [
        f"* {TAP} beside {NEIGHBOUR}",
        f'.include "{Path(header).resolve()}"',
        "",
        "* rails",
        "Vpwr   vpwr  0  {vdd}",
        "Vgnd   vgnd  0  0",
        "Vhalf  half  0  {vdd/2}",
        "",
        "* every other net, held only weakly",
        *(f"Rhold_{net}  {net}  half  {HOLD_OHM}" for net in names.values()),
        "",
        "* extracted pair",
        *elements,
        "",
        ".control",
        "set numdgt=10",
        "op",
        *(f"print v({net})" for net in probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", bodies


def simulate(work, text):
    (work / ".spiceinit").write_text(SPICEINIT)
    (work / "tap_pair.sp").write_text(text)
    log = work / "tap_pair.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", "tap_pair.sp"], cwd=work, stdout=handle, stderr=subprocess.STDOUT,
                              env=environment, timeout=600)
    output = log.read_text(errors="replace")
    if done.returncode != 0 or SPICE_ERROR.search(output):
        raise BenchError(f"ngspice failed (exit {done.returncode}); see {log}")
    volts = {}
    for net, value in VOLTAGE.findall(output):
        try:
            volts[net] = float(value)
        except ValueError:
            raise BenchError(f"ngspice printed v({net}) = {value}; see {log}") from None
    return volts, log


def figures(volts, bodies, log):
    wanted = ["vpwr", "vgnd", *bodies["pfet"], *bodies["nfet"]]
    if missing := [net for net in wanted if net not in volts]:
        raise BenchError(f"no voltage of {', '.join(missing)}; see {log}")
    drop = max(abs(volts["vpwr"] - volts[net]) for net in bodies["pfet"])
    rise = max(abs(volts[net] - volts["vgnd"]) for net in bodies["nfet"])
    return {"vpb_drop_mv": 1000 * drop, "vnb_rise_mv": 1000 * rise}


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    try:
        args = arguments()
        work = Path(args.work).resolve()
        if not work.is_dir():
            raise BenchError(f"no work folder {work}")
        check_netlist(args.netlist)
        spice_text, ext_text = extract(work, args.gds)
        text, bodies = deck(args.header, devices(spice_text), net_classes(ext_text))
        volts, log = simulate(work, text)
        results = figures(volts, bodies, log)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"tap bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
