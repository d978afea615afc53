# ============================================================================
# bench_runs.py: energy and synchroniser reset benches run by signoff
# ============================================================================
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import clocked_bench, spice, sync2
from .schematics import CHOICE_FILE, read_choice

# decks of the energy bench, each one ngspice process
ENERGY_DECKS = {
    "combinational": "benches/energy.sp",
    "clocked":       "benches/energy_sync2.sp",
}

INSTANCE = re.compile(r"^X\S+\s.*\s(\S+)\s*$", re.MULTILINE)


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Energy bench
# ----------------------------------------------------------------------------
def energy_decks(root="."):
    """Text of each energy deck, from the committed files."""
    decks = {}
    for name, path in ENERGY_DECKS.items():
        try:
            decks[name] = (Path(root) / path).read_text()
        except OSError as error:
            raise BenchError(f"energy bench: {error}") from None
    return decks


def deck_cells(decks):
    """Subcircuits that the decks place, each once, sorted."""
    return sorted({cell for text in decks.values() for cell in INSTANCE.findall(text)})


def deck_figures(logs, decks):
    """Every measure of every deck as (name, value), in deck order; a name
    measured in two decks, or missing from a log, is an error."""
    printed, seen = [], {}
    for name, text in decks.items():
        wanted = spice.measured_names(text)
        for measure in wanted:
            if measure in seen:
                raise BenchError(f"energy bench: {measure} is measured in both {seen[measure]} and {name}")
            seen[measure] = name
        if name not in logs:
            raise BenchError(f"energy bench: no log of the {name} deck")
        try:
            values = spice.parse_measures(logs[name], wanted, f"energy bench, {name} deck")
        except spice.SpiceError as error:
            raise BenchError(str(error)) from None
        printed += list(values.items())
    return printed


def run_energy(root="."):
    """The energy bench at the corner that signoff sets, both decks side by side."""
    header, netlist, work, _ = signoff_inputs()
    decks = energy_decks(root)
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        started = {name: pool.submit(spice.run_text, work / name, text, header, netlist, f"energy bench, {name} deck")
                   for name, text in decks.items()}
        try:
            logs = {name: future.result() for name, future in started.items()}
        except spice.SpiceError as error:
            raise BenchError(str(error)) from None
    return deck_figures(logs, decks)


# ----------------------------------------------------------------------------
# Reset bench of the synchronisers
# ----------------------------------------------------------------------------
def reset_printed(label, figures):
    """Printed figures of one cell: currents in pA and their ratio."""
    return [(f"{label}_reset_pa", figures["reset_a"] * 1e12),
            (f"{label}_running_pa", figures["running_a"] * 1e12),
            (f"{label}_reset_ratio", figures["ratio"])]


def run_reset(cells, root="."):
    """Largest supply current of each sync2 cell with RESET_B low and released,
    one ngspice process a cell, at the corner that signoff sets."""
    if not cells:
        raise BenchError("reset bench: no cells named")
    try:
        latches = sync2.latches(read_choice(Path(root) / CHOICE_FILE))
    except ValueError as error:
        raise BenchError(f"reset bench: {error}") from None
    header, netlist, work, _ = signoff_inputs()
    for cell in cells:
        if f".subckt {cell} " not in netlist:
            raise BenchError(f"reset bench: no subcircuit {cell} in the netlist signoff gave")

    def one(cell):
        label = cell.split("__", 1)[1]
        log = spice.run_text(work / label, clocked_bench.reset_deck(cell, latches), header, netlist,
                             f"reset bench, {label}")
        return reset_printed(label, clocked_bench.reset_figures(log, latches, f"reset bench, {label}"))

    with ThreadPoolExecutor(max_workers=len(cells)) as pool:
        started = [pool.submit(one, cell) for cell in cells]
        try:
            return [row for future in started for row in future.result()]
        except spice.SpiceError as error:
            raise BenchError(str(error)) from None


def signoff_inputs():
    try:
        return spice.signoff_inputs()
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
