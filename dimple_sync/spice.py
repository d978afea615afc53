# ============================================================================
# spice.py: ngspice batch runs and their printed figures
# ============================================================================
import os
import re
import subprocess
from pathlib import Path

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

PRINTED  = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)
FAILED   = re.compile(r"^\s*\.meas\s+tran\s+(\w+)\s.*failed!\s*$", re.MULTILINE)
ERROR    = re.compile(r"^Error.*$", re.MULTILINE)
MEASURED = re.compile(r"^\.meas\s+\w+\s+(\w+)\s", re.MULTILINE | re.IGNORECASE)


class SpiceError(Exception):
    pass


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
def parse_measures(log, wanted, who):
    """The named figures of one ngspice log; a missing or failed one is an error."""
    failed = set(FAILED.findall(log))
    errors = ERROR.findall(log)
    if errors:
        raise SpiceError(f"{who}: ngspice: {errors[0]}")
    figures = {}
    for name, value in PRINTED.findall(log):
        try:
            figures[name] = float(value)
        except ValueError:
            failed.add(name)
    missing = [name for name in wanted if name in failed or name not in figures]
    if missing:
        raise SpiceError(f"{who}: no figure {', '.join(missing)} in the ngspice output")
    return {name: figures[name] for name in wanted}


def measured_names(deck):
    """Names of the deck's .meas lines, in order."""
    names = MEASURED.findall(deck)
    if not names:
        raise SpiceError("the deck has no .meas line")
    return names


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_text(folder, text, header, cells, who, timeout=None):
    """One ngspice batch run of a deck (title line first) with a model header
    and the cells' subcircuits, in a folder of its own; returns the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "cells.spice").write_text(cells)
    title, body = text.split("\n", 1)
    (folder / "run.sp").write_text("\n".join([title, header, ".include cells.spice", body]))
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SpiceError(f"{who}: ngspice did not finish: {error}") from error
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"{who}: ngspice exited with {result.returncode}; see {folder / 'run.log'}")
    return log


# ----------------------------------------------------------------------------
# signoff command benches
# ----------------------------------------------------------------------------
def signoff_inputs():
    """(header text, netlist text, work folder, supply) that signoff hands a command bench."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        work = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise SpiceError(f"{error.args[0]} is not set: run under signoff") from None
    except (OSError, ValueError) as error:
        raise SpiceError(str(error)) from None
    return header, netlist, work, vdd
