# ============================================================================
# test_reset_bench.py: c2r supply current in reset against its rows
# ============================================================================
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from dimple_sync.characterise import CharacteriseError, corners

ROOT      = Path(__file__).resolve().parent.parent
DECK      = ROOT / "benches" / "reset.sp"
EXTRACTED = ROOT / "build" / "extracted"
LIBERTY   = ROOT / "lib" / "sky130_ds_sc_7t__tt_025C_1v80.lib"

STATES    = ("00", "01", "10", "11")
DRIVES    = (1, 2, 4)
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
PRINTED   = re.compile(r"^(\w+)\s+=\s+(\S+)", re.MULTILINE)
FAILED    = re.compile(r"^\s*\.?meas\w*\s+tran\s+(\w+)\s.*failed!$|^Error.*$", re.MULTILINE | re.IGNORECASE)


def limits():
    with open(ROOT / "signoff" / "library.toml", "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    found = {row["figure"]: row["max"] for row in rows if row["figure"].startswith("reset.")}
    assert set(found) == {f"reset.c2r_{drive}_reset_pa" for drive in DRIVES}
    return found


def cells_text(text, cut=None):
    names = sorted({line.split()[-1] for line in text.splitlines() if line.startswith("X")})
    parts = []
    for name in names:
        path = EXTRACTED / f"{name}.spice"
        if not path.is_file():
            pytest.fail(f"{path} is missing; run signoff extract signoff/library.toml")
        body = path.read_text()
        parts.append(body[: len(body) // 2] if name == cut else body)
    return "".join(parts)


def run(folder, corner_name, text=None, cut=None):
    """Figures of one run, and the names of the measures that failed."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    try:
        corner = corners.corner(corner_name)
        header = corners.model_header(corner)
    except CharacteriseError as error:
        pytest.fail(f"the {corner_name} models cannot be included: {error}")
    text = text or DECK.read_text()
    folder.mkdir()
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "cells.spice").write_text(cells_text(text, cut))
    title, body = text.split("\n", 1)
    lines = [title, header, f".temp {corner.temp}", f".param vdd={corner.vdd}", ".include cells.spice", body]
    (folder / "run.sp").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    figures = {}
    for name, value in PRINTED.findall(log):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    failed = FAILED.findall(log)
    if result.returncode != 0:
        failed.append(f"ngspice exit {result.returncode}")
    return figures, failed


def with_leak(text, ohms):
    """A resistor from the supply of the c2r_1 copy in state 00 to ground."""
    changed, count = re.subn(r"^\.end$", f"Rleak  p_c2r_1_00  0  {ohms:.6e}\n.end", text, flags=re.MULTILINE)
    assert count == 1
    return changed


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reset")
    return {name: run(folder / name, name) for name in ("tt", "ss")}


# ----------------------------------------------------------------------------
# Every state at leakage level
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("corner_name", ["tt", "ss"])
def test_every_state_within_the_row(clean, corner_name):
    figures, failed = clean[corner_name]
    assert not failed
    for figure, bound in limits().items():
        name = figure.split(".", 1)[1]
        drive = name.split("_")[1]
        states = [figures[f"c2r_{drive}_reset_{state}_pa"] for state in STATES]
        assert all(0 < value <= bound for value in states), (name, states)
        assert figures[name] == pytest.approx(max(states), rel=1e-4)


def test_largest_state_in_both_orders(tmp_path):
    # the state 11 copy is the highest at tt; raised in 00 instead, the figure follows
    figures, _ = run(tmp_path / "raised", "tt", with_leak(DECK.read_text(), 1.8 / 20e-12))
    assert figures["c2r_1_reset_00_pa"] > figures["c2r_1_reset_11_pa"]
    assert figures["c2r_1_reset_pa"] == pytest.approx(figures["c2r_1_reset_00_pa"], rel=1e-4)


def test_state_00_matches_the_liberty_leakage(clean):
    """Second simulation: the characteriser's leakage of the same state over VDD."""
    text = LIBERTY.read_text()
    cell = re.search(r'cell \("sky130_ds_sc_7t__c2r_1"\)(.*?)\n    }', text, re.DOTALL)
    assert cell, "c2r_1 is not in the tt Liberty"
    value = re.search(r'value : (\S+);\s*when : "!A&!B&!RESET_B&!Q";', cell.group(1))
    assert value, "no leakage state !A&!B&!RESET_B&!Q"
    expected_pa = float(value.group(1)) * 1e-9 / 1.8 * 1e12
    figures, _ = clean["tt"]
    assert figures["c2r_1_reset_00_pa"] == pytest.approx(expected_pa, rel=0.05)


# ----------------------------------------------------------------------------
# A path just past the row and just inside it
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("share,inside", [(1.05, False), (0.9, True)])
def test_planted_path_against_the_row(tmp_path, share, inside):
    bound = limits()["reset.c2r_1_reset_pa"]
    ohms = 1.8 / (share * bound * 1e-12)
    figures, failed = run(tmp_path / "leak", "tt", with_leak(DECK.read_text(), ohms))
    assert not failed
    assert (figures["c2r_1_reset_pa"] <= bound) == inside
    assert figures["c2r_1_reset_00_pa"] == pytest.approx(share * bound + figures["c2r_1_reset_01_pa"], rel=0.02)


def test_garbled_netlist_fails_the_run(tmp_path):
    figures, failed = run(tmp_path / "cut", "tt", cut="sky130_ds_sc_7t__c2r_4")
    assert failed
    assert "c2r_4_reset_pa" not in figures
