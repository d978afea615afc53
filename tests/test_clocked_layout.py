# ============================================================================
# test_clocked_layout.py: the two-row drawer of the clocked cells
# ============================================================================
import dataclasses
import re
from pathlib import Path

import pytest

from dimple_sync import clocked, draw, magic, recipes
from dimple_sync.layout import LayoutError
from dimple_sync.netlist import read_netlist
from dimple_sync.recipes import Track

ROOT      = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
DRIVES    = ("sky130_ds_sc_7t__sync2_1", "sky130_ds_sc_7t__sync2_2", "sky130_ds_sc_7t__sync2_4")

# storage nodes of the four latches and the last stage's output, and the
# clocks, whose wires end before the output stage
LOOP_NETS = ("m1", "m1b", "s1", "q1", "m2", "m2b", "s2", "q2")
CLOCK_NETS = ("clkn", "clkp")


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    from test_layout import build_netlists
    folder = build_netlists(tmp_path_factory.mktemp("netlist"))
    return {cell: read_netlist(folder / f"{cell}.spice", cell) for cell in DRIVES}


def replace(recipe, name, **changes):
    stations = [dataclasses.replace(s, **changes) if s.name == name else s for s in recipe.stations]
    return dataclasses.replace(recipe, stations=stations)


# ----------------------------------------------------------------------------
# Own spacing check
# ----------------------------------------------------------------------------
def li(x1, x2, net):
    return clocked.Shape("li", x1, 0, x2, 500, net)


def test_li_spacing_just_past_the_rule():
    assert clocked.spacing_errors([li(0, 170, "a"), li(340, 510, "b")]) == []
    assert len(clocked.spacing_errors([li(0, 170, "a"), li(339, 509, "b")])) == 1


def test_spacing_in_both_orders():
    near = [li(0, 170, "a"), li(300, 470, "b")]
    assert len(clocked.spacing_errors(near)) == 1
    assert len(clocked.spacing_errors(near[::-1])) == 1


def test_one_net_may_touch():
    assert clocked.spacing_errors([li(0, 170, "a"), li(170, 340, "a")]) == []


def test_corner_to_corner_counts_as_near():
    shapes = [clocked.Shape("li", 0, 0, 170, 170, "a"), clocked.Shape("li", 300, 300, 470, 470, "b")]
    assert len(clocked.spacing_errors(shapes)) == 1


# ----------------------------------------------------------------------------
# Recipe against the netlist
# ----------------------------------------------------------------------------
def test_every_drive_draws(netlists):
    for cell, netlist in netlists.items():
        cell_drawn = draw.draw(cell, recipes.recipe_for(cell, netlist), netlist)
        assert cell_drawn.width % 460 == 0


def test_device_placed_twice_fails(netlists):
    cell = DRIVES[0]
    recipe = replace(recipes.recipe_for(cell, netlists[cell]), "M12", p="MPM1IC")
    with pytest.raises(LayoutError, match="twice"):
        draw.draw(cell, recipe, netlists[cell])


def test_device_left_out_fails(netlists):
    cell = DRIVES[0]
    recipe = recipes.recipe_for(cell, netlists[cell])
    recipe = dataclasses.replace(recipe, stations=[s for s in recipe.stations if s.name != "X"])
    with pytest.raises(LayoutError):
        draw.draw(cell, recipe, netlists[cell])


def test_post_on_two_gates_fails(netlists):
    cell = DRIVES[0]
    recipe = replace(recipes.recipe_for(cell, netlists[cell]), "M12", p="MPM1IC")
    recipe = replace(recipe, "M13", p=None, n=None)
    with pytest.raises(LayoutError):
        draw.draw(cell, recipe, netlists[cell])


def test_diffusion_under_an_empty_post_must_keep_its_net(netlists):
    cell = DRIVES[0]
    # M14d's PMOS side is x; naming it the node beyond M15 would run x into bp
    recipe = replace(recipes.recipe_for(cell, netlists[cell]), "M14d", p=("MPM1BC.s",))
    with pytest.raises(LayoutError, match="joins|runs under"):
        draw.draw(cell, recipe, netlists[cell])


def test_wire_joining_two_nets_fails(netlists):
    cell = DRIVES[0]
    recipe = recipes.recipe_for(cell, netlists[cell])
    recipe = dataclasses.replace(recipe, wires=recipe.wires + [Track(1, (("M13d", "x"), ("S13d", "x")))])
    with pytest.raises(LayoutError, match="joins nets"):
        draw.draw(cell, recipe, netlists[cell])


def test_pin_on_an_inner_net_fails(netlists):
    cell = DRIVES[0]
    recipe = replace(recipes.recipe_for(cell, netlists[cell]), "X", pin=(3, 4), align=True)
    with pytest.raises(LayoutError, match="not a port"):
        draw.draw(cell, recipe, netlists[cell])


def test_crowded_columns_fail_the_own_check(netlists):
    cell = DRIVES[0]
    # a column forced onto its neighbour's li1 after packing
    recipe = recipes.recipe_for(cell, netlists[cell])
    drawer = clocked._Drawer(cell, recipe, netlists[cell])
    drawer.check_devices()
    drawer.read_rows()
    drawer.place()
    shapes = [s for s in drawer.placed if s.layer == "li"]
    assert clocked.spacing_errors(shapes) == []
    moved = [dataclasses.replace(s, x1=s.x1 - 60, x2=s.x2 - 60) if s.net == "m1" else s for s in shapes]
    assert clocked.spacing_errors(moved)


# ----------------------------------------------------------------------------
# Shared stages: x1, x2 and x4 hold the same loops
# ----------------------------------------------------------------------------
def loop_devices(netlist, net):
    """(model, terminal, width) of every device terminal on a net."""
    found = []
    for device in netlist.devices.values():
        for which in ("d", "g", "s"):
            if device.terminal(which) == net:
                terminal = "g" if which == "g" else "sd"
                found.append((device.model, terminal, round(device.w, 3)))
    return sorted(found)


def test_loop_nodes_carry_the_same_devices_in_every_drive(netlists):
    first = netlists[DRIVES[0]]
    for cell in DRIVES[1:]:
        for net in LOOP_NETS:
            assert loop_devices(netlists[cell], net) == loop_devices(first, net), f"{cell}: {net}"
            assert loop_devices(first, net), net


def test_latch_stations_sit_alike_in_every_drive(netlists):
    placed = {}
    for cell in DRIVES:
        drawer = clocked._Drawer(cell, recipes.recipe_for(cell, netlists[cell]), netlists[cell])
        drawer.check_devices()
        drawer.read_rows()
        drawer.place()
        placed[cell] = {name: x for name, x in drawer.x.items()
                        if not re.match(r"(O\d|oq|orail)", name)}
    assert placed[DRIVES[1]] == placed[DRIVES[0]]
    assert placed[DRIVES[2]] == placed[DRIVES[0]]


def extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make extract")
    devices, capacitance = [], {}
    for line in path.read_text().splitlines():
        words = line.split()
        if line.startswith("X"):
            fields = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            devices.append((words[1:4], words[5], fields))
        elif line.startswith("C"):
            for net in words[1:3]:
                capacitance[net] = capacitance.get(net, 0.0) + float(words[3])
    return devices, capacitance


def test_extracted_loop_nodes_match_in_every_drive():
    reference = extracted(DRIVES[0])
    for cell in DRIVES[1:]:
        devices, capacitance = extracted(cell)
        for net in LOOP_NETS + CLOCK_NETS:
            mine = sorted((model, f.get("w"), nets.index(net) == 1) for nets, model, f in devices if net in nets)
            theirs = sorted((model, f.get("w"), nets.index(net) == 1) for nets, model, f in reference[0]
                            if net in nets)
            assert mine == theirs, f"{cell}: devices on {net}"
            assert net in capacitance, f"{cell}: no wiring capacitance on {net}"
            assert capacitance[net] == pytest.approx(reference[1][net], rel=0.01), f"{cell}: {net}"


# ----------------------------------------------------------------------------
# Body ties inside the cell
# ----------------------------------------------------------------------------
def lef_rects(lef_text, section, layer):
    block = re.search(rf"^  {section}\b(.*?)^  END\b", lef_text, re.S | re.M)
    if not block:
        pytest.fail(f"no {section} in the LEF")
    rects, current = [], None
    for line in block.group(1).splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            current = words[1]
        elif words[:1] == ["RECT"] and current == layer:
            rects.append(tuple(round(float(value) * 1000) for value in words[1:5]))
    return rects


def tie_pads(drawer):
    pads = []
    for x in drawer.taps:
        pads += [(s.x1 + x, s.y1, s.x2 + x, s.y2) for s in clocked.tap_shapes() if s.layer == "li"]
    return pads


@pytest.mark.parametrize("cell", DRIVES)
def test_tie_pads_are_obstructions_not_body_pins(netlists, cell):
    drawer = clocked._Drawer(cell, recipes.recipe_for(cell, netlists[cell]), netlists[cell])
    drawer.check_devices()
    drawer.read_rows()
    drawer.place()
    pads = tie_pads(drawer)
    assert len(pads) == 2
    lef = (ROOT / "lef" / f"{cell}.lef").read_text()
    for pin in ("VPB", "VNB"):
        assert lef_rects(lef, f"PIN {pin}", "li1") == [], pin
    assert set(pads) <= set(lef_rects(lef, "OBS", "li1"))


def test_a_body_pin_tie_moves_to_obs():
    lef = ("  PIN VPB\n    PORT\n      LAYER nwell ;\n        RECT 0.000 1.110 1.000 2.570 ;\n"
           "      LAYER li1 ;\n        RECT 0.100 1.500 0.270 1.830 ;\n    END\n  END VPB\n"
           "  OBS\n      LAYER li1 ;\n        RECT 0.500 0.500 0.670 0.800 ;\n  END\nEND cell\n")
    moved = magic.body_ties_to_obs(lef, "cell")
    assert lef_rects(moved, "PIN VPB", "li1") == []
    assert lef_rects(moved, "PIN VPB", "nwell") == [(0, 1110, 1000, 2570)]
    assert sorted(lef_rects(moved, "OBS", "li1")) == [(100, 1500, 270, 1830), (500, 500, 670, 800)]
    with pytest.raises(magic.MagicError, match="no OBS"):
        magic.body_ties_to_obs(lef.split("  OBS")[0], "cell")


def test_cells_wider_than_the_tap_reach_tie_their_bodies(netlists):
    # LU.2 and LU.3: no diffusion more than 15 um from a tap, with tap_1 beside the cell
    for cell, netlist in netlists.items():
        drawer = clocked._Drawer(cell, recipes.recipe_for(cell, netlist), netlist)
        drawer.check_devices()
        drawer.read_rows()
        drawer.place()
        ties = [-230] + [x + 230 for x in drawer.taps] + [drawer.width + 230]
        assert max(b - a for a, b in zip(ties, ties[1:])) < 30000, cell
