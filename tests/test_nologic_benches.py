# ============================================================================
# test_nologic_benches.py: tap and fill benches against known faults
# ============================================================================
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from dimple_sync.characterise import CharacteriseError, corners

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases" / "nologic"
FILL_DECK = ROOT / "benches" / "fill.sp"
TAP_BENCH = ROOT / "benches" / "tap.py"
PATCH     = ROOT / "tests" / "faults" / "tap_1_no_ntap.patch"
EXTRACTED = ROOT / "build" / "extracted"

LIBRARY   = "sky130_ds_sc_7t"
TAP       = f"{LIBRARY}__tap_1"
NEIGHBOUR = f"{LIBRARY}__inv_1"
FILLS     = [f"{LIBRARY}__fill_{sites}" for sites in (1, 2, 4, 8)]
VDD       = 1.8

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
PRINTED   = re.compile(r"(?m)^(\w+)\s*=\s*(\S+)\s*$")
ERROR     = re.compile(r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Unable to open input file|"
                       r"^Too (few|many) parameters for subcircuit")


def limits(bench):
    """{figure: max} of the binding rows that read this bench."""
    with open(ROOT / "signoff" / "library.toml", "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    found = {row["figure"].split(".", 1)[1]: row["max"] for row in rows
             if row.get("figure", "").startswith(f"{bench}.") and not row.get("stretch")}
    assert found, f"signoff/library.toml has no binding row on bench {bench}"
    return found


def passes(figures, bounds):
    return all(name in figures and 0 <= figures[name] <= bound for name, bound in bounds.items())


def header(folder):
    try:
        models = corners.model_header(corners.corner("tt"))
    except CharacteriseError as error:
        pytest.fail(f"the tt models cannot be included: {error}")
    path = folder / "header.spice"
    path.write_text(f"{models}\n.temp 25\n.param vdd={VDD}\n")
    return path


def read_figures(text):
    figures = {}
    for name, value in PRINTED.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            figures[name] = float("nan")
    return figures


# ----------------------------------------------------------------------------
# Fill bench
# ----------------------------------------------------------------------------
def extracted_fills():
    paths = {cell: EXTRACTED / f"{cell}.spice" for cell in FILLS}
    missing = [path.name for path in paths.values() if not path.is_file()]
    if missing:
        pytest.fail(f"extracted netlists missing from {EXTRACTED}: {', '.join(missing)}; "
                    f"run signoff extract signoff/library.toml for them")
    return {cell: path.read_text() for cell, path in paths.items()}


def run_fill(folder, **cases):
    """Figures of the fill deck, or None where signoff would void the run."""
    cells = extracted_fills()
    for cell, case in cases.items():
        cells[f"{LIBRARY}__{cell}"] = (CASES / case).read_text()
    folder.mkdir()
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "cells.spice").write_text("\n".join(cells.values()))
    title, body = FILL_DECK.read_text().split("\n", 1)
    models = header(folder).read_text()
    (folder / "run.sp").write_text("\n".join([title, models, ".include cells.spice", body]))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    if done.returncode != 0 or ERROR.search(log):
        return None
    return read_figures(log)


def test_built_fills_pass(tmp_path):
    figures = run_fill(tmp_path / "built")
    assert figures is not None
    assert passes(figures, limits("fill")), figures


def test_fill_current_is_v_over_r(tmp_path):
    figures = run_fill(tmp_path / "resistor", fill_1="fill_1_3t6_ohm.spice")
    assert figures is not None
    assert figures["fill_1_pa"] == pytest.approx(VDD / 3.6e12 * 1e12, rel=0.01)
    assert passes(figures, limits("fill"))


def test_fill_just_past_limit_fails(tmp_path):
    figures = run_fill(tmp_path / "past", fill_2="fill_2_1t7_ohm.spice")
    assert figures is not None
    assert figures["fill_2_pa"] == pytest.approx(VDD / 1.7e12 * 1e12, rel=0.01)
    assert limits("fill")["fill_2_pa"] < figures["fill_2_pa"]
    assert not passes(figures, limits("fill"))


def test_garbled_fill_netlist_fails(tmp_path):
    figures = run_fill(tmp_path / "garbled", fill_4="fill_4_garbled.spice")
    assert figures is None or not passes(figures, limits("fill"))


# ----------------------------------------------------------------------------
# Tap bench
# ----------------------------------------------------------------------------
def run_tap(folder, gds, netlist=EXTRACTED / f"{TAP}.spice"):
    folder.mkdir()
    done = subprocess.run([sys.executable, str(TAP_BENCH), "--gds", str(gds), "--work", str(folder),
                           "--header", str(header(folder)), "--netlist", str(netlist)],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    return done.returncode, read_figures(done.stdout), done.stdout + done.stderr


def build_faulty(folder):
    for item in ("dimple_sync", "schematics"):
        shutil.copytree(ROOT / item, folder / item, ignore=shutil.ignore_patterns("__pycache__"))
    with open(PATCH) as patch:
        subprocess.run(["patch", "-p1"], stdin=patch, cwd=folder, check=True, capture_output=True)
    for step in ("netlist", "layout", "views"):
        done = subprocess.run([sys.executable, "-m", "dimple_sync", step, TAP, NEIGHBOUR], cwd=folder,
                              capture_output=True, text=True, timeout=300)
        assert done.returncode == 0, done.stdout + done.stderr
    return folder / "build"


def test_tap_bench_passes_on_built_cells(tmp_path):
    code, figures, log = run_tap(tmp_path / "built", ROOT / "build" / "gds")
    assert code == 0, log
    assert passes(figures, limits("tap")), log


def test_tap_bench_fails_without_ntap(tmp_path):
    build = build_faulty(tmp_path / "copy")
    drawn = (build / "mag" / f"{TAP}.mag").read_text()
    assert "<< psubdiffcont >>" in drawn
    assert "<< nsubdiffcont >>" not in drawn

    code, figures, log = run_tap(tmp_path / "faulty", build / "gds")
    assert code != 0 or not passes(figures, limits("tap")), log
    if code == 0:
        assert figures["vpb_drop_mv"] > limits("tap")["vpb_drop_mv"]


def test_tap_bench_fails_without_gds(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    code, figures, log = run_tap(tmp_path / "run", empty)
    assert code != 0
    assert not figures, log


def test_tap_bench_fails_on_truncated_gds(tmp_path):
    built = ROOT / "build" / "gds"
    cut = tmp_path / "gds"
    cut.mkdir()
    shutil.copy(built / f"{NEIGHBOUR}.gds", cut)
    (cut / f"{TAP}.gds").write_bytes((built / f"{TAP}.gds").read_bytes()[:300])
    code, figures, log = run_tap(tmp_path / "run", cut)
    assert code != 0
    assert not figures, log


def test_tap_bench_fails_on_garbled_netlist(tmp_path):
    code, figures, log = run_tap(tmp_path / "run", ROOT / "build" / "gds", CASES / "tap_1_garbled.spice")
    assert code != 0
    assert not figures, log


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().lower().startswith("deliberate test bug")
