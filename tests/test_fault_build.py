# ============================================================================
# test_fault_build.py: pin swaps build through signoff extract
# ============================================================================
import os
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COPIED = ("dimple_sync", "schematics", "signoff", "lef", "Makefile", "pyproject.toml")

# patch, cell and the two pins it exchanges
FAULTS = {
    "c2_1_ab_swap":     ("sky130_ds_sc_7t__c2_1", ("A", "B")),
    "c2r_1_reset_swap": ("sky130_ds_sc_7t__c2r_1", ("RESET_B", "A")),
    "tie_1_swap":       ("sky130_ds_sc_7t__tie_1", ("HI", "LO")),
    "sync2_1_reset_swap": ("sky130_ds_sc_7t__sync2_1", ("RESET_B", "D")),
}


def patch_path(name):
    return os.path.join(ROOT, "tests", "faults", f"{name}.patch")


def build(folder, cell):
    for step in ("netlist", "layout"):
        subprocess.run([sys.executable, "-m", "dimple_sync", step, cell], cwd=folder, check=True,
                       capture_output=True, timeout=300)
    result = subprocess.run(["signoff", "extract", "signoff/library.toml", cell], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    extracted = os.path.join(folder, "build", "extracted", f"{cell}.spice")
    assert os.path.isfile(extracted)
    return extracted


def pin_labels(folder, cell):
    with open(os.path.join(folder, "build", "mag", f"{cell}.mag")) as handle:
        text = handle.read()
    return {match.group(5): tuple(int(v) for v in match.group(1, 2, 3, 4))
            for match in re.finditer(r"flabel locali s (\S+) (\S+) (\S+) (\S+) .* (\S+)\n", text)}


def devices(extracted, rename=None):
    """Sorted (model, drain, gate, source) of every transistor, nets renamed."""
    rename = rename or {}
    found = []
    with open(extracted) as handle:
        for line in handle:
            if line.startswith("X"):
                words = line.split()
                nets = [rename.get(net, net) for net in words[1:4]]
                found.append((words[5], nets[1], *sorted((nets[0], nets[2]))))
    return sorted(found)


def copy_project(folder):
    for item in COPIED:
        source = os.path.join(ROOT, item)
        target = os.path.join(folder, item)
        if os.path.isdir(source):
            shutil.copytree(source, target, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, target)


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    folders = {}
    for name, (cell, _) in FAULTS.items():
        for kind in ("clean", "swapped"):
            folder = str(tmp_path_factory.mktemp(f"{name}_{kind}"))
            copy_project(folder)
            if kind == "swapped":
                with open(patch_path(name)) as patch:
                    subprocess.run(["patch", "-p1"], stdin=patch, cwd=folder, check=True, capture_output=True)
            folders[(name, kind)] = (folder, build(folder, cell))
    return folders


# ----------------------------------------------------------------------------
# Each patch builds and moves only its two labels
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", sorted(FAULTS))
def test_swapped_labels_move(builds, name):
    cell, (first, second) = FAULTS[name]
    clean = pin_labels(builds[(name, "clean")][0], cell)
    swapped = pin_labels(builds[(name, "swapped")][0], cell)
    assert swapped[first] == clean[second]
    assert swapped[second] == clean[first]
    for pin in set(clean) - {first, second}:
        assert swapped[pin] == clean[pin], pin


@pytest.mark.parametrize("name", sorted(FAULTS))
def test_swapped_cell_extracts_same_devices(builds, name):
    _, (first, second) = FAULTS[name]
    clean = devices(builds[(name, "clean")][1])
    swapped = devices(builds[(name, "swapped")][1], {first: second, second: first})
    assert swapped == clean
    assert devices(builds[(name, "swapped")][1]) != clean


@pytest.mark.parametrize("name", sorted(FAULTS))
def test_patch_says_it_is_a_test_bug(name):
    with open(patch_path(name)) as handle:
        first = handle.readline()
    assert first.lower().startswith("deliberate test bug")


# ----------------------------------------------------------------------------
# The configuration plants the faults of the specification
# ----------------------------------------------------------------------------
def test_configuration_lists_the_faults():
    with open(os.path.join(ROOT, "signoff", "library.toml"), "rb") as handle:
        faults = {entry["name"]: entry for entry in tomllib.load(handle).get("fault", [])}
    assert set(faults) == {"c2r_reset_swap", "tie_swap", "sync2_reset_swap"}
    assert faults["c2r_reset_swap"]["patch"] == "tests/faults/c2r_1_reset_swap.patch"
    assert faults["tie_swap"]["patch"] == "tests/faults/tie_1_swap.patch"
    assert faults["sync2_reset_swap"]["patch"] == "tests/faults/sync2_1_reset_swap.patch"
    for entry in faults.values():
        assert entry["fails"] == "logic"
        assert os.path.isfile(os.path.join(ROOT, entry["patch"]))
