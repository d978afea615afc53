# ============================================================================
# test_layout.py: cell geometry drawn from netlists and recipes
# ============================================================================
import dataclasses
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dimple_sync import layout, recipes, rules
from dimple_sync import template as tp
from dimple_sync.cells import CELLS
from dimple_sync.netlist import NetlistError, read_netlist
from dimple_sync.recipes import Contact, Gate, Metal

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "layout"
LIB   = tp.LIBRARY

SUPPLIES = {"VGND", "VNB", "VPB", "VPWR"}

# side-edge distance of each layer in nm; contacts keep half their own spacing
EDGES = {
    "ndiff":        tp.EDGE_DIFF,
    "pdiff":        tp.EDGE_DIFF,
    "psubdiff":     tp.EDGE_DIFF,
    "nsubdiff":     tp.EDGE_DIFF,
    "nmos":         tp.EDGE_DIFF,
    "pmos":         tp.EDGE_DIFF,
    "pmoshvt":      tp.EDGE_DIFF,
    "poly":         tp.EDGE_POLY,
    "locali":       tp.EDGE_LI,
    "metal1":       tp.EDGE_MET1,
    "ndiffc":       rules.LICON_2 // 2,
    "pdiffc":       rules.LICON_2 // 2,
    "psubdiffcont": rules.LICON_2 // 2,
    "nsubdiffcont": rules.LICON_2 // 2,
    "polycont":     rules.LICON_2 // 2,
    "viali":        rules.CT_2 // 2,
    "pwell":        0,
}


def short(cell):
    return cell.removeprefix(f"{LIB}__")


def run(*args):
    return subprocess.run([sys.executable, "-m", "dimple_sync", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def build_netlists(folder):
    result = run("netlist", "--out", folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


# ----------------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------------
@pytest.fixture(scope="session")
def netlist_dir(tmp_path_factory):
    return build_netlists(tmp_path_factory.mktemp("netlist"))


@pytest.fixture(scope="session")
def drawn(netlist_dir):
    cells = {}
    for cell in CELLS:
        netlist = read_netlist(netlist_dir / f"{cell}.spice", cell)
        cells[cell] = (netlist, layout.draw(cell, recipes.recipe_for(cell), netlist))
    return cells


def read_properties(path):
    properties = {}
    for line in path.read_text().splitlines():
        if line.startswith("string "):
            _, key, value = line.split(" ", 2)
            properties[key] = value
    return properties


# ----------------------------------------------------------------------------
# Bands, width and pins
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("cell", CELLS, ids=short)
def test_bands_reach_both_edges(cell, drawn, tmp_path):
    _, drawn_cell = drawn[cell]
    width = drawn_cell.width
    hints = drawn_cell.mask_hints

    if short(cell).startswith("tap_"):
        expected = {
            "NSDM": [tp.TAP_EDGE_NSDM, tp.TAP_NSDM_BAND],
            "PSDM": [tp.TAP_PSDM_BAND, tp.TAP_EDGE_PSDM],
            "HVTP": [tp.HVTP_BAND],
        }
    else:
        expected = {
            "NSDM": [tp.NSDM_BAND],
            "PSDM": [tp.PSDM_BAND],
            "HVTP": [tp.HVTP_BAND],
            "NPC":  [tp.NPC_BAND],
        }
    assert {mask: sorted((y1, y2) for _, y1, _, y2 in boxes) for mask, boxes in hints.items()} == \
        {mask: sorted(bands) for mask, bands in expected.items()}
    for mask, boxes in hints.items():
        for x1, _, x2, _ in boxes:
            assert (x1, x2) == (0, width), f"{cell}: {mask} band runs {x1}..{x2}"

    # the same bands as Magic reads them from the .mag
    path = tmp_path / f"{cell}.mag"
    layout.write_mag(drawn_cell, path)
    properties = read_properties(path)
    assert properties["FIXED_BBOX"] == f"0 0 {width // 5} {tp.ROW_HEIGHT // 5}"
    written = {key.removeprefix("MASKHINTS_"): value for key, value in properties.items()
               if key.startswith("MASKHINTS_")}
    assert set(written) == set(expected)
    for mask, value in written.items():
        numbers = [int(word) for word in value.split()]
        assert len(numbers) == 4 * len(expected[mask])
        for x1, _, x2, _ in zip(*[iter(numbers)] * 4):
            assert (x1, x2) == (0, width // 5), f"{cell}: MASKHINTS_{mask} is {value}"


@pytest.mark.parametrize("cell", CELLS, ids=short)
def test_width_is_whole_sites(cell, drawn):
    _, drawn_cell = drawn[cell]
    assert drawn_cell.width > 0
    assert drawn_cell.width % tp.SITE_WIDTH == 0, f"{cell}: width {drawn_cell.width}"


@pytest.mark.parametrize("cell", CELLS, ids=short)
def test_pin_labels_on_tracks(cell, drawn):
    netlist, drawn_cell = drawn[cell]
    pins = [label for label in drawn_cell.labels if label.layer == "locali"]
    assert sorted(label.net for label in pins) == sorted(set(netlist.ports) - SUPPLIES)

    half = rules.LICON_1 // 2
    for label in pins:
        x1, y1, x2, y2 = label.rect
        assert x2 - x1 == tp.PIN_WIDTH, f"{cell}: pin {label.net} is {x2 - x1} wide"
        centre = (x1 + x2) // 2
        assert centre in tp.pin_tracks(drawn_cell.width), f"{cell}: pin {label.net} at x {centre}"
        covered = [y for y in tp.FREE_TRACKS if y1 <= y - half and y + half <= y2]
        assert len(covered) >= tp.PIN_MIN_TRACKS, f"{cell}: pin {label.net} covers tracks {covered}"


# ----------------------------------------------------------------------------
# Side edges
# ----------------------------------------------------------------------------
def is_rail(rect, width):
    return (rect.layer in ("locali", "metal1") and (rect.x1, rect.x2) == (0, width)
            and (rect.y1 + rect.y2) // 2 in (tp.VGND_Y, tp.VPWR_Y))


@pytest.mark.parametrize("cell", CELLS, ids=short)
def test_side_edges(cell, drawn):
    _, drawn_cell = drawn[cell]
    width = drawn_cell.width
    for rect in drawn_cell.rects:
        if is_rail(rect, width):
            continue
        if rect.layer == "nwell":
            assert rect.x1 >= -tp.NWELL_SIDE and rect.x2 <= width + tp.NWELL_SIDE, f"{cell}: {rect}"
            continue
        edge = EDGES[rect.layer]
        assert rect.x1 >= edge and rect.x2 <= width - edge, f"{cell}: {rect} within {edge} of a side"


# ----------------------------------------------------------------------------
# Error cases
# ----------------------------------------------------------------------------
def check_message(error, cell, device):
    message = str(error)
    assert cell in message, message
    assert device in message, message


@pytest.mark.parametrize("case,cell,device", [
    ("garbled_width_inv_1.spice", "inv_1", "MN0"),
    ("garbled_line_inv_1.spice",  "inv_1", "MP0"),
])
def test_garbled_netlist(case, cell, device):
    with pytest.raises(NetlistError) as error:
        read_netlist(CASES / case, f"{LIB}__{cell}")
    check_message(error.value, f"{LIB}__{cell}", device)


@pytest.mark.parametrize("case,cell,device", [
    ("extra_device_inv_1.spice", "inv_1",  "MN1"),
    ("device_in_fill_1.spice",   "fill_1", "MN0"),
])
def test_device_left_out_of_recipe(case, cell, device):
    name = f"{LIB}__{cell}"
    netlist = read_netlist(CASES / case, name)
    with pytest.raises(layout.LayoutError) as error:
        layout.draw(name, recipes.recipe_for(name), netlist)
    check_message(error.value, name, device)


@pytest.mark.parametrize("case,cell,device", [
    ("garbled_width_inv_1.spice", "inv_1",  "MN0"),
    ("extra_device_inv_1.spice",  "inv_1",  "MN1"),
    ("device_in_fill_1.spice",    "fill_1", "MN0"),
])
def test_layout_command_rejects_netlist(case, cell, device, tmp_path):
    name = f"{LIB}__{cell}"
    shutil.copy(CASES / case, tmp_path / f"{name}.spice")
    result = run("layout", name, "--netlists", tmp_path, "--out", tmp_path / "mag")
    assert result.returncode != 0
    check_message(result.stderr, name, device)
    assert not (tmp_path / "mag" / f"{name}.mag").exists()


def replace_slot(recipe, index, slot):
    slots = list(recipe.slots)
    slots[index] = slot
    return dataclasses.replace(recipe, slots=slots)


def unknown_gate(recipe):
    return replace_slot(recipe, 1, Gate("MN7", "MP0"))


def unknown_terminal(recipe):
    return replace_slot(recipe, 0, Contact(n=("MN7.s",), p=("MP0.s",), poly="MN0", pin=True))


def unknown_anchor(recipe):
    return dataclasses.replace(recipe, metal=recipe.metal + [Metal(3, ("MN7.d", "MNQ.s"))])


@pytest.mark.parametrize("cell,edit", [
    ("inv_1", unknown_gate),
    ("inv_1", unknown_terminal),
    ("c2_1",  unknown_anchor),
], ids=["gate", "terminal", "met1_anchor"])
def test_recipe_names_missing_device(cell, edit, drawn):
    name = f"{LIB}__{cell}"
    netlist, _ = drawn[name]
    with pytest.raises(layout.LayoutError) as error:
        layout.draw(name, edit(recipes.recipe_for(name)), netlist)
    check_message(error.value, name, "MN7")


def test_recipe_places_device_twice(drawn):
    name = f"{LIB}__inv_2"
    netlist, _ = drawn[name]
    recipe = recipes.recipe_for(name)
    second = recipe.slots.index(Gate("MN1", "MP1"))
    with pytest.raises(layout.LayoutError) as error:
        layout.draw(name, replace_slot(recipe, second, Gate("MN0", "MP0")), netlist)
    check_message(error.value, name, "MN0")
    assert "twice" in str(error.value)


# ----------------------------------------------------------------------------
# Determinism
# ----------------------------------------------------------------------------
def build_views(folder):
    build_netlists(folder / "netlist")
    for args in (
        ("layout", "--netlists", folder / "netlist", "--out", folder / "mag"),
        ("views", "--mag", folder / "mag", "--gds", folder / "gds", "--lef", folder / "lef",
         "--work", folder / "magic"),
    ):
        result = run(*args)
        assert result.returncode == 0, result.stdout + result.stderr


def test_builds_are_identical(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    build_views(first)
    build_views(second)
    for cell in CELLS:
        for view, suffix in (("mag", ".mag"), ("lef", ".lef")):
            one = (first / view / f"{cell}{suffix}").read_bytes()
            two = (second / view / f"{cell}{suffix}").read_bytes()
            assert one == two, f"{cell}{suffix} differs between two builds"


# ----------------------------------------------------------------------------
# Taps under a flipped neighbouring row
# ----------------------------------------------------------------------------
def mirrored(span, axis):
    return (2 * axis - span[1], 2 * axis - span[0])


def overlaps(a, b):
    return a[0] < b[1] and b[0] < a[1]


def tap_spans(cell):
    spans = {}
    for rect in cell.rects:
        if rect.layer in ("psubdiff", "nsubdiff"):
            spans[rect.layer] = (rect.y1, rect.y2)
    return spans


@pytest.mark.parametrize("neighbour", [cell for cell in CELLS if not short(cell).startswith("tap")])
def test_neighbour_bands_miss_the_taps(neighbour, drawn):
    tap = drawn[f"{LIB}__tap_1"][1]
    spans = tap_spans(tap)
    assert set(spans) == {"psubdiff", "nsubdiff"}
    hints = drawn[neighbour][1].mask_hints
    below = [mirrored((y1, y2), tp.VGND_Y) for _, y1, _, y2 in hints["NSDM"]]
    above = [mirrored((y1, y2), tp.VPWR_Y) for _, y1, _, y2 in hints["PSDM"]]
    for band in below:
        assert band[1] + 125 <= spans["psubdiff"][0], f"{neighbour} NSDM {band} reaches the ptap"
    for band in above:
        assert spans["nsubdiff"][1] + 125 <= band[0], f"{neighbour} PSDM {band} reaches the ntap"


def test_tap_implants_enclose_their_taps(drawn):
    tap = drawn[f"{LIB}__tap_1"][1]
    spans = tap_spans(tap)
    psdm = [(y1, y2) for _, y1, _, y2 in tap.mask_hints["PSDM"]]
    nsdm = [(y1, y2) for _, y1, _, y2 in tap.mask_hints["NSDM"]]
    ptap, ntap = spans["psubdiff"], spans["nsubdiff"]
    assert any(low + 125 <= ptap[0] and ptap[1] + 125 <= high for low, high in psdm)
    assert any(low + 125 <= ntap[0] and ntap[1] + 125 <= high for low, high in nsdm)
    assert not any(overlaps(ptap, band) for band in nsdm)
    assert not any(overlaps(ntap, band) for band in psdm)


def test_fingers_of_unequal_width_in_one_island():
    name = f"{LIB}__inv_2"
    netlist = read_netlist(CASES / "mixed_width_inv_2.spice", name)
    with pytest.raises(layout.LayoutError) as error:
        layout.draw(name, recipes.recipe_for(name), netlist)
    check_message(error.value, name, "MN1")
