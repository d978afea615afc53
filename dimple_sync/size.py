# ============================================================================
# size.py: least-energy sizing study of the combinational cells
# ============================================================================
import json
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from itertools import product
from pathlib import Path

from . import energy_bench, layout, recipes, schematics
from .draw import draw as draw_cell
from .area import AreaError, lef_area, listed_misses, read_limits
from . import template as tp
from .characterise.corners import corner as corner_named
from .characterise.corners import bench_header
from .characterise import CharacteriseError
from .netlist import NetlistError, read_netlist
from .schematics import NFET_W, PFET_MODELS, PFET_W, Sizing
from .spice import SpiceError, parse_measures, run_text

FUNCTIONS    = ("inv", "buf", "c2", "c2r")
DRIVES       = (1, 2, 4)
CORNERS      = ("tt", "ss")
ENERGY_AT    = "tt"
LEAK_WINDOW  = 10e-9
INNER_WIDTHS = ((0.42, 0.42), (0.42, 0.60), (0.52, 0.60), (NFET_W, PFET_W))
FLAVOUR_TAG  = {"pfet_01v8_hvt": "hvt", "pfet_01v8": "svt"}
TIMEOUT      = 600


# A pfet_01v8 finger ends 0.235 um below VPWR, too close for a whole hvtp
# piece above its opening, so the opening crosses the cell's top edge and meets
# the flipped row's band there in necks and corner touches.
OPEN_AT_VPWR = "abutment: HVTP band open at the VPWR edge"


class SizeError(SpiceError):
    pass


# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Candidate:
    function: str
    drive: int
    sizing: Sizing

    @property
    def short(self):
        return f"{self.function}_{self.drive}"

    @property
    def cell(self):
        return f"{tp.LIBRARY}__{self.short}"

    @property
    def name(self):
        s = self.sizing
        if self.function == "inv":
            return f"{self.short}.{FLAVOUR_TAG[s.output_pmos]}"
        widths = f"n{round(s.inner_n * 1000)}p{round(s.inner_p * 1000)}"
        return f"{self.short}.{FLAVOUR_TAG[s.output_pmos]}-{FLAVOUR_TAG[s.inner_pmos]}.{widths}"


def candidates(function, drive):
    """The fixed list of one cell: PMOS flavour per group and inner widths."""
    if function not in FUNCTIONS:
        raise SizeError(f"no sizing study for function {function!r} (known: {', '.join(FUNCTIONS)})")
    if drive not in DRIVES:
        raise SizeError(f"no drive {drive} of {function}")
    if function == "inv":
        return [Candidate(function, drive, Sizing(output_pmos=flavour)) for flavour in PFET_MODELS]
    return [Candidate(function, drive, Sizing(inner_n=n, inner_p=p, inner_pmos=inner, output_pmos=output))
            for output, inner, (n, p) in product(PFET_MODELS, PFET_MODELS, INNER_WIDTHS)]


# ----------------------------------------------------------------------------
# Figures and the pick
# ----------------------------------------------------------------------------
@dataclass
class Figures:
    """One candidate's measurements; per-corner values are keyed by corner."""
    sites: int
    fj: dict = field(default_factory=dict)
    leak_a: dict = field(default_factory=dict)
    rise_ps: dict = field(default_factory=dict)
    fall_ps: dict = field(default_factory=dict)
    q_a: dict = field(default_factory=dict)
    open_at_vpwr: bool = False

    @property
    def area_um2(self):
        return round(self.sites * tp.um(tp.SITE_WIDTH) * tp.um(tp.ROW_HEIGHT), 4)


def energy_per_operation(fj, leak_a, vdd):
    """Switching energy of the bench plus leakage power over 10 ns, in fJ."""
    return fj + vdd * leak_a * LEAK_WINDOW * 1e15


def delay_ratio(figures, reference, corner):
    return max(figures.rise_ps[corner] / reference.rise_ps[corner],
               figures.fall_ps[corner] / reference.fall_ps[corner])


@dataclass
class Verdict:
    candidate: Candidate
    figures: Figures
    energy_fj: float
    energy_ratio: float
    delay_ratios: dict
    misses: list

    @property
    def passes(self):
        return not self.misses


@dataclass(frozen=True)
class Rows:
    area_name: str
    area_max: float
    delay_name: str
    delay_max: float
    energy_name: str
    energy_max: float


def rows_for(limits_path, short):
    """The area, delay and energy rows of one cell from the locked limits."""
    try:
        limits = read_limits(limits_path)
    except AreaError as error:
        raise SizeError(str(error)) from error
    wanted = {
        "area": f"{tp.LIBRARY}__{short}.area_um2",
        "delay": f"energy.{short}_delay_ratio",
        "energy": f"energy.{short}_ratio",
    }
    found = {}
    for spec in limits.get("spec", []):
        if spec.get("stretch"):
            continue
        for kind, figure in wanted.items():
            if spec.get("figure") == figure:
                if kind in found:
                    raise SizeError(f"{limits_path}: two {kind} rows for {short}")
                if "max" not in spec:
                    raise SizeError(f"{limits_path}: row {spec.get('name')} has no max")
                found[kind] = (spec["name"], float(spec["max"]))
    missing = sorted(set(wanted) - set(found))
    if missing:
        raise SizeError(f"{limits_path}: no {' or '.join(missing)} row for {short}")
    return Rows(*found["area"], *found["delay"], *found["energy"])


def judge(candidate, figures, reference, rows, vdd, area_bound=None):
    """area_bound (name, um2) replaces the area row where that row is a listed miss."""
    area_name, area_max = area_bound or (rows.area_name, rows.area_max)
    energy = energy_per_operation(figures.fj[ENERGY_AT], figures.leak_a[ENERGY_AT], vdd)
    reference_energy = energy_per_operation(reference.fj[ENERGY_AT], reference.leak_a[ENERGY_AT], vdd)
    ratios = {corner: delay_ratio(figures, reference, corner) for corner in CORNERS}
    misses = []
    if figures.open_at_vpwr:
        misses.append(OPEN_AT_VPWR)
    if figures.area_um2 > area_max:
        misses.append(f"{area_name} {figures.area_um2:.4f} > {area_max}")
    for corner in CORNERS:
        if ratios[corner] > rows.delay_max:
            misses.append(f"{rows.delay_name} {ratios[corner]:.3f} > {rows.delay_max} at {corner}")
    return Verdict(candidate, figures, energy, energy / reference_energy, ratios, misses)


def pick(verdicts):
    """Least energy among the candidates that meet every row."""
    if not verdicts:
        raise SizeError("no candidates to pick from")
    eligible = [v for v in verdicts if v.passes]
    if not eligible:
        names = ", ".join(v.candidate.name for v in verdicts)
        raise SizeError(f"no candidate meets the rows: {names}")
    return min(eligible, key=lambda v: (v.energy_fj, v.candidate.name))


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------
def run_deck(folder, text, netlists, corner_name, who):
    """One ngspice run of a bench deck on the given extracted netlists at a corner."""
    try:
        corner = corner_named(corner_name)
        cells = "".join(Path(path).read_text() for path in netlists)
        header = bench_header(corner)
    except (OSError, CharacteriseError) as error:
        raise SizeError(f"{who}: {error}") from error
    return run_text(folder, text, header, cells, who, TIMEOUT)


def measure(folder, short, part, netlists, corner_name, who):
    """fj, leakage current and delays of the own cell or its kit construct."""
    prefix = "" if part == "own" else "ref_"
    function, drive = short.rsplit("_", 1)
    text = energy_bench.deck([(function, int(drive))], parts=(part,))
    log = run_deck(folder, text, netlists, corner_name, who)
    names = [f"{prefix}{short}_{name}" for name in ("fj", "i_leak", "rise_ps", "fall_ps", "q_a")]
    values = parse_measures(log, names, who)
    return [values[name] for name in names]


def kit_netlists(function, drive, extracted):
    kit = [name for _, name, _ in energy_bench.FUNCTIONS[function].kit]
    return [Path(extracted.format(cell=f"{energy_bench.KIT}__{name}_{drive}")) for name in kit]


def reference(function, drive, folder, extracted):
    short = f"{function}_{drive}"
    figures = Figures(sites=0)
    for corner in CORNERS:
        who = f"{short} kit construct at {corner}"
        netlists = kit_netlists(function, drive, extracted)
        missing = [str(path) for path in netlists if not path.is_file()]
        if missing:
            raise SizeError(f"{who}: extracted netlist missing: {', '.join(missing)} (run make extract)")
        record(figures, corner, measure(Path(folder) / corner, short, "ref", netlists, corner, who))
    return figures


def record(figures, corner, values):
    fj, leak, rise, fall, charge = values
    figures.fj[corner], figures.leak_a[corner] = fj, leak
    figures.rise_ps[corner], figures.fall_ps[corner] = rise, fall
    figures.q_a[corner] = charge


# ----------------------------------------------------------------------------
# Drawing and extraction of one candidate
# ----------------------------------------------------------------------------
EXTRACT_CONFIG = """\
kind = "cells"
kit  = "sky130"
[library]
cells     = ["{cell}"]
layout    = "mag/{{cell}}.mag"
schematic = "netlist/{{cell}}.spice"
"""


def draw(candidate, folder):
    """Schematic, netlist, layout and extracted netlist in the candidate's folder."""
    folder = Path(folder)
    who = candidate.name
    cell = schematics.sized_cell(candidate.function, candidate.drive, candidate.sizing)
    (folder / "schematics").mkdir(parents=True, exist_ok=True)
    (folder / "schematics" / f"{candidate.cell}.sch").write_text(schematics.render(cell))
    try:
        netlist_path = schematics.xschem_netlist(candidate.cell, folder / "schematics", folder / "netlist")
        netlist = read_netlist(netlist_path, candidate.cell)
        drawn = draw_cell(candidate.cell, recipes.recipe_for(candidate.cell, netlist), netlist)
    except (NetlistError, layout.LayoutError, schematics.SchematicError) as error:
        raise SizeError(f"{who}: {error}") from error
    (folder / "mag").mkdir(exist_ok=True)
    layout.write_mag(drawn, folder / "mag" / f"{candidate.cell}.mag")

    (folder / "study.toml").write_text(EXTRACT_CONFIG.format(cell=candidate.cell))
    try:
        result = subprocess.run(["signoff", "extract", "study.toml"], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SizeError(f"{who}: signoff extract did not finish: {error}") from error
    extracted = folder / "build" / "extracted" / f"{candidate.cell}.spice"
    (folder / "extract.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not extracted.is_file():
        raise SizeError(f"{who}: signoff extract failed; see {folder / 'extract.log'}")
    return extracted, drawn.width // tp.SITE_WIDTH, open_at_vpwr(drawn)


def open_at_vpwr(drawn):
    """True where the HVTP hint leaves part of the cell's top edge uncovered."""
    covered = 0
    for x1, _, x2, y2 in sorted(box for box in drawn.mask_hints.get("HVTP", []) if box[3] >= tp.VPWR_Y):
        if x1 > covered:
            return True
        covered = max(covered, x2)
    return covered < drawn.width


def evaluate(candidate, folder):
    folder = Path(folder)
    extracted, sites, open_top = draw(candidate, folder)
    figures = Figures(sites=sites, open_at_vpwr=open_top)
    for corner in CORNERS:
        who = f"{candidate.name} at {corner}"
        record(figures, corner, measure(folder / corner, candidate.short, "own", [extracted], corner, who))
    return figures


def input_capacitance_ff(figures, corner):
    """Charge into A on its rising edge over the swing, as the characteriser defines it."""
    return figures.q_a[corner] / corner_named(corner).vdd * 1e15


# ----------------------------------------------------------------------------
# The study of one function
# ----------------------------------------------------------------------------
def study(function, work, extracted, limits, pending, lef, jobs):
    """Every candidate of the three drives measured and judged; drive -> (verdicts, kit, rows)."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    vdd = corner_named(ENERGY_AT).vdd
    listed = [candidate for drive in DRIVES for candidate in candidates(function, drive)]
    bounds = {}
    for drive in DRIVES:
        rows = rows_for(limits, f"{function}_{drive}")
        bounds[drive] = (rows, area_bound(rows, f"{function}_{drive}", pending, lef))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        kit = {drive: pool.submit(reference, function, drive, work / f"kit_{drive}", extracted)
               for drive in DRIVES}
        measured = {c.name: pool.submit(evaluate, c, work / c.name) for c in listed}
        kit = {drive: future.result() for drive, future in kit.items()}
        figures = {name: future.result() for name, future in measured.items()}

    results = {}
    for drive in DRIVES:
        rows, bound = bounds[drive]
        verdicts = [judge(c, figures[c.name], kit[drive], rows, vdd, bound)
                    for c in listed if c.drive == drive]
        results[drive] = (verdicts, kit[drive], rows)
    return results


def area_bound(rows, short, pending, lef):
    """The committed cell's LEF area where its area row is a listed miss, else None."""
    cell = f"{tp.LIBRARY}__{short}"
    try:
        misses = listed_misses(pending)
        if rows.area_name not in misses:
            return None
        committed = lef_area(lef.format(cell=cell), cell)
    except AreaError as error:
        raise SizeError(str(error)) from error
    return (f"{rows.area_name} (a listed miss, held to the committed {committed:.4f})", committed)


# ----------------------------------------------------------------------------
# Results: table, sizing file, record
# ----------------------------------------------------------------------------
TABLE_HEAD = ("candidate", "output", "inner", "inner n/p um", "area um2", "E fJ", "E ratio", "C_A fF",
              "delay tt", "delay ss", "result")


def miss_kinds(misses):
    """The kinds of row a candidate misses, in a fixed order."""
    kinds = []
    for kind, start in (("abutment", "abutment"), ("area", "area_"), ("delay", "delay_")):
        if any(miss.startswith(start) for miss in misses):
            kinds.append(kind)
    return kinds


def table_rows(verdicts, winner):
    rows = []
    for v in verdicts:
        s = v.candidate.sizing
        plain = v.candidate.function == "inv"
        if v is winner:
            result = "**winner**"
        elif v.misses:
            result = "misses " + ", ".join(miss_kinds(v.misses))
        else:
            result = "meets rows"
        rows.append((v.candidate.name, FLAVOUR_TAG[s.output_pmos], "-" if plain else FLAVOUR_TAG[s.inner_pmos],
                     "-" if plain else f"{s.inner_n:.2f}/{s.inner_p:.2f}", f"{v.figures.area_um2:.4f}",
                     f"{v.energy_fj:.2f}", f"{v.energy_ratio:.3f}",
                     f"{input_capacitance_ff(v.figures, ENERGY_AT):.2f}",
                     f"{v.delay_ratios['tt']:.3f}", f"{v.delay_ratios['ss']:.3f}", result))
    return rows


def rst_table(head, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(head, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(head), rule, *(line(row) for row in rows), rule])


def write_table(path, function, results, winners, made_by):
    vdd = corner_named(ENERGY_AT).vdd
    parts = [f".. Written by python -m dimple_sync size {function} ({made_by}).", ""]
    for drive, (verdicts, reference, rows) in results.items():
        kit = energy_per_operation(reference.fj[ENERGY_AT], reference.leak_a[ENERGY_AT], vdd)
        parts += [f"``{function}_{drive}``: the kit construct takes {kit:.2f} fJ with C_A "
                  f"{input_capacitance_ff(reference, ENERGY_AT):.2f} fF, and its delays are "
                  f"{reference.rise_ps['tt']:.1f} / {reference.fall_ps['tt']:.1f} ps (rise / fall) at tt and "
                  f"{reference.rise_ps['ss']:.1f} / {reference.fall_ps['ss']:.1f} ps at ss. The rows are "
                  f"{rows.delay_name} (at most {rows.delay_max:g}) and {rows.area_name} (at most "
                  f"{rows.area_max:g} um2).", "",
                  rst_table(TABLE_HEAD, table_rows(verdicts, winners[drive])), ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(parts))


def update_sizing(path, function, winners):
    """Rewrites the sizing file with this function's winners, keeping the other rows."""
    path = Path(path)
    sizes = schematics.read_sizing(path)
    for drive, verdict in winners.items():
        sizes[f"{function}_{drive}"] = verdict.candidate.sizing
    header = [line for line in path.read_text().splitlines() if line.startswith("#")]
    lines = header + [""]
    for cell in sorted(sizes):
        s = sizes[cell]
        lines += [f"[{cell}]", f"inner_n     = {s.inner_n:.2f}", f"inner_p     = {s.inner_p:.2f}",
                  f'inner_pmos  = "{s.inner_pmos}"', f'output_pmos = "{s.output_pmos}"', ""]
    path.write_text("\n".join(lines))


def record_json(path, function, results, winners, made_by):
    out = {"function": function, "made_by": made_by, "cells": {}}
    for drive, (verdicts, reference, rows) in results.items():
        out["cells"][f"{function}_{drive}"] = {
            "rows": asdict(rows),
            "kit": asdict(reference),
            "winner": winners[drive].candidate.name,
            "candidates": [{"name": v.candidate.name, "sizing": asdict(v.candidate.sizing),
                            "figures": asdict(v.figures), "energy_fj": v.energy_fj,
                            "energy_ratio": v.energy_ratio, "delay_ratios": v.delay_ratios,
                            "misses": v.misses} for v in verdicts],
        }
    Path(path).write_text(json.dumps(out, indent=1))


def run(function, work, extracted, limits, pending, lef, jobs, sizing_file, schematic_dir, made_by):
    results = study(function, work, extracted, limits, pending, lef, jobs)
    winners = {drive: pick(verdicts) for drive, (verdicts, _, _) in results.items()}
    write_table(Path(work) / f"{function}.rst", function, results, winners, made_by)
    record_json(Path(work) / f"{function}.json", function, results, winners, made_by)
    update_sizing(sizing_file, function, winners)
    schematics.write_all(Path(schematic_dir), Path(sizing_file))
    return results, winners
