# ============================================================================
# jobs.py: every job of a characterisation run, on a pool of workers
# ============================================================================
import os
import time
from concurrent.futures import ThreadPoolExecutor

from . import CharacteriseError
from .clocked import clocked_of
from .constraints import GROUPS, ConstraintJob
from .corners import corner as corner_named
from .runner import LIMIT_CORNER, Job
from .sequential import ClockedJob


def constraint_source(cell):
    """The x1 drive of a clocked cell, whose constraints every drive carries."""
    function, _ = clocked_of(cell)
    prefix, _ = cell.split("__", 1)
    return f"{prefix}__{function.name}_1"


def merge(parts):
    """One corner's constraint results, from the jobs of its groups."""
    merged = {"tables": {}, "pulses": {}, "trials": 0}
    for part in parts:
        if merged.setdefault("slews", part["slews"]) != part["slews"]:
            raise CharacteriseError(f"{part['cell']} {part['corner']}: constraint jobs on different slews")
        for kind, edges in part["tables"].items():
            merged["tables"].setdefault(kind, {}).update(edges)
        for pin, edges in part["pulses"].items():
            merged["pulses"].setdefault(pin, {}).update(edges)
        merged["trials"] += part["trials"]
    return merged


def run_all(cells, corners, extracted, work, workers):
    """Runs every job: the constraint jobs of the clocked cells first, as the
    longest, then the limit corner's arc jobs, whose largest loads the other
    corners take."""
    if LIMIT_CORNER not in corners:
        raise CharacteriseError(f"the {LIMIT_CORNER} corner must be characterised: it sets the largest loads")
    for name in corners:
        corner_named(name)
    sources = sorted({constraint_source(cell) for cell in cells if clocked_of(cell)})

    def timed_run(job, label):
        start = time.monotonic()
        result = job.run()
        print(f"job {label}: {time.monotonic() - start:.0f} s", flush=True)
        return result

    def arcs(cell, corner_name, max_load=None):
        netlist = extracted.format(cell=cell)
        folder = os.path.join(work, cell, corner_name)
        kind = ClockedJob if clocked_of(cell) else Job
        return timed_run(kind(cell, corner_name, netlist, folder, max_load), f"{cell} {corner_name}")

    def constraints(cell, corner_name, group):
        netlist = extracted.format(cell=cell)
        folder = os.path.join(work, cell, f"{corner_name}-{group}")
        return timed_run(ConstraintJob(cell, corner_name, netlist, folder, group), f"{cell} {corner_name} {group}")

    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        timed = {(cell, name, group): pool.submit(constraints, cell, name, group)
                 for cell in sources for name in corners for group in GROUPS}
        first = {cell: pool.submit(arcs, cell, LIMIT_CORNER) for cell in cells}
        later = {}
        for cell in cells:
            results[(cell, LIMIT_CORNER)] = first[cell].result()
            for name in corners:
                if name != LIMIT_CORNER:
                    later[(cell, name)] = pool.submit(arcs, cell, name, results[(cell, LIMIT_CORNER)]["max_load"])
        for key, future in later.items():
            results[key] = future.result()
        parts = {}
        for (cell, name, _), future in timed.items():
            parts.setdefault((cell, name), []).append(future.result())

    for cell in cells:
        if clocked_of(cell):
            for name in corners:
                results[(cell, name)]["constraints"] = dict(merge(parts[(constraint_source(cell), name)]),
                                                            cell=constraint_source(cell))
    return results
