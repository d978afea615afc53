# ============================================================================
# test_energy_bench.py: energy bench, its generator, C V^2 and a failed measure
# ============================================================================
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from dimple_sync.__main__ import main
from dimple_sync.characterise import CharacteriseError, corners
from dimple_sync import size
from dimple_sync.energy_bench import ENTRIES, deck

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
MEASURE   = re.compile(r"^\.meas\s+tran\s+(\w+)", re.MULTILINE)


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


# ----------------------------------------------------------------------------
# The sizing study's one-cell run against the whole bench
# ----------------------------------------------------------------------------
# A second simulation: the study simulates the drawn c2_1 and c2r_4 alone,
# each in its own deck, where the bench holds all 24 cells in one transient.
@pytest.mark.parametrize("cell", ["c2_1", "c2r_4"])
def test_study_figures_agree_with_the_bench(cell, runs, tmp_path):
    base = values(runs["base"])
    netlist = EXTRACTED / f"sky130_ds_sc_7t__{cell}.spice"
    fj, leak, rise, fall, charge = size.measure(tmp_path, cell, "own", [netlist], "tt", cell)
    assert fj == pytest.approx(base[f"{cell}_fj"], rel=0.02)
    assert leak == pytest.approx(base[f"{cell}_i_leak"], rel=0.02)
    assert rise == pytest.approx(base[f"{cell}_rise_ps"], rel=0.02)
    assert fall == pytest.approx(base[f"{cell}_fall_ps"], rel=0.02)
    assert charge == pytest.approx(base[f"{cell}_q_a"], rel=0.02)


# ----------------------------------------------------------------------------
# Generated deck
# ----------------------------------------------------------------------------
def measure_names(text):
    return set(MEASURE.findall(text))


def statements(text):
    lines = (" ".join(line.split()) for line in text.splitlines())
    return {line for line in lines if line and not line.startswith("*")}


def test_committed_bench_is_generated():
    assert DECK.read_text() == deck(ENTRIES)


def test_command_writes_the_bench(tmp_path):
    out = tmp_path / "energy.sp"
    main(["energy-bench", "--out", str(out)])
    assert out.read_text() == DECK.read_text()


def test_library_cell_alone():
    text = deck([("c2", 1)], parts=("own",))
    names = measure_names(text)
    assert {"c2_1_fj", "c2_1_rise_ps", "c2_1_fall_ps", "c2_1_i_leak"} <= names
    assert all(name.startswith("c2_1_") and "ratio" not in name for name in names)
    assert "sky130_fd_sc_hd" not in "".join(line for line in text.splitlines() if line.startswith("X"))


def test_kit_construct_alone():
    names = measure_names(deck([("c2", 1)], parts=("ref",)))
    assert {"ref_c2_1_fj", "ref_c2_1_rise_ps", "ref_c2_1_fall_ps", "ref_c2_1_i_leak"} <= names
    assert all(name.startswith("ref_c2_1_") and "ratio" not in name for name in names)


def test_ratios_need_both_parts():
    own = measure_names(deck(ENTRIES, parts=("own",)))
    kit = measure_names(deck(ENTRIES, parts=("ref",)))
    ratios = {f"{function}_{drive}_{kind}" for function, drive in ENTRIES for kind in ("ratio", "delay_ratio")}
    assert measure_names(deck(ENTRIES)) == own | kit | ratios


@pytest.mark.parametrize("parts", [("own",), ("ref",), ("own", "ref")])
def test_one_cell_keeps_the_bench_lines(parts):
    assert statements(deck([("c2r", 2)], parts)) <= statements(DECK.read_text())


@pytest.mark.parametrize("entries, named", [
    ([("nand", 1)], "unknown function 'nand'"),
    ([("inv", 3)], "unknown drive 3"),
    ([("c2", 1), ("c2", 1)], "c2_1 is listed twice"),
    ([], "no cells"),
])
def test_bad_entries_raise(entries, named):
    with pytest.raises(ValueError, match=re.escape(named)):
        deck(entries)


@pytest.mark.parametrize("parts", [("own", "kit"), ("both",), ()])
def test_bad_parts_raise(parts):
    with pytest.raises(ValueError, match="part"):
        deck([("inv", 1)], parts)
