# ============================================================================
# test_layout.py: cell geometry drawn from netlists and recipes
# ============================================================================
import dataclasses
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dimple_sync import draw, layout, recipes, rules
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
        cells[cell] = (netlist, draw.draw(cell, recipes.recipe_for(cell, netlist), netlist))
    return cells


def clocked(cell):
    return recipes.recipe_for(cell).kind == "clocked"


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
def check_bands(cell, drawn_cell, tmp_path):
    width = drawn_cell.width
    hints = drawn_cell.mask_hints

    if short(cell).startswith("tap_"):
        expected = {
            "NSDM": [tp.TAP_EDGE_NSDM, tp.TAP_NSDM_BAND],
            "PSDM": [tp.TAP_PSDM_BAND, tp.TAP_EDGE_PSDM],
        }
    else:
        expected = {
            "NSDM": [tp.NSDM_BAND],
            "PSDM": [tp.PSDM_BAND],
            "NPC":  [tp.NPC_BAND],
        }
    assert set(hints) == set(expected) | {"HVTP"}
    for mask, bands in expected.items():
        if clocked(cell):
            # inside a clocked cell PSDM steps up over the high poly contacts and
            # NPC grows round the contacts, but both side edges keep the row's bands
            for edge in (0, width):
                touching = sorted((y1, y2) for x1, y1, x2, y2 in hints[mask] if edge in (x1, x2))
                if mask == "NPC":
                    # a poly contact by the edge takes its NPC box to the edge,
                    # where it covers the band and merges with the neighbour's
                    (band,) = bands
                    assert band in touching, f"{cell}: NPC at x {edge}"
                    assert all(y1 <= band[0] and y2 == band[1] for y1, y2 in touching), f"{cell}: NPC at {edge}"
                else:
                    assert touching == sorted(bands), f"{cell}: {mask} at x {edge}"
            assert all(x1 >= 0 and x2 <= width for x1, _, x2, _ in hints[mask]), f"{cell}: {mask}"
        else:
            assert sorted(hints[mask]) == sorted((0, y1, width, y2) for y1, y2 in bands), f"{cell}: {mask}"

    # HVTP in pieces reaching both side edges, of the full band height, or
    # short of the VPWR edge by an hvtp spacing in a cell with no hvt gate
    pieces = sorted(hints["HVTP"])
    if clocked(cell):
        # a clocked cell closes its openings under one strip that is whole
        # along the VPWR edge, so a flipped row always meets whole band
        strips = [box for box in pieces if box[3] == tp.HVTP_BAND[1]]
        assert len(strips) == 1 and strips[0][0] == 0 and strips[0][2] == width, f"{cell}: HVTP {pieces}"
        opening_top = strips[0][1]
        assert tp.ROW_HEIGHT - opening_top >= rules.HVTP_1
        pieces = [box for box in pieces if box not in strips]
        assert all((y1, y2) == (tp.HVTP_BAND[0], opening_top) for _, y1, _, y2 in pieces), f"{cell}: HVTP"
        assert all(x2 - x1 >= rules.HVTP_1 for x1, _, x2, _ in pieces), f"{cell}: HVTP piece under hvtp.1"
    else:
        hvt = any(layer == "pmoshvt" for _, layer, _, _ in drawn_cell.pfets)
        top = tp.HVTP_BAND[1] if hvt or not drawn_cell.pfets else tp.HVTP_BAND[1] - rules.HVTP_2
        assert all((y1, y2) == (tp.HVTP_BAND[0], top) for _, y1, _, y2 in pieces), f"{cell}: HVTP {pieces}"
    assert pieces[0][0] == 0 and pieces[-1][2] == width, f"{cell}: HVTP {pieces} misses a side edge"

    # the same bands as Magic reads them from the .mag
    path = tmp_path / f"{cell}.mag"
    layout.write_mag(drawn_cell, path)
    properties = read_properties(path)
    assert properties["FIXED_BBOX"] == f"0 0 {width // 5} {tp.ROW_HEIGHT // 5}"
    written = {key.removeprefix("MASKHINTS_"): value for key, value in properties.items()
               if key.startswith("MASKHINTS_")}
    assert set(written) == set(hints)
    for mask, value in written.items():
        numbers = [int(word) for word in value.split()]
        assert numbers == [number // 5 for box in hints[mask] for number in box], f"{cell}: MASKHINTS_{mask}"
        boxes = list(zip(*[iter(numbers)] * 4))
        assert min(x1 for x1, _, _, _ in boxes) == 0 and max(x2 for _, _, x2, _ in boxes) == width // 5


@pytest.mark.parametrize("cell", CELLS, ids=short)
def test_bands_reach_both_edges(cell, drawn, tmp_path):
    _, drawn_cell = drawn[cell]
    check_bands(cell, drawn_cell, tmp_path)

    # every PMOS of the cells with no clock is hvt, so their band is whole
    if not clocked(cell):
        assert drawn_cell.mask_hints["HVTP"] == [(0, tp.HVTP_BAND[0], drawn_cell.width, tp.HVTP_BAND[1])]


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


# devices the recipe leaves out, fingers out of the row's width range,
# unequal fingers in one island and a pfet_01v8 too close to an hvt gate
@pytest.mark.parametrize("case,cell,devices", [
    ("extra_device_inv_1.spice",    "inv_1",  ["MN1"]),
    ("device_in_fill_1.spice",      "fill_1", ["MN0"]),
    ("below_min_buf_1.spice",       "buf_1",  ["MNA"]),
    ("above_row_buf_1.spice",       "buf_1",  ["MPA"]),
    ("above_row_c2_1.spice",        "c2_1",   ["MNB"]),
    ("below_min_c2r_1.spice",       "c2r_1",  ["MPR"]),
    ("mixed_width_inv_2.spice",     "inv_2",  ["MN1"]),
    ("pfet_beside_hvt_inv_2.spice", "inv_2",  ["MP0", "MP1"]),
])
def test_layout_refuses_netlist(case, cell, devices):
    name = f"{LIB}__{cell}"
    netlist = read_netlist(CASES / case, name)
    with pytest.raises(layout.LayoutError) as error:
        draw.draw(name, recipes.recipe_for(name, netlist), netlist)
    for device in devices:
        check_message(error.value, name, device)


@pytest.mark.parametrize("case,cell,device", [
    ("garbled_width_inv_1.spice", "inv_1",  "MN0"),
    ("extra_device_inv_1.spice",  "inv_1",  "MN1"),
    ("device_in_fill_1.spice",    "fill_1", "MN0"),
    ("below_min_buf_1.spice",     "buf_1",  "MNA"),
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
        draw.draw(name, edit(recipes.recipe_for(name)), netlist)
    check_message(error.value, name, "MN7")


def test_recipe_places_device_twice(drawn):
    name = f"{LIB}__inv_2"
    netlist, _ = drawn[name]
    recipe = recipes.recipe_for(name)
    second = recipe.slots.index(Gate("MN1", "MP1"))
    with pytest.raises(layout.LayoutError) as error:
        draw.draw(name, replace_slot(recipe, second, Gate("MN0", "MP0")), netlist)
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




# ----------------------------------------------------------------------------
# Narrow inner fingers and pfet_01v8, as a sizing study draws them
# ----------------------------------------------------------------------------
INNER = {
    "inv": (),
    "buf": ("A",),
    "c2":  ("A", "B", "Q", "A2", "B2"),
    "c2r": ("A", "B", "Q", "A2", "B2", "R"),
}
HVT = "sky130_fd_pr__pfet_01v8_hvt"
PLAIN = "sky130_fd_pr__pfet_01v8"


def variant_text(netlist_dir, cell, n_width=None, p_width=None, plain_inner=False, plain_output=False):
    """The cell's netlist with its inner fingers resized and PMOS models swapped."""
    name = f"{LIB}__{cell}"
    inner_roles = INNER[cell.rpartition("_")[0]]
    lines = []
    for line in (netlist_dir / f"{name}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            kind, inner = words[0][2], words[0][3:] in inner_roles
            width = n_width if kind == "N" else p_width
            if inner and width:
                words = [f"W={width}" if word.startswith("W=") else word for word in words]
            if kind == "P" and (plain_inner if inner else plain_output):
                words = [PLAIN if word == HVT else word for word in words]
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def draw_variant(netlist_dir, cell, **changes):
    name = f"{LIB}__{cell}"
    netlist = read_netlist(variant_text(netlist_dir, cell, **changes), name)
    return netlist, draw.draw(name, recipes.recipe_for(name, netlist), netlist)


def covered(box, rects):
    """Whether the rectangles together cover the box."""
    x1, y1, x2, y2 = box
    if x1 >= x2 or y1 >= y2:
        return True
    for rx1, ry1, rx2, ry2 in rects:
        if rx1 < x2 and x1 < rx2 and ry1 < y2 and y1 < ry2:
            rest = [(x1, y1, rx1, y2), (rx2, y1, x2, y2),
                    (max(x1, rx1), y1, min(x2, rx2), ry1), (max(x1, rx1), ry2, min(x2, rx2), y2)]
            return all(covered(part, rects) for part in rest)
    return False


def enclosed(contact, diffusion, dx, dy):
    x1, y1, x2, y2 = contact
    return covered((x1 - dx, y1 - dy, x2 + dx, y2 + dy), diffusion)


def boxes_of(cell, *layers):
    return [(rect.x1, rect.y1, rect.x2, rect.y2) for rect in cell.rects if rect.layer in layers]


NARROW = [(cell, n, p) for cell in ("c2_1", "c2_4", "c2r_1", "c2r_4", "buf_1", "buf_4")
          for n, p in (("0.42", "0.42"), ("0.42", "0.60"), ("0.52", "0.42"), ("0.42", "0.79"))]


@pytest.mark.parametrize("cell,n_width,p_width", NARROW, ids=[f"{c}-n{n}-p{p}" for c, n, p in NARROW])
def test_narrow_fingers(cell, n_width, p_width, netlist_dir):
    netlist, drawn_cell = draw_variant(netlist_dir, cell, n_width=n_width, p_width=p_width)

    # fingers anchored at the outer edges of their rows, each as wide as its device
    nmos = boxes_of(drawn_cell, "nmos")
    assert all(y1 == tp.NDIFF_BOTTOM for _, y1, _, _ in nmos), f"{cell}: {nmos}"
    assert sorted(y2 - y1 for _, y1, _, y2 in nmos) == \
        sorted(round(device.w * 1000) for device in netlist.devices.values() if "nfet" in device.model)
    for name, layer, x1, x2 in drawn_cell.pfets:
        [gate] = [box for box in boxes_of(drawn_cell, layer) if (box[0], box[2]) == (x1, x2)]
        assert gate[3] == tp.PDIFF_TOP, f"{cell}: {name} at {gate}"
        assert gate[3] - gate[1] == round(netlist.devices[name].w * 1000), f"{cell}: {name} at {gate}"

    # every contact inside its diffusion with both licon enclosures
    for contact_layer, layers in (("ndiffc", ("ndiff", "nmos")), ("pdiffc", ("pdiff", "pmos", "pmoshvt"))):
        diffusion = boxes_of(drawn_cell, *layers)
        for contact in boxes_of(drawn_cell, contact_layer):
            assert enclosed(contact, diffusion, rules.LICON_5A, rules.LICON_5A), f"{cell}: {contact_layer} {contact}"
            assert enclosed(contact, diffusion, rules.LICON_5C, 0) or enclosed(contact, diffusion, 0, rules.LICON_5C), \
                f"{cell}: {contact_layer} {contact}"

    width = drawn_cell.width
    for rect in drawn_cell.rects:
        if rect.layer != "nwell" and not is_rail(rect, width):
            assert rect.x1 >= EDGES[rect.layer] and rect.x2 <= width - EDGES[rect.layer], f"{cell}: {rect}"



FLAVOURS = [
    ("inv_1", dict(plain_output=True)),
    ("inv_2", dict(plain_output=True)),
    ("inv_4", dict(plain_output=True)),
    ("buf_2", dict(plain_inner=True)),
    ("buf_2", dict(plain_output=True)),
    ("buf_4", dict(plain_inner=True, plain_output=True)),
    ("c2_1",  dict(plain_inner=True)),
    ("c2_1",  dict(plain_output=True)),
    ("c2_4",  dict(plain_inner=True, plain_output=True)),
    ("c2r_2", dict(plain_inner=True)),
    ("c2r_2", dict(plain_output=True)),
    ("buf_1", dict(plain_inner=True, n_width="0.42", p_width="0.60")),
    ("c2r_1", dict(plain_output=True, n_width="0.42", p_width="0.42")),
]


@pytest.mark.parametrize("cell,changes", FLAVOURS,
                         ids=[f"{c}-" + "-".join(sorted(k for k in changes if k.startswith("plain")))
                              + ("-narrow" if "p_width" in changes else "") for c, changes in FLAVOURS])
def test_hvtp_openings(cell, changes, netlist_dir, tmp_path):
    netlist, drawn_cell = draw_variant(netlist_dir, cell, **changes)
    name = f"{LIB}__{cell}"
    check_bands(name, drawn_cell, tmp_path)
    assert drawn_cell.width % tp.SITE_WIDTH == 0

    pieces = sorted((x1, x2) for x1, _, x2, _ in drawn_cell.mask_hints["HVTP"])
    assert all(x2 - x1 >= rules.HVTP_1 for x1, x2 in pieces), f"{cell}: {pieces}"
    assert all(b[0] - a[1] >= rules.HVTP_2 for a, b in zip(pieces, pieces[1:])), f"{cell}: {pieces}"

    # each gate in the layer its model names, pfet_01v8 clear of the band and
    # hvt enclosed by one piece of it
    assert sorted(gate[0] for gate in drawn_cell.pfets) == \
        sorted(device for device, d in netlist.devices.items() if "pfet" in d.model)
    for device, layer, x1, x2 in drawn_cell.pfets:
        if netlist.devices[device].model == PLAIN:
            assert layer == "pmos"
            assert all(max(a - x2, x1 - b) >= rules.HVTP_4 for a, b in pieces), f"{cell}: {device} in {pieces}"
        else:
            assert layer == "pmoshvt"
            assert any(a + rules.HVTP_3 <= x1 and x2 + rules.HVTP_3 <= b for a, b in pieces), \
                f"{cell}: {device} outside {pieces}"
    band = tp.HVTP_BAND
    assert band[0] + rules.HVTP_3 <= tp.PDIFF_BOTTOM and tp.PDIFF_TOP + rules.HVTP_3 <= band[1]

    # with no hvt gate, only the side pieces are left
    if all(layer == "pmos" for _, layer, _, _ in drawn_cell.pfets):
        assert len(pieces) == 2, f"{cell}: {pieces}"




def test_pfet_beside_hvt_output_finger(netlist_dir):
    name = f"{LIB}__buf_2"
    text = variant_text(netlist_dir, "buf_2").replace(f"XMPI0 X ab VPWR VPB {HVT}", f"XMPI0 X ab VPWR VPB {PLAIN}")
    netlist = read_netlist(text, name)
    with pytest.raises(layout.LayoutError) as error:
        draw.draw(name, recipes.recipe_for(name, netlist), netlist)
    check_message(error.value, name, "MPI0")
    check_message(error.value, name, "MPI1")


# ----------------------------------------------------------------------------
# HVTP pieces in the GDS
# ----------------------------------------------------------------------------
def gds_real(raw):
    sign = -1 if raw[0] & 0x80 else 1
    return sign * int.from_bytes(raw[1:], "big") / 2 ** 56 * 16.0 ** ((raw[0] & 0x7F) - 64)


def gds_boxes(path, layer, datatype):
    """Bounding boxes, in nm, of the boundaries on one GDS layer."""
    data = path.read_bytes()
    boxes, element, scale, position = [], None, 1.0, 0
    while position + 4 <= len(data):
        length, kind = int.from_bytes(data[position:position + 2], "big"), data[position + 2]
        body = data[position + 4:position + length]
        if kind == 0x03:
            scale = gds_real(body[8:16]) * 1e9
        elif kind == 0x08:
            element = {}
        elif kind in (0x09, 0x0A, 0x0B, 0x0C, 0x15, 0x2D):
            element = None
        elif element is not None and kind in (0x0D, 0x0E):
            element[kind] = int.from_bytes(body[:2], "big")
        elif element is not None and kind == 0x10:
            xy = [int.from_bytes(body[i:i + 4], "big", signed=True) for i in range(0, len(body), 4)]
            element["xy"] = xy
        elif kind == 0x11:
            if element and (element.get(0x0D), element.get(0x0E)) == (layer, datatype):
                xs, ys = element["xy"][0::2], element["xy"][1::2]
                boxes.append(tuple(round(v * scale) for v in (min(xs), min(ys), max(xs), max(ys))))
            element = None
        if length == 0:
            break
        position += length
    return boxes


def spans_at(boxes, y):
    spans = []
    for x1, y1, x2, y2 in sorted(boxes):
        if y1 <= y < y2:
            if spans and x1 <= spans[-1][1]:
                spans[-1][1] = max(spans[-1][1], x2)
            else:
                spans.append([x1, x2])
    return [tuple(span) for span in spans]


def reset_pair_hvt(netlist_dir):
    """c2r_1 in pfet_01v8 but for its reset PMOS, so the band keeps three pieces."""
    text = variant_text(netlist_dir, "c2r_1", plain_inner=True, plain_output=True)
    return text.replace(f"XMPR zb RESET_B VPWR VPB {PLAIN}", f"XMPR zb RESET_B VPWR VPB {HVT}")


def test_hvtp_pieces_reach_the_gds(netlist_dir, tmp_path):
    cells = {
        "inv_4": variant_text(netlist_dir, "inv_4", plain_output=True),
        "c2_1":  variant_text(netlist_dir, "c2_1", plain_inner=True),
        "c2r_1": reset_pair_hvt(netlist_dir),
    }
    names = [f"{LIB}__{cell}" for cell in cells]
    (tmp_path / "net").mkdir()
    for cell, text in cells.items():
        (tmp_path / "net" / f"{LIB}__{cell}.spice").write_text(text)
    for args in (("layout", *names, "--netlists", tmp_path / "net", "--out", tmp_path / "mag"),
                 ("views", *names, "--mag", tmp_path / "mag", "--gds", tmp_path / "gds", "--lef", tmp_path / "lef",
                  "--work", tmp_path / "magic")):
        result = run(*args)
        assert result.returncode == 0, result.stdout + result.stderr

    for cell, text in cells.items():
        name = f"{LIB}__{cell}"
        netlist = read_netlist(text, name)
        drawn_cell = draw.draw(name, recipes.recipe_for(name, netlist), netlist)
        boxes = drawn_cell.mask_hints["HVTP"]
        pieces = sorted((x1, x2) for x1, _, x2, _ in boxes)
        assert len(pieces) == (3 if cell == "c2r_1" else 2)

        # hvt gates grow hvtp of their own, inside the pieces
        hvtp = gds_boxes(tmp_path / "gds" / f"{name}.gds", 78, 44)
        for y in (tp.HVTP_BAND[0], tp.PDIFF_BOTTOM, boxes[0][3] - 5):
            assert spans_at(hvtp, y) == pieces, f"{cell}: hvtp at y {y} is {spans_at(hvtp, y)}, not {pieces}"

