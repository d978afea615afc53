# ============================================================================
# test_energy_bench.py: energy bench against C V^2 and a failed measure
# ============================================================================
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from dimple_sync.characterise import CharacteriseError, corners

ROOT      = Path(__file__).resolve().parent.parent
DECK      = ROOT / "benches" / "energy.sp"
EXTRACTED = ROOT / "build" / "extracted"

VDD  = 1.8
LOAD = 5e-15

# The known load is 50 fF, because inv_1 needs about 5 ns to charge 200 fF,
# which is all the window leaves it.
BIG = 50e-15

CELLS = ("inv_1", "inv_2", "inv_4", "buf_1", "buf_2", "buf_4", "c2_1", "c2_2", "c2_4", "c2r_1", "c2r_2", "c2r_4")

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
PRINTED   = re.compile(r"^(\w+)\s+=\s+(\S+)", re.MULTILINE)
FAILED    = re.compile(r"^\s*\.meas\s+tran\s+(\w+)\s.*failed!$", re.MULTILINE)
ERROR     = re.compile(r"^Error.*$", re.MULTILINE)


class BenchFailed(Exception):
    pass


@dataclass
class Run:
    figures: dict
    failed: list
    log: str


def values(run):
    if run.failed:
        raise BenchFailed(f"no figure from: {', '.join(run.failed)}")
    return run.figures


# ----------------------------------------------------------------------------
# Deck variants
# ----------------------------------------------------------------------------
def substitute(text, pattern, replacement):
    changed, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    assert count == 1, f"{pattern!r} matched {count} times in {DECK.name}"
    return changed


def big_loads(text):
    text = substitute(text, r"^(Cinv_1\s+y_inv_1\s+0\s+)\{load\}$", rf"\g<1>{BIG}")
    return substitute(text, r"^\.end$", f"Cinput_inv_2  a_inv_2  0  {BIG}\n.end")


def uncrossed_threshold(text):
    return substitute(text, r"^(\.meas tran\s+inv_1_fall\s.*targ v\(dy_inv_1\) val=)'vdd/2'",
                      r"\g<1>'2*vdd'")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def header():
    try:
        models = corners.model_header(corners.corner("tt"))
    except CharacteriseError as error:
        pytest.fail(f"the tt models cannot be included: {error}")
    return models.splitlines() + [".temp 25", f".param vdd={VDD}", ".include cells.spice"]


def netlists(text):
    cells = sorted({line.split()[-1] for line in text.splitlines() if line.startswith("X")})
    paths = [EXTRACTED / f"{cell}.spice" for cell in cells]
    missing = [path.name for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"extracted netlists missing from {EXTRACTED}: {', '.join(missing)}; "
                    f"run signoff extract signoff/library.toml for them")
    return "".join(path.read_text() for path in paths)


def start(folder, text, lines, cells):
    folder.mkdir()
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "cells.spice").write_text(cells)
    title, body = text.split("\n", 1)
    (folder / "run.sp").write_text("\n".join([title, *lines, body]))
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


def finish(process):
    log, _ = process.communicate(timeout=600)
    assert process.returncode == 0, log
    figures, failed = {}, FAILED.findall(log) + ERROR.findall(log)
    for name, value in PRINTED.findall(log):
        try:
            figures[name] = float(value)
        except ValueError:
            failed.append(name)
    return Run(figures, failed, log)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = DECK.read_text()
    lines, cells = header(), netlists(text)
    variants = {"base": text, "big_loads": big_loads(text), "uncrossed": uncrossed_threshold(text)}
    folder = tmp_path_factory.mktemp("energy")
    started = {name: start(folder / name, deck, lines, cells) for name, deck in variants.items()}
    return {name: finish(process) for name, process in started.items()}


# ----------------------------------------------------------------------------
# Energy against C V^2
# ----------------------------------------------------------------------------
def test_output_load_adds_c_v_squared(runs):
    base = values(runs["base"])
    big = values(runs["big_loads"])
    expected = base["inv_1_fj"] + (BIG - LOAD) * VDD**2 * 1e15
    assert big["inv_1_fj"] == pytest.approx(expected, rel=0.01)


def test_input_load_adds_c_v_squared(runs):
    base = values(runs["base"])
    big = values(runs["big_loads"])
    expected = base["inv_2_fj"] + BIG * VDD**2 * 1e15
    assert big["inv_2_fj"] == pytest.approx(expected, rel=0.002)


def test_other_devices_do_not_see_the_loads(runs):
    base = values(runs["base"])
    big = values(runs["big_loads"])
    for name in ("ref_inv_1_fj", "ref_inv_2_fj", "inv_4_fj", "c2_1_fj", "inv_1_delay_ratio"):
        assert big[name] == pytest.approx(base[name], rel=0.002), name


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def test_ratios_are_exactly_the_rows(runs):
    base = values(runs["base"])
    ratios = {name for name in base if name.endswith("_ratio")}
    assert ratios == {f"{cell}_{kind}" for cell in CELLS for kind in ("ratio", "delay_ratio")}


def test_ratios_follow_their_figures(runs):
    base = values(runs["base"])
    larger = set()
    for cell in CELLS:
        assert base[f"{cell}_ratio"] == pytest.approx(base[f"{cell}_fj"] / base[f"ref_{cell}_fj"], rel=1e-4)
        edges = {edge: base[f"{cell}_{edge}_ps"] / base[f"ref_{cell}_{edge}_ps"] for edge in ("rise", "fall")}
        assert base[f"{cell}_delay_ratio"] == pytest.approx(max(edges.values()), rel=1e-4)
        larger.add(max(edges, key=edges.get))

    # the larger ratio is the rise for some cells and the fall for others at tt
    assert larger == {"rise", "fall"}


def test_uncrossed_threshold_fails_the_run(runs):
    run = runs["uncrossed"]
    with pytest.raises(BenchFailed, match="inv_1_fall"):
        values(run)
    for name in ("inv_1_fall", "inv_1_fall_ps", "inv_1_delay_ratio"):
        assert name in run.failed
        assert name not in run.figures
    assert "inv_1_fj" in run.figures
