# ============================================================================
# test_schematics.py: the committed schematics against their writer
# ============================================================================
import re
import subprocess
import sys
from pathlib import Path

import pytest

from dimple_sync.cells import CELLS, SCHEMATIC_CELLS

DRAWN = CELLS + SCHEMATIC_CELLS

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = ROOT / "schematics"
WRITER = "tools/draw_schematics.py"
RAILS = {"VGND", "VNB", "VPB", "VPWR"}
LABEL = re.compile(r"^C \{devices/lab_pin\.sym\} .*\blab=([^\s}]+)", re.MULTILINE)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematics")
    subprocess.run([sys.executable, str(ROOT / WRITER), str(folder)], check=True,
                   capture_output=True, timeout=60)
    return folder


def test_writer_covers_the_cell_list(written):
    assert sorted(path.stem for path in written.glob("*.sch")) == sorted(DRAWN)
    assert sorted(path.stem for path in SCHEMATICS.glob("*.sch")) == sorted(DRAWN)


@pytest.mark.parametrize("cell", DRAWN)
def test_committed_schematic_is_the_writer_output(written, cell):
    committed = (SCHEMATICS / f"{cell}.sch").read_text()
    assert (written / f"{cell}.sch").read_text() == committed, (
        f"schematics/{cell}.sch differs from what {WRITER} writes")
    assert f"Written by {WRITER}" in committed


@pytest.mark.parametrize("cell", DRAWN)
def test_labels_name_rails_only(cell):
    labels = set(LABEL.findall((SCHEMATICS / f"{cell}.sch").read_text()))
    assert labels <= RAILS, f"{cell}: lab_pin labels {sorted(labels - RAILS)}"
