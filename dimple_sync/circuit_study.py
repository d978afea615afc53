# ============================================================================
# circuit_study.py: circuit study of the two-flop synchroniser
# ============================================================================
from __future__ import annotations

import hashlib
import json
import math
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import clocked, clocked_bench, draw, layout, metastability, recipes, schematics, sync2
from . import template as tp
from .area import AreaError, read_limits
from .devices import PFET_MODELS
from .netlist import NetlistError, read_netlist
from .size import SizeError, rst_table, run_deck
from .spice import SpiceError

FUNCTION       = "sync2"
CELL           = f"{tp.LIBRARY}__sync2_1"
REFERENCE      = metastability.FLOP
CORNERS        = ("tt", "ss")
ENERGY_AT      = "tt"
RESET_FACTOR   = 2.0
FLAVOUR_TAG    = {"pfet_01v8_hvt": "hvt", "pfet_01v8": "svt"}
HVT, SVT       = PFET_MODELS
EXTRACT_TIMEOUT = 300


# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------
# First stage: latch style, loop widths and fingers (a jamb latch's write
# and reset devices share its NMOS island, so they take the loop nfet
# width). The clock buffer, the second stage and the reset then vary around
# one base a style.
FIRST_STAGES = ((0.42, 0.42, 1, 0), (0.52, 0.42, 1, 0), (0.52, 0.46, 1, 0), (0.42, 0.42, 2, 0),
                (0.52, 0.42, 2, 0))
BASES        = {"clocked": dict(loop_n=0.52, loop_p=0.42, fingers=2, forward_fingers=3),
                "jamb":    dict(loop_n=0.52, loop_p=0.42)}


def candidates() -> list[sync2.Choice]:
    """The fixed list of the study."""
    common = dict(reset="nand", loop_pmos=SVT, edge_pmos=HVT)
    listed = []
    for style, base in BASES.items():
        for n, p, fingers, forward in FIRST_STAGES:
            listed.append(sync2.Choice(style=style, loop_n=n, loop_p=p, fingers=fingers, forward_fingers=forward,
                                       **common))
        listed += [sync2.Choice(style=style, **base, **common),
                   sync2.Choice(style=style, **base, clock_fingers=2, **common),
                   sync2.Choice(style=style, **base, clock_pmos=SVT, **common),
                   sync2.Choice(style=style, **base, clock_pmos=SVT, clock_fingers=2, **common),
                   sync2.Choice(style=style, **base, clock_pmos=SVT, clock_fingers=2, late_pmos=HVT, **common),
                   sync2.Choice(style=style, **base, **{**common, "reset": "device"})]
    # a jamb loop of two pfet_01v8_hvt fingers, weaker against its writes
    listed.append(sync2.Choice(style="jamb", loop_n=0.52, loop_p=0.42, fingers=2, **{**common, "loop_pmos": HVT}))
    return list(dict.fromkeys(listed))


# ----------------------------------------------------------------------------
# Drawing and extraction of one candidate
# ----------------------------------------------------------------------------
class DrawError(SizeError):
    """A candidate that the recipe or the drawer cannot draw, or signoff cannot extract."""


CONFIG = """\
# Written by python -m dimple_sync size sync2 for one candidate.
include = "{limits}"
name    = "candidate"

[library]
cells     = ["{cell}"]
layout    = "build/mag/{{cell}}.mag"
schematic = "build/netlist/{{cell}}.spice"
"""


def sites_of_recipe(netlist) -> int:
    """Width in sites from the recipe's packing, before anything is drawn."""
    try:
        recipe = recipes.recipe_for(CELL, netlist)
        drawer = clocked._Drawer(CELL, recipe, netlist)
        drawer.check_devices()
        drawer.read_rows()
        drawer.place()
    except (recipes.RecipeError, layout.LayoutError) as error:
        raise DrawError(str(error).strip("'\"")) from None
    return drawer.width // tp.SITE_WIDTH


def draw_candidate(choice: sync2.Choice, folder: Path, limits: str) -> tuple[int, Path]:
    """Sites, and the netlist that signoff extracts from the candidate's own layout."""
    folder = Path(folder)
    for part in ("build/netlist", "build/mag", "signoff"):
        (folder / part).mkdir(parents=True, exist_ok=True)
    source = folder / "build" / "netlist" / f"{CELL}.spice"
    source.write_text(sync2.spice_netlist(CELL, sync2.circuit(choice, 1)))
    try:
        netlist = read_netlist(source, CELL)
    except NetlistError as error:
        raise DrawError(str(error)) from None
    sites = sites_of_recipe(netlist)
    try:
        cell = draw.draw(CELL, recipes.recipe_for(CELL, netlist), netlist)
    except (recipes.RecipeError, layout.LayoutError) as error:
        raise DrawError(str(error).strip("'\"")) from None
    layout.write_mag(cell, str(folder / "build" / "mag" / f"{CELL}.mag"))

    config = folder / "signoff" / "candidate.toml"
    config.write_text(CONFIG.format(limits=Path(limits).resolve(), cell=CELL))
    extracted = folder / "build" / "extracted" / f"{CELL}.spice"
    extracted.unlink(missing_ok=True)
    try:
        run = subprocess.run(["signoff", "extract", str(config.relative_to(folder)), CELL], cwd=folder,
                             capture_output=True, text=True, timeout=EXTRACT_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SizeError(f"{choice.tag}: signoff extract did not run: {error}") from None
    if run.returncode or not extracted.is_file():
        tail = " ".join((run.stdout + run.stderr).strip().splitlines()[-3:])
        raise DrawError(f"signoff extract failed: {tail}")
    return sites, extracted


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Bounds:
    tau_name: str
    tau_max: float
    mtbf_name: str
    mtbf_min: float
    area_name: str
    area_max: float

    @property
    def sites_max(self) -> int:
        return math.floor(self.area_max / (tp.um(tp.SITE_WIDTH) * tp.um(tp.ROW_HEIGHT)) + 1e-9)


def bounds_from(limits_path: str) -> Bounds:
    try:
        limits = read_limits(limits_path)
    except AreaError as error:
        raise SizeError(str(error)) from error
    wanted = {"tau": ("metastability.sync2_1_tau_ratio", "max"),
              "mtbf": ("metastability.sync2_1_mtbf_years", "min"),
              "area": (f"{CELL}.area_um2", "max")}
    found = {}
    for spec in limits.get("spec", []):
        if spec.get("stretch"):
            continue
        for kind, (figure, side) in wanted.items():
            if spec.get("figure") == figure:
                if kind in found:
                    raise SizeError(f"{limits_path}: two {kind} rows for sync2_1")
                if side not in spec:
                    raise SizeError(f"{limits_path}: row {spec.get('name')} has no {side}")
                found[kind] = (spec["name"], float(spec[side]))
    missing = sorted(set(wanted) - set(found))
    if missing:
        raise SizeError(f"{limits_path}: no {' or '.join(missing)} row for sync2_1")
    return Bounds(*found["tau"], *found["mtbf"], *found["area"])


# ----------------------------------------------------------------------------
# Figures, verdicts and the pick
# ----------------------------------------------------------------------------
@dataclass
class Figures:
    taus: dict = field(default_factory=dict)          # corner: {latch: s}
    mtbf_years: dict = field(default_factory=dict)    # corner: years, both D edges
    tw: dict = field(default_factory=dict)            # corner: {D edge: s}
    clock_to_output: dict = field(default_factory=dict)
    setup: dict = field(default_factory=dict)
    energy_fj: float = math.nan                        # D toggling
    clock_fj: float = math.nan                         # D held
    reset_a: dict = field(default_factory=dict)        # corner: largest, RESET_B at 0
    running_a: dict = field(default_factory=dict)      # corner: largest, RESET_B at 1
    devices: int = 0
    sites: int = 0
    unmeasured: str = ""                                # why a figure is missing
    undrawn: str = ""                                   # why the candidate has no layout

    def tau(self, corner: str) -> float:
        taus = self.taus.get(corner)
        return max(taus.values()) if taus else math.nan


@dataclass
class Verdict:
    choice: sync2.Choice
    figures: Figures
    tau_ratios: dict
    energy_ratio: float
    misses: list                                        # (kind, text)

    @property
    def passes(self) -> bool:
        return not self.misses

    @property
    def kinds(self) -> list[str]:
        return sorted({kind for kind, _ in self.misses})


def judge(choice: sync2.Choice, figures: Figures, reference: Figures, bounds: Bounds) -> Verdict:
    if figures.undrawn:
        return Verdict(choice, figures, {corner: math.nan for corner in CORNERS}, math.nan,
                       [("drawing", f"cannot be drawn: {figures.undrawn}")])
    ratios = {corner: figures.tau(corner) / reference.tau(corner) for corner in CORNERS}
    misses = []
    if figures.unmeasured:
        misses.append(("measure", f"not measured: {figures.unmeasured}"))
    for corner in CORNERS:
        years = figures.mtbf_years.get(corner, math.nan)
        if not years >= bounds.mtbf_min:
            misses.append(("MTBF", f"{bounds.mtbf_name} {years:.3g} < {bounds.mtbf_min:g} years at {corner}"))
        if not ratios[corner] <= bounds.tau_max:
            misses.append(("tau", f"{bounds.tau_name} {ratios[corner]:.3f} > {bounds.tau_max:g} at {corner}"))
        running = figures.running_a.get(corner, math.nan)
        reset = figures.reset_a.get(corner, math.nan)
        if not reset <= RESET_FACTOR * running:
            misses.append(("reset", f"reset current {reset * 1e12:.4g} pA > {RESET_FACTOR:g} x "
                                    f"{running * 1e12:.4g} pA at {corner}"))
    if not figures.energy_fj > 0:
        misses.append(("measure", "no energy figure"))
    if not figures.sites <= bounds.sites_max:
        misses.append(("area", f"{bounds.area_name} {figures.sites} sites > {bounds.sites_max}"))
    return Verdict(choice, figures, ratios, figures.energy_fj / reference.energy_fj, misses)


def pick(verdicts: list[Verdict]) -> Verdict:
    """Least energy with D toggling among the candidates that pass every filter.

    Where none does, the least energy among those that miss the area row
    alone, so that the MTBF row is met before the area row.
    """
    if not verdicts:
        raise SizeError("no candidates to pick from")
    eligible = [verdict for verdict in verdicts if verdict.passes]
    if not eligible:
        eligible = [verdict for verdict in verdicts if verdict.kinds == ["area"]]
    if not eligible:
        raise SizeError(f"none of the {len(verdicts)} candidates passes the filters, the area row apart")
    return min(eligible, key=lambda verdict: (verdict.figures.energy_fj, verdict.choice.tag))


# ----------------------------------------------------------------------------
# Runs of one candidate or the reference
# ----------------------------------------------------------------------------
# A job's figures are kept beside its runs under a key of its netlist and
# deck, so a study stopped late can be run again without repeating them.
def cached(folder: Path, key: str, measure):
    record = Path(folder) / "figures.json"
    try:
        kept = json.loads(record.read_text())
        if kept.get("key") == key:
            return kept["figures"]
    except (OSError, ValueError):
        pass
    figures = measure()
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(json.dumps({"key": key, "figures": figures}))
    return figures


def key_of(*texts: str) -> str:
    return hashlib.sha256("\0".join(texts).encode()).hexdigest()


def metastability_job(cell: str, netlist: Path, corner: str, folder: Path) -> dict:
    text = netlist.read_text()

    def run():
        header, vdd = metastability.corner_header(corner)
        setup = metastability.setup_of(cell, text)
        figures = metastability.measure(setup, header, text, vdd, folder, True)
        windows = figures.windows
        return {"taus": {name: float(tau) for name, tau in figures.taus.items()},
                "mtbf_years": float(figures.mtbf_years),
                "tw": {edge: float(window.tw) for edge, window in windows.items()},
                "nominal": {edge: float(window.nominal) for edge, window in windows.items()},
                "setup": {edge: float(window.setup_time) for edge, window in windows.items()}}
    # the bench's own source is part of the key, so a change of method measures again
    method = Path(metastability.__file__).read_text()
    return cached(Path(folder).parent / f"{Path(folder).name}.figures", key_of(text, corner, "window", method), run)


def energy_job(part: str, netlist: Path, folder: Path, who: str) -> dict:
    deck = clocked_bench.energy_deck([(part, CELL)] if part == "own" else [(part, None)])
    text = netlist.read_text()

    def run():
        log = run_deck(folder, deck, [netlist], ENERGY_AT, who)
        return {name: float(value) for name, value in clocked_bench.energy_figures(log, [part])[part].items()}
    return cached(Path(folder).parent / f"{Path(folder).name}.figures", key_of(text, deck), run)


def reset_job(choice: sync2.Choice, netlist: Path, corner: str, folder: Path, who: str) -> dict:
    latches = sync2.latches(choice)
    deck = clocked_bench.reset_deck(CELL, latches)
    text = netlist.read_text()

    def run():
        log = run_deck(folder, deck, [netlist], corner, who)
        return {name: float(value) for name, value in clocked_bench.reset_figures(log, latches).items()}
    return cached(Path(folder).parent / f"{Path(folder).name}.figures", key_of(text, deck, corner), run)


def figures_of(choice: sync2.Choice, done: dict, sites: int) -> Figures:
    """A candidate's figures from its finished jobs; a job that failed leaves its reason."""
    missing = [f"{name}: {value}" for name, value in done.items() if isinstance(value, str)]
    figures = Figures(devices=len(sync2.circuit(choice, 1)), sites=sites, unmeasured="; ".join(missing))
    for corner in CORNERS:
        run = done.get(corner)
        if isinstance(run, dict):
            figures.taus[corner] = run["taus"]
            figures.mtbf_years[corner] = run["mtbf_years"]
            figures.tw[corner] = run["tw"]
            figures.clock_to_output[corner] = run["nominal"]
            figures.setup[corner] = run["setup"]
        reset = done.get(f"reset_{corner}")
        if isinstance(reset, dict):
            figures.reset_a[corner] = reset["reset_a"]
            figures.running_a[corner] = reset["running_a"]
    energy = done.get("energy")
    if isinstance(energy, dict):
        figures.energy_fj, figures.clock_fj = energy["fj"], energy["clock_fj"]
    return figures


def outcome(future) -> dict | str:
    """A job's figures, or the reason a bench could not give them."""
    try:
        return future.result()
    except (metastability.MetastabilityError, SpiceError) as error:
        return str(error)


def study(work: Path, extracted: str, limits: str, jobs: int):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    bounds = bounds_from(limits)
    flop = Path(extracted.format(cell=REFERENCE))
    if not flop.is_file():
        raise SizeError(f"extracted netlist missing: {flop} (run make extract)")

    # draw and extract every candidate first; one that cannot be drawn is a miss
    listed = candidates()
    drawn = {}
    for choice in listed:
        try:
            drawn[choice.tag] = draw_candidate(choice, work / choice.tag, limits)
        except DrawError as error:
            drawn[choice.tag] = str(error)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        reference_jobs = {corner: pool.submit(metastability_job, REFERENCE, flop, corner, work / "reference" / corner)
                          for corner in CORNERS}
        reference_jobs["energy"] = pool.submit(energy_job, "ref", flop, work / "reference" / "energy",
                                               "two dfrtp_1")
        futures = {}
        for choice in listed:
            if isinstance(drawn[choice.tag], str):
                continue
            _, path = drawn[choice.tag]
            folder = work / choice.tag
            futures[choice.tag] = {
                **{corner: pool.submit(metastability_job, CELL, path, corner, folder / corner) for corner in CORNERS},
                "energy": pool.submit(energy_job, "own", path, folder / "energy", choice.tag),
                **{f"reset_{corner}": pool.submit(reset_job, choice, path, corner, folder / f"reset_{corner}",
                                                  f"{choice.tag} reset at {corner}") for corner in CORNERS},
            }
        done = {name: future.result() for name, future in reference_jobs.items()}
        reference = Figures(energy_fj=done["energy"]["fj"], clock_fj=done["energy"]["clock_fj"])
        for corner in CORNERS:
            reference.taus[corner] = done[corner]["taus"]
            reference.mtbf_years[corner] = done[corner]["mtbf_years"]
            reference.tw[corner] = done[corner]["tw"]
            reference.clock_to_output[corner] = done[corner]["nominal"]
            reference.setup[corner] = done[corner]["setup"]

        verdicts = []
        for choice in listed:
            if isinstance(drawn[choice.tag], str):
                figures = Figures(devices=len(sync2.circuit(choice, 1)), undrawn=drawn[choice.tag])
            else:
                results = {name: outcome(future) for name, future in futures[choice.tag].items()}
                figures = figures_of(choice, results, drawn[choice.tag][0])
            verdicts.append(judge(choice, figures, reference, bounds))
    return verdicts, reference, bounds


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------
TABLE_HEAD = ("style", "first n/p um", "loop", "late", "clock", "reset", "fingers", "m1/s1 tt ps", "m1/s1 ss ps",
              "MTBF tt years", "MTBF ss years", "T_w ss ps", "t_cq ss ps", "E fJ", "E held fJ", "E ratio", "reset ratio ss",
              "sites", "result")


def table_rows(verdicts: list[Verdict], winner: Verdict | None) -> list[tuple]:
    rows = []
    for verdict in verdicts:
        choice, figures = verdict.choice, verdict.figures

        def pair(corner):
            taus = figures.taus.get(corner, {})
            if "m1" not in taus or "s1" not in taus:
                return "-"
            return f"{taus['m1'] * 1e12:.1f} / {taus['s1'] * 1e12:.1f}"

        def number(value, form):
            return "-" if value is None or not math.isfinite(value) else format(value, form)

        def edges(figure):
            # rising and falling D at ss, in ps
            found = figure.get("ss", {})
            if not all(edge in found for edge in metastability.EDGES):
                return "-"
            return " / ".join(format(found[edge] * 1e12, ".0f" if found[edge] > 10e-12 else ".1f")
                              for edge in metastability.EDGES)

        if verdict is winner:
            result = "**winner**" + (" (area row missed)" if verdict.misses else "")
        elif verdict.misses:
            result = "misses " + ", ".join(verdict.kinds)
        else:
            result = "passes"
        running = figures.running_a.get("ss")
        ratio = figures.reset_a["ss"] / running if running else None
        rows.append((choice.style, f"{choice.loop_n:.2f} / {choice.loop_p:.2f}", FLAVOUR_TAG[choice.loop_pmos],
                     FLAVOUR_TAG[choice.second_pmos], FLAVOUR_TAG[choice.buffer_pmos], choice.reset,
                     f"{choice.fingers} / {choice.forward} / {choice.clock_fingers}", pair("tt"), pair("ss"),
                     number(figures.mtbf_years.get("tt"), ".2e"), number(figures.mtbf_years.get("ss"), ".2e"),
                     edges(figures.tw), edges(figures.clock_to_output),
                     number(figures.energy_fj, ".1f"), number(figures.clock_fj, ".1f"),
                     number(verdict.energy_ratio, ".3f"), number(ratio, ".2f"),
                     figures.sites or "-", result))
    return rows


def write_table(path: Path, verdicts, reference, bounds, winner, made_by):
    tt, ss = reference.taus["tt"], reference.taus["ss"]
    undrawn = [verdict for verdict in verdicts if verdict.figures.undrawn]
    parts = [f".. Written by python -m dimple_sync size sync2 ({made_by}).", "",
             f"Each candidate is drawn by the clocked recipe, extracted by signoff extract in a folder of its "
             f"own and measured on that netlist. Two dfrtp_1 in series (extracted) have tau "
             f"{tt['m1'] * 1e12:.1f} ps (master) and {tt['s1'] * 1e12:.1f} ps (slave) at tt, "
             f"{ss['m1'] * 1e12:.1f} and {ss['s1'] * 1e12:.1f} ps at ss, an MTBF of "
             f"{reference.mtbf_years['ss']:.3g} years at ss and {reference.energy_fj:.1f} fJ a cycle with D "
             f"toggling ({reference.clock_fj:.1f} fJ with D held) at tt. The filters are {bounds.mtbf_name} "
             f"(at least {bounds.mtbf_min:g} years at tt and ss), {bounds.tau_name} (at most {bounds.tau_max:g} "
             f"at tt and ss), reset current at most {RESET_FACTOR:g} times the largest supply current with "
             f"RESET_B at 1, and {bounds.area_name} ({bounds.sites_max} sites). MTBF counts a rising and a "
             f"falling D, and T_w and t_cq at ss are given for each, rising first. Fingers are those of a "
             f"first-stage feedback gate, a first-stage forward gate and a clock buffer device; the output "
             f"stage and x1 inverter are {FLAVOUR_TAG[HVT]} in every candidate.", "",
             rst_table(TABLE_HEAD, table_rows(verdicts, winner)), ""]
    if undrawn:
        parts += ["Candidates that were not drawn, with the drawer's reason:", ""]
        parts += [f"- {verdict.choice.tag}: {verdict.figures.undrawn}" for verdict in undrawn] + [""]
    unmeasured = [verdict for verdict in verdicts if verdict.figures.unmeasured]
    if unmeasured:
        parts += ["Candidates with a figure missing, with the bench's reason:", ""]
        parts += [f"- {verdict.choice.tag}: {verdict.figures.unmeasured}" for verdict in unmeasured] + [""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(parts))


def record_json(path: Path, verdicts, reference, bounds, winner, made_by):
    out = {"function": FUNCTION, "made_by": made_by, "bounds": asdict(bounds), "reference": asdict(reference),
           "winner": winner.choice.tag if winner else None,
           "candidates": [{"choice": asdict(v.choice), "tag": v.choice.tag, "figures": asdict(v.figures),
                           "tau_ratios": v.tau_ratios, "energy_ratio": v.energy_ratio, "misses": v.misses}
                          for v in verdicts]}
    path.write_text(json.dumps(out, indent=1))


def run(work, extracted, limits, jobs, made_by):
    work = Path(work)
    verdicts, reference, bounds = study(work, extracted, limits, jobs)
    try:
        winner = pick(verdicts)
    except SizeError:
        winner = None
    write_table(work / "sync2.rst", verdicts, reference, bounds, winner, made_by)
    record_json(work / "sync2.json", verdicts, reference, bounds, winner, made_by)
    if winner is None:
        pick(verdicts)
    return verdicts, winner


def write_schematics(choice: sync2.Choice, folder) -> list[Path]:
    """The winner's choice file and the schematics of sync2_1, _2 and _4."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sync2.toml"
    path.write_text("\n".join([
        "# Written by python -m dimple_sync size sync2: the circuit study's winner.",
        "# tools/draw_schematics.py draws sync2_1, _2 and _4 from it.",
        "",
        "[sync2]",
        f'style           = "{choice.style}"',
        f'reset           = "{choice.reset}"',
        f'loop_pmos       = "{choice.loop_pmos}"',
        f'edge_pmos       = "{choice.edge_pmos}"',
        f"loop_n          = {choice.loop_n:.2f}",
        f"loop_p          = {choice.loop_p:.2f}",
        f'late_pmos       = "{choice.late_pmos}"',
        f"fingers         = {choice.fingers}",
        f"forward_fingers = {choice.forward_fingers}",
        f"clock_fingers   = {choice.clock_fingers}",
        f'clock_pmos      = "{choice.clock_pmos}"',
        ""]))
    return [path] + schematics.write_sync2(folder, choice)
