# ============================================================================
# decks.py: ngspice circuits and stimuli of a characterisation job
# ============================================================================
import os
import re

from . import CharacteriseError

SUPPLIES = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}

# a straight ramp whose 20 % to 80 % time is the table's slew
RAMP_PER_SLEW = 1.0 / 0.6

FIRST_EDGE  = 0.2e-9
QUIET       = 0.3e-9
SETTLE_TAUS = 5.0

OPTIONS = ".option method=gear reltol=1e-4 chgtol=1e-16"
LEAKAGE_OPTIONS = ".option gmin=1e-15 abstol=1e-15 itl1=1000"

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set wr_singlescale
set wr_vecnames
"""


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------
def read_ports(path, cell, function):
    """Port order of the cell's extracted netlist, checked against its function."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CharacteriseError(f"{cell}: cannot read the extracted netlist {path}: {error}") from error

    heads = re.findall(r"^\.subckt\s+(\S+)(.*)$", text, re.MULTILINE | re.IGNORECASE)
    ends = re.findall(r"^\.ends\b", text, re.MULTILINE | re.IGNORECASE)
    if len(heads) != 1 or len(ends) != 1:
        raise CharacteriseError(f"{cell}: {path} holds {len(heads)} .subckt and {len(ends)} .ends lines, not one each")
    name, rest = heads[0]
    if name != cell:
        raise CharacteriseError(f"{cell}: {path} defines {name}")
    ports = rest.split()
    expected = set(function.inputs) | set(function.outputs) | set(SUPPLIES)
    if set(ports) != expected or len(ports) != len(expected):
        raise CharacteriseError(f"{cell}: ports {' '.join(ports)} in {path} are not {' '.join(sorted(expected))}")
    devices = re.findall(r"^X\S*\s.*sky130_fd_pr__[np]fet_\S+", text, re.MULTILINE)
    if not devices:
        raise CharacteriseError(f"{cell}: {path} holds no transistor")
    return ports


def node(pin):
    return pin.lower()


def source(pin):
    return f"v{pin.lower()}"


# ----------------------------------------------------------------------------
# Circuits
# ----------------------------------------------------------------------------
def sweep_deck(cell, function, ports, netlist, corner, header):
    lines = [f"* {cell} at {corner.name}, characterisation sweeps",
             header,
             f".temp {corner.temp}",
             f".include {os.path.abspath(netlist)}",
             f"xdut {' '.join(node(pin) for pin in ports)} {cell}"]
    for pin, level in SUPPLIES.items():
        lines.append(f"{source(pin)} {node(pin)} 0 {corner.vdd * level}")
    for pin in function.inputs:
        lines.append(f"{source(pin)} {node(pin)} 0 pwl(0 0 1 0)")
    lines.append(f"cload {node(function.output)} 0 1f")
    lines += [OPTIONS, ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(cell, function, ports, netlist, corner, header):
    """One copy of the cell for every state, each with its own sources."""
    lines = [f"* {cell} at {corner.name}, leakage states",
             header,
             f".temp {corner.temp}",
             f".include {os.path.abspath(netlist)}"]
    for number, state in enumerate(function.states()):
        levels = state[0]
        lines.append(f".subckt state{number}")
        lines.append(f"xdut {' '.join(node(pin) for pin in ports)} {cell}")
        for pin, level in SUPPLIES.items():
            lines.append(f"{source(pin)} {node(pin)} 0 {corner.vdd * level}")
        for pin, level in zip(function.inputs, levels):
            lines.append(f"{source(pin)} {node(pin)} 0 {corner.vdd * level}")
        lines.append(".ends")
        lines.append(f"x{number} state{number}")
        for pin, level in function.output_levels(state):
            lines.append(f".nodeset v(x{number}.{node(pin)})={corner.vdd * level}")
    lines += [LEAKAGE_OPTIONS, ".end"]
    return "\n".join(lines) + "\n"


def leakage_power(function, corner, number):
    """ngspice expression of the power that all sources of one state deliver."""
    levels, _ = function.states()[number]
    volts = {pin: corner.vdd * level for pin, level in SUPPLIES.items()}
    volts.update({pin: corner.vdd * level for pin, level in zip(function.inputs, levels)})
    terms = [f"{volts[pin]:.6g}*i(v.x{number}.{source(pin)})" for pin in sorted(volts) if volts[pin]]
    return "-(" + "+".join(terms) + ")"


# ----------------------------------------------------------------------------
# Stimuli
# ----------------------------------------------------------------------------
def window(slew, settle):
    """Length of one event: the input ramp, a quiet start and the output's settling."""
    return QUIET + slew * RAMP_PER_SLEW + SETTLE_TAUS * settle


def schedule(function, slew, settle):
    """Times of the tour's toggles at one grid point.

    Returns the event list [(start, stop, input index, state before)] and
    the input waveforms as PWL point lists."""
    ramp = slew * RAMP_PER_SLEW
    length = window(slew, settle)
    levels, _ = function.initial_state()
    points = {pin: [(0.0, level)] for pin, level in zip(function.inputs, levels)}
    events = []
    start = FIRST_EDGE
    for index, state in function.tour():
        pin = function.inputs[index]
        old = state[0][index]
        points[pin] += [(start, old), (start + ramp, 1 - old)]
        events.append((start, start + length, index, state))
        start += length
    return events, points


def pwl(points, vdd):
    return "[ " + " ".join(f"{time:.6e} {level * vdd:.6g}" for time, level in points) + " ]"
