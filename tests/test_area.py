# ============================================================================
# test_area.py: LEF areas against the area rows
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

from dimple_sync import area
from dimple_sync import template as tp
from dimple_sync.cells import CELLS

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases" / "area"
LIMITS = CASES / "limits.toml"
INV_1  = f"{tp.LIBRARY}__inv_1"


def run_area(*args):
    return subprocess.run([sys.executable, "-m", "dimple_sync", "area", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


# ----------------------------------------------------------------------------
# Bound
# ----------------------------------------------------------------------------
def test_area_at_the_bound_is_met():
    [(cell, name, measured, bound, met)] = area.check([INV_1], str(CASES / "inv_1_bound.lef"), LIMITS)
    assert (cell, name, bound) == (INV_1, "area_inv_1", 3.2844)
    assert measured == pytest.approx(3.2844, abs=1e-9)
    assert met

    result = run_area(INV_1, "--lef", CASES / "inv_1_bound.lef", "--limits", LIMITS)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "NOT MET" not in result.stdout


def test_area_past_the_bound_is_not_met():
    [(_, _, measured, bound, met)] = area.check([INV_1], str(CASES / "inv_1_wide.lef"), LIMITS)
    assert measured == pytest.approx(1.385 * 2.38, abs=1e-9)
    assert measured > bound
    assert not met

    result = run_area(INV_1, "--lef", CASES / "inv_1_wide.lef", "--limits", LIMITS)
    assert result.returncode != 0
    assert "NOT MET" in result.stdout


def test_stretch_rows_are_not_bounds():
    rows = area.area_rows(LIMITS)
    assert rows == {INV_1: ("area_inv_1", 3.2844)}


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------
def test_missing_lef(tmp_path):
    path = tmp_path / f"{INV_1}.lef"
    with pytest.raises(area.AreaError) as error:
        area.check([INV_1], str(path), LIMITS)
    assert INV_1 in str(error.value)
    assert "cannot read" in str(error.value)


def test_lef_not_utf8(tmp_path):
    path = tmp_path / f"{INV_1}.lef"
    path.write_bytes(b"MACRO sky130_ds_sc_7t__inv_1\n\xff\xfe\nEND sky130_ds_sc_7t__inv_1\n")
    with pytest.raises(area.AreaError) as error:
        area.check([INV_1], str(path), LIMITS)
    assert INV_1 in str(error.value)


@pytest.mark.parametrize("lef,words", [
    ("inv_1_garbled_size.lef", "unreadable SIZE line"),
    ("inv_1_no_size.lef",      "0 SIZE lines"),
])
def test_bad_lef(lef, words):
    with pytest.raises(area.AreaError) as error:
        area.check([INV_1], str(CASES / lef), LIMITS)
    assert INV_1 in str(error.value)
    assert words in str(error.value)


def test_bad_lef_stops_the_command():
    result = run_area(INV_1, "--lef", CASES / "inv_1_garbled_size.lef", "--limits", LIMITS)
    assert result.returncode != 0
    assert INV_1 in result.stderr


def test_limits_without_the_row():
    with pytest.raises(area.AreaError) as error:
        area.check([INV_1], str(CASES / "inv_1_bound.lef"), CASES / "limits_without_inv_1.toml")
    assert INV_1 in str(error.value)
    assert "no area row" in str(error.value)


@pytest.mark.parametrize("kind", ["garbled", "missing", "not_utf8"])
def test_unreadable_limits(kind, tmp_path):
    path = CASES / "garbled_limits.toml" if kind == "garbled" else tmp_path / "limits.toml"
    if kind == "not_utf8":
        path.write_bytes(b"\xff\xfe[[spec]]\n")
    with pytest.raises(area.AreaError) as error:
        area.check([INV_1], str(CASES / "inv_1_bound.lef"), path)
    assert str(path) in str(error.value)
    assert "cannot read" in str(error.value)


# ----------------------------------------------------------------------------
# Cells of the library
# ----------------------------------------------------------------------------
def test_inv_1_by_hand():
    sites = 3
    assert sites * tp.um(tp.SITE_WIDTH) * tp.um(tp.ROW_HEIGHT) == pytest.approx(3.2844, abs=1e-9)
    measured = area.lef_area(ROOT / "lef" / f"{INV_1}.lef", INV_1)
    assert measured == pytest.approx(3.2844, abs=1e-9)


def test_library_misses_only_listed_rows():
    results = area.check(CELLS, str(ROOT / "lef" / "{cell}.lef"), ROOT / "signoff" / "library.limits.toml")
    assert [cell for cell, *_ in results] == CELLS
    misses = area.listed_misses(ROOT / "signoff" / "pending")
    failing = {name for _, name, _, _, met in results if not met}
    assert failing == misses & {name for _, name, *_ in results}

    result = run_area()
    assert result.returncode == 0, result.stdout + result.stderr


# ----------------------------------------------------------------------------
# Misses listed in signoff/pending
# ----------------------------------------------------------------------------
def test_listed_miss_passes_the_command():
    result = run_area(INV_1, "--lef", CASES / "inv_1_wide.lef", "--limits", LIMITS,
                      "--pending", CASES / "pending_inv_1_miss")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "NOT MET, listed in signoff/pending" in result.stdout


def test_tool_row_excuses_no_miss():
    assert area.listed_misses(CASES / "pending_inv_1_tool") == set()
    result = run_area(INV_1, "--lef", CASES / "inv_1_wide.lef", "--limits", LIMITS,
                      "--pending", CASES / "pending_inv_1_tool")
    assert result.returncode != 0
    assert "NOT MET" in result.stdout


def test_listed_row_that_is_met_fails():
    result = run_area(INV_1, "--lef", CASES / "inv_1_bound.lef", "--limits", LIMITS,
                      "--pending", CASES / "pending_inv_1_miss")
    assert result.returncode != 0
    assert "listed in" in result.stderr and "area_inv_1" in result.stderr


def test_judge_in_both_orders():
    met = (INV_1, "area_inv_1", 3.0, 3.2844, True)
    missed = ("sky130_ds_sc_7t__buf_1", "area_buf_1", 4.3792, 3.7536, False)
    for results in ([met, missed], [missed, met]):
        assert area.judge(results, set()) == (["area_buf_1"], [])
        assert area.judge(results, {"area_buf_1"}) == ([], [])
        assert area.judge(results, {"area_buf_1", "area_inv_1"}) == ([], ["area_inv_1"])


@pytest.mark.parametrize("name", ["pending_garbled", "no_such_pending"])
def test_unreadable_pending_stops_the_command(name):
    result = run_area(INV_1, "--lef", CASES / "inv_1_bound.lef", "--limits", LIMITS,
                      "--pending", CASES / name)
    assert result.returncode != 0
    assert name in result.stderr
