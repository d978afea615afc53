# ============================================================================
# test_fault_build.py: a pin swap builds through signoff extract
# ============================================================================
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "sky130_ds_sc_7t__c2_1"
COPIED = ("dimple_sync", "schematics", "signoff", "lef", "Makefile", "pyproject.toml")


def build(folder):
    for step in ("netlist", "layout"):
        subprocess.run([sys.executable, "-m", "dimple_sync", step, CELL], cwd=folder, check=True,
                       capture_output=True, timeout=300)
    result = subprocess.run(["signoff", "extract", "signoff/library.toml", CELL], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    extracted = os.path.join(folder, "build", "extracted", f"{CELL}.spice")
    assert os.path.isfile(extracted)
    return extracted


def pin_labels(folder):
    with open(os.path.join(folder, "build", "mag", f"{CELL}.mag")) as handle:
        text = handle.read()
    return {match.group(5): tuple(int(v) for v in match.group(1, 2, 3, 4))
            for match in re.finditer(r"flabel locali s (\S+) (\S+) (\S+) (\S+) .* (\S+)\n", text)}


def gate_nets(extracted):
    with open(extracted) as handle:
        lines = [line.split() for line in handle if line.startswith("X")]
    return sorted(words[2] for words in lines if "nfet" in " ".join(words))


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    folders = {}
    for name in ("clean", "swapped"):
        folder = str(tmp_path_factory.mktemp(name))
        for item in COPIED:
            source = os.path.join(ROOT, item)
            target = os.path.join(folder, item)
            if os.path.isdir(source):
                shutil.copytree(source, target, ignore=shutil.ignore_patterns("__pycache__"))
            else:
                shutil.copy(source, target)
        if name == "swapped":
            with open(os.path.join(ROOT, "tests", "faults", "c2_1_ab_swap.patch")) as patch:
                subprocess.run(["patch", "-p1"], stdin=patch, cwd=folder, check=True, capture_output=True)
        folders[name] = (folder, build(folder))
    return folders


def test_swapped_labels_move(builds):
    clean = pin_labels(builds["clean"][0])
    swapped = pin_labels(builds["swapped"][0])
    assert swapped["A"] == clean["B"]
    assert swapped["B"] == clean["A"]
    assert swapped["Q"] == clean["Q"]


def test_swapped_cell_extracts_same_devices(builds):
    assert gate_nets(builds["clean"][1]) == gate_nets(builds["swapped"][1])


def test_patch_says_it_is_a_test_bug():
    with open(os.path.join(ROOT, "tests", "faults", "c2_1_ab_swap.patch")) as handle:
        first = handle.readline()
    assert first.lower().startswith("deliberate test bug")
