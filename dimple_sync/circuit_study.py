# ============================================================================
# circuit_study.py: circuit study of the two-flop synchroniser
# ============================================================================
from __future__ import annotations

import hashlib
import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from itertools import product
from pathlib import Path

from . import clocked_bench, metastability, schematics, sync2
from . import template as tp
from .area import AreaError, lef_area, read_limits
from .schematics import NFET_W, PFET_MODELS, PFET_W
from .size import SizeError, rst_table, run_deck
from .spice import SpiceError

FUNCTION     = "sync2"
CELL         = f"{tp.LIBRARY}__sync2_1"
REFERENCE    = metastability.FLOP
CORNERS      = ("tt", "ss")
MTBF_AT      = "ss"
ENERGY_AT    = "tt"
RESET_FACTOR = 2.0
WIRING_FROM  = f"{tp.LIBRARY}__c2r_1"
FLAVOUR_TAG  = {"pfet_01v8_hvt": "hvt", "pfet_01v8": "svt"}


# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------
# Loop widths run from the smallest the models bin to the row's full height.
LOOP_WIDTHS = ((0.42, 0.42), (0.42, 0.60), (NFET_W, PFET_W))


def candidates() -> list[sync2.Choice]:
    """The fixed list: latch style, reset, loop and edge PMOS flavours, loop widths."""
    return [sync2.Choice(style=style, reset=reset, loop_pmos=loop, edge_pmos=edge, loop_n=n, loop_p=p)
            for style, reset, loop, edge, (n, p)
            in product(sync2.STYLES, sync2.RESETS, PFET_MODELS[::-1], PFET_MODELS, LOOP_WIDTHS)]


# ----------------------------------------------------------------------------
# Wiring allowance and area from a drawn cell
# ----------------------------------------------------------------------------
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)


def wiring_capacitance(netlist: str, cell: str) -> float:
    """Mean capacitance on the internal nets of an extracted cell, in farads."""
    ports = None
    totals: dict[str, float] = {}
    for line in netlist.splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and len(words) > 1 and words[1] == cell:
            ports = set(words[2:])
            continue
        match = CAPACITOR.match(line)
        if match and ports is not None:
            try:
                value = float(match.group(3))
            except ValueError:
                raise SizeError(f"{cell}: cannot read capacitor line: {line}") from None
            for net in match.group(1, 2):
                if net not in ports:
                    totals[net] = totals.get(net, 0.0) + value
    if ports is None:
        raise SizeError(f"no subcircuit {cell} in its extracted netlist")
    if not totals:
        raise SizeError(f"{cell}: no capacitance on an internal net")
    return sum(totals.values()) / len(totals)


def sites_per_column(lef_path: str, netlist: str, cell: str) -> float:
    """Sites of the drawn cell over its gate columns (the longer device row)."""
    try:
        area = lef_area(lef_path, cell)
    except AreaError as error:
        raise SizeError(str(error)) from error
    sites = round(area / (tp.um(tp.SITE_WIDTH) * tp.um(tp.ROW_HEIGHT)))
    circuit = metastability.read_circuit(netlist, cell)
    counts = [sum(1 for device in circuit.devices if kind in device.model) for kind in ("nfet", "pfet")]
    if not max(counts):
        raise SizeError(f"{cell}: no devices in its extracted netlist")
    return sites / max(counts)


def sites_of(columns: int, ratio: float) -> int:
    return math.ceil(columns * ratio - 1e-9)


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
    mtbf_years: float = math.nan
    tw: float = math.nan
    clock_to_output: float = math.nan
    energy_fj: float = math.nan                        # D toggling
    clock_fj: float = math.nan                         # D held
    reset_a: dict = field(default_factory=dict)        # corner: largest, RESET_B at 0
    running_a: dict = field(default_factory=dict)      # corner: largest, RESET_B at 1
    devices: int = 0
    columns: int = 0
    sites: int = 0
    unmeasured: str = ""                                # why a latch's tau has no figure

    def tau(self, corner: str) -> float:
        taus = self.taus.get(corner)
        return max(taus.values()) if taus else math.nan


@dataclass
class Verdict:
    choice: sync2.Choice
    figures: Figures
    tau_ratios: dict
    energy_ratio: float
    misses: list

    @property
    def passes(self) -> bool:
        return not self.misses


def judge(choice: sync2.Choice, figures: Figures, reference: Figures, bounds: Bounds) -> Verdict:
    ratios = {corner: figures.tau(corner) / reference.tau(corner) for corner in CORNERS}
    misses = []
    if figures.unmeasured:
        misses.append(f"{bounds.tau_name} not measured: {figures.unmeasured}")
    if not figures.mtbf_years >= bounds.mtbf_min:
        misses.append(f"{bounds.mtbf_name} {figures.mtbf_years:.3g} < {bounds.mtbf_min:g} years at {MTBF_AT}")
    for corner in CORNERS:
        if figures.unmeasured and math.isnan(ratios[corner]):
            pass
        elif not ratios[corner] <= bounds.tau_max:
            misses.append(f"{bounds.tau_name} {ratios[corner]:.3f} > {bounds.tau_max:g} at {corner}")
        limit = RESET_FACTOR * figures.running_a[corner]
        if not figures.reset_a[corner] <= limit:
            misses.append(f"reset current {figures.reset_a[corner] * 1e12:.4g} pA > {RESET_FACTOR:g} x "
                          f"{figures.running_a[corner] * 1e12:.4g} pA at {corner}")
    if figures.sites > bounds.sites_max:
        misses.append(f"{bounds.area_name} {figures.sites} sites > {bounds.sites_max}")
    return Verdict(choice, figures, ratios, figures.energy_fj / reference.energy_fj, misses)


def pick(verdicts: list[Verdict]) -> Verdict:
    """Least energy with D toggling among the candidates that pass every filter."""
    if not verdicts:
        raise SizeError("no candidates to pick from")
    eligible = [verdict for verdict in verdicts if verdict.passes]
    if not eligible:
        raise SizeError(f"none of the {len(verdicts)} candidates passes the filters")
    return min(eligible, key=lambda verdict: (verdict.figures.energy_fj, verdict.choice.tag))


# ----------------------------------------------------------------------------
# Runs of one candidate or the reference
# ----------------------------------------------------------------------------
def write_candidate(choice: sync2.Choice, folder: Path, wiring: float) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{CELL}.spice"
    path.write_text(sync2.subckt(CELL, sync2.circuit(choice, 1), wiring))
    return path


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


def metastability_job(cell: str, netlist: Path, corner: str, folder: Path, window: bool) -> dict:
    text = netlist.read_text()

    def run():
        header, vdd = metastability.corner_header(corner)
        setup = metastability.setup_of(cell, text)
        figures = metastability.measure(setup, header, text, vdd, folder, window)
        return {"taus": {name: float(tau) for name, tau in figures.taus.items()},
                "mtbf_years": float(figures.mtbf_years), "tw": float(figures.tw),
                "nominal": float(figures.nominal)}
    # the bench's own source is part of the key, so a change of method measures again
    method = Path(metastability.__file__).read_text()
    return cached(Path(folder).parent / f"{Path(folder).name}.figures", key_of(text, corner, str(window), method),
                  run)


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


def study(work: Path, extracted: str, limits: str, lef: str, jobs: int):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    bounds = bounds_from(limits)
    drawn = Path(extracted.format(cell=WIRING_FROM))
    flop = Path(extracted.format(cell=REFERENCE))
    for path in (drawn, flop):
        if not path.is_file():
            raise SizeError(f"extracted netlist missing: {path} (run make extract)")
    wiring = wiring_capacitance(drawn.read_text(), WIRING_FROM)
    ratio = sites_per_column(lef.format(cell=WIRING_FROM), drawn.read_text(), WIRING_FROM)

    listed = candidates()
    netlists = {choice.tag: write_candidate(choice, work / choice.tag, wiring)
                for choice in listed}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        reference_jobs = {
            "tt": pool.submit(metastability_job, REFERENCE, flop, "tt", work / "reference" / "tt", False),
            "ss": pool.submit(metastability_job, REFERENCE, flop, "ss", work / "reference" / "ss", True),
            "energy": pool.submit(energy_job, "ref", flop, work / "reference" / "energy", "two dfrtp_1"),
        }
        futures = {}
        for choice in listed:
            path = netlists[choice.tag]
            folder = path.parent
            futures[choice.tag] = {
                "ss": pool.submit(metastability_job, CELL, path, "ss", folder / "ss", True),
                "tt": pool.submit(metastability_job, CELL, path, "tt", folder / "tt", False),
                "energy": pool.submit(energy_job, "own", path, folder / "energy", choice.tag),
                **{f"reset_{corner}": pool.submit(reset_job, choice, path, corner, folder / f"reset_{corner}",
                                                  f"{choice.tag} reset at {corner}") for corner in CORNERS},
            }
        reference = Figures()
        done = {name: future.result() for name, future in reference_jobs.items()}
        reference.taus = {corner: done[corner]["taus"] for corner in CORNERS}
        reference.mtbf_years, reference.tw = done["ss"]["mtbf_years"], done["ss"]["tw"]
        reference.clock_to_output = done["ss"]["nominal"]
        reference.energy_fj, reference.clock_fj = done["energy"]["fj"], done["energy"]["clock_fj"]

        verdicts, failed = [], []
        for choice in listed:
            # A latch whose growth the kick cannot fit leaves the candidate
            # unmeasured, which is a miss; any other error stops the study.
            done, unmeasured = {}, []
            try:
                for name, future in futures[choice.tag].items():
                    try:
                        done[name] = future.result()
                    except metastability.MetastabilityError as error:
                        unmeasured.append(f"{name}: {error}")
                        done[name] = {"taus": {}, "mtbf_years": math.nan, "tw": math.nan, "nominal": math.nan}
            except SpiceError as error:
                failed.append(f"{choice.tag}: {error}")
                continue
            fets = sync2.circuit(choice, 1)
            figures = Figures(taus={corner: done[corner]["taus"] for corner in CORNERS},
                              mtbf_years=done["ss"]["mtbf_years"], tw=done["ss"]["tw"],
                              clock_to_output=done["ss"]["nominal"], unmeasured="; ".join(unmeasured),
                              energy_fj=done["energy"]["fj"], clock_fj=done["energy"]["clock_fj"],
                              reset_a={corner: done[f"reset_{corner}"]["reset_a"] for corner in CORNERS},
                              running_a={corner: done[f"reset_{corner}"]["running_a"] for corner in CORNERS},
                              devices=len(fets), columns=sync2.columns(fets))
            figures.sites = sites_of(figures.columns, ratio)
            verdicts.append(judge(choice, figures, reference, bounds))
    if failed:
        raise SizeError("candidates without figures:\n  " + "\n  ".join(failed))
    return verdicts, reference, bounds, wiring, ratio


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------
TABLE_HEAD = ("style", "reset", "loop", "edge", "loop n/p um", "m1 tt", "s1 tt", "m1 ss", "s1 ss",
              "m2/s2 ss", "ratio ss", "MTBF years", "E fJ", "E held fJ", "E ratio", "reset / run pA ss",
              "devices", "sites", "result")


def miss_kinds(misses: list[str]) -> list[str]:
    kinds = ["tau not measured"] if any(" not measured" in miss for miss in misses) else []
    for kind, marker in (("MTBF", "mtbf_"), ("tau", "tau_"), ("reset", "reset current"), ("area", "area_")):
        if any(miss.startswith(marker) and " not measured" not in miss for miss in misses):
            kinds.append(kind)
    return kinds


def table_rows(verdicts: list[Verdict], winner: Verdict | None) -> list[tuple]:
    rows = []
    for verdict in verdicts:
        choice, figures = verdict.choice, verdict.figures
        tt, ss = figures.taus["tt"], figures.taus["ss"]

        def ps(taus, name, digits=1):
            return f"{taus[name] * 1e12:.{digits}f}" if name in taus else "-"
        if verdict is winner:
            result = "**winner**"
        elif verdict.misses:
            result = "misses " + ", ".join(miss_kinds(verdict.misses))
        else:
            result = "passes"
        rows.append((choice.style, choice.reset, FLAVOUR_TAG[choice.loop_pmos], FLAVOUR_TAG[choice.edge_pmos],
                     f"{choice.loop_n:.2f}/{choice.loop_p:.2f}",
                     ps(tt, "m1"), ps(tt, "s1"), ps(ss, "m1"), ps(ss, "s1"),
                     f"{ps(ss, 'm2', 0)}/{ps(ss, 's2', 0)}", f"{verdict.tau_ratios['ss']:.3f}",
                     f"{figures.mtbf_years:.2e}", f"{figures.energy_fj:.1f}", f"{figures.clock_fj:.1f}",
                     f"{verdict.energy_ratio:.3f}",
                     f"{figures.reset_a['ss'] * 1e12:.0f} / {figures.running_a['ss'] * 1e12:.0f}",
                     figures.devices, figures.sites, result))
    return rows


def write_table(path: Path, verdicts, reference, bounds, wiring, ratio, winner, made_by):
    tt, ss = reference.taus["tt"], reference.taus["ss"]
    parts = [f".. Written by python -m dimple_sync size sync2 ({made_by}).", "",
             f"Two dfrtp_1 in series (extracted) have tau {tt['m1'] * 1e12:.1f} ps (master) and "
             f"{tt['s1'] * 1e12:.1f} ps (slave) at tt, {ss['m1'] * 1e12:.1f} and {ss['s1'] * 1e12:.1f} ps at ss, "
             f"an MTBF of {reference.mtbf_years:.3g} years at ss and {reference.energy_fj:.1f} fJ a cycle with D "
             f"toggling ({reference.clock_fj:.1f} fJ with D held) at tt. Each candidate carries "
             f"{wiring * 1e15:.3f} fF of wiring on every internal net and is counted at {ratio:.3f} sites a "
             f"gate column, both from the drawn c2r_1. The filters are {bounds.mtbf_name} (at least "
             f"{bounds.mtbf_min:g} years at ss), {bounds.tau_name} (at most {bounds.tau_max:g} at tt and ss), "
             f"reset current at most {RESET_FACTOR:g} times the largest supply current with RESET_B at 1, and "
             f"{bounds.area_name} ({bounds.sites_max} sites).", "",
             rst_table(TABLE_HEAD, table_rows(verdicts, winner)), ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(parts))


def record_json(path: Path, verdicts, reference, bounds, wiring, ratio, winner, made_by):
    out = {"function": FUNCTION, "made_by": made_by, "wiring_f": wiring, "sites_per_column": ratio,
           "bounds": asdict(bounds), "reference": asdict(reference),
           "winner": winner.choice.tag if winner else None,
           "candidates": [{"choice": asdict(v.choice), "tag": v.choice.tag, "figures": asdict(v.figures),
                           "tau_ratios": v.tau_ratios, "energy_ratio": v.energy_ratio, "misses": v.misses}
                          for v in verdicts]}
    path.write_text(json.dumps(out, indent=1))


def run(work, extracted, limits, lef, jobs, made_by):
    work = Path(work)
    verdicts, reference, bounds, wiring, ratio = study(work, extracted, limits, lef, jobs)
    try:
        winner = pick(verdicts)
    except SizeError:
        winner = None
    write_table(work / "sync2.rst", verdicts, reference, bounds, wiring, ratio, winner, made_by)
    record_json(work / "sync2.json", verdicts, reference, bounds, wiring, ratio, winner, made_by)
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
        f'style     = "{choice.style}"',
        f'reset     = "{choice.reset}"',
        f'loop_pmos = "{choice.loop_pmos}"',
        f'edge_pmos = "{choice.edge_pmos}"',
        f"loop_n    = {choice.loop_n:.2f}",
        f"loop_p    = {choice.loop_p:.2f}",
        ""]))
    return [path] + schematics.write_sync2(folder, choice)
