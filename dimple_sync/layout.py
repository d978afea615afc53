# ============================================================================
# layout.py: cell geometry and the Magic .mag writer
# ============================================================================
from dataclasses import dataclass, field

from . import rules as r
from . import template as tp
from .recipes import Break, Contact, Gap, Gate, Pad

# Magic's sky130A technology writes .mag with magscale 1 2, one unit = 5 nm
MAG_UNIT = 5

# paint order: contacts after the layers they join, so nothing erases them
LAYER_ORDER = (
    "nwell", "pwell",
    "ndiff", "pdiff", "psubdiff", "nsubdiff",
    "nmos", "pmos", "pmoshvt",
    "poly",
    "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "polycont",
    "locali", "viali", "metal1",
)

PORT_CLASS = {
    "VPWR": ("power", "bidirectional"),
    "VPB":  ("power", "bidirectional"),
    "VGND": ("ground", "bidirectional"),
    "VNB":  ("ground", "bidirectional"),
}
DIRECTIONS = {"I": "input", "O": "output", "B": "bidirectional"}


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Rect:
    layer: str
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        if self.x2 <= self.x1 or self.y2 <= self.y1:
            raise LayoutError(f"empty {self.layer} rectangle {self}")
        for value in (self.x1, self.y1, self.x2, self.y2):
            if value % MAG_UNIT:
                raise LayoutError(f"{self.layer} rectangle off the 5 nm grid: {self}")


@dataclass(frozen=True)
class Label:
    net: str
    layer: str
    rect: tuple


@dataclass
class Cell:
    name: str
    width: int
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)
    properties: dict = field(default_factory=dict)
    mask_hints: dict = field(default_factory=dict)
    pfets: list = field(default_factory=list)

    def add(self, layer, x1, y1, x2, y2):
        self.rects.append(Rect(layer, x1, y1, x2, y2))

    def label(self, net, layer, x1, y1, x2, y2):
        self.labels.append(Label(net, layer, (x1, y1, x2, y2)))

    def hint(self, mask, y1, y2, x1=0, x2=None):
        self.mask_hints.setdefault(mask, []).append((x1, y1, self.width if x2 is None else x2, y2))

    def pfet(self, name, layer, x1, y1, x2, y2):
        self.add(layer, x1, y1, x2, y2)
        self.pfets.append((name, layer, x1, x2))

    @property
    def area_um2(self):
        return tp.um(self.width) * tp.um(tp.ROW_HEIGHT)


# ----------------------------------------------------------------------------
# .mag writer
# ----------------------------------------------------------------------------
def _units(value):
    return value // MAG_UNIT


def write_mag(cell, path):
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]

    by_layer = {}
    for rect in cell.rects:
        by_layer.setdefault(rect.layer, set()).add((rect.x1, rect.y1, rect.x2, rect.y2))
    unknown = set(by_layer) - set(LAYER_ORDER)
    if unknown:
        raise LayoutError(f"{cell.name}: unknown layers {sorted(unknown)}")
    for layer in LAYER_ORDER:
        if layer not in by_layer:
            continue
        lines.append(f"<< {layer} >>")
        for x1, y1, x2, y2 in sorted(by_layer[layer]):
            lines.append(f"rect {_units(x1)} {_units(y1)} {_units(x2)} {_units(y2)}")

    # labels
    lines.append("<< labels >>")
    order = {net: index + 1 for index, net in enumerate(cell.ports)}
    for label in sorted(cell.labels, key=lambda item: (order.get(item.net, 0), item.rect)):
        x1, y1, x2, y2 = (_units(value) for value in label.rect)
        lines.append(f"flabel {label.layer} s {x1} {y1} {x2} {y2} 0 FreeSans 100 0 0 0 {label.net}")
        if label.net in order:
            direction = DIRECTIONS.get(cell.directions.get(label.net, "B"), "bidirectional")
            use, direction = PORT_CLASS.get(label.net, ("signal", direction))
            extra = " abutment" if label.net in ("VPWR", "VGND") else ""
            lines.append(f"port {order[label.net]} nsew {use} {direction}{extra}")

    # properties
    lines.append("<< properties >>")
    properties = dict(cell.properties)
    properties["FIXED_BBOX"] = f"0 0 {_units(cell.width)} {_units(tp.ROW_HEIGHT)}"
    for mask, boxes in sorted(cell.mask_hints.items()):
        coords = " ".join(" ".join(str(_units(v)) for v in box) for box in boxes)
        properties[f"MASKHINTS_{mask}"] = coords
    for key in sorted(properties):
        lines.append(f"string {key} {properties[key]}")
    lines.append("<< end >>")

    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# ============================================================================
# Drawing from a recipe and a netlist
# ============================================================================

# a rail column's contact sits low; any other keeps its li1 0.17 off the rail
N_CONTACT      = (tp.NDIFF_BOTTOM + r.LICON_5C, tp.NDIFF_BOTTOM + r.LICON_5C + r.LICON_1)
N_CONTACT_HIGH = (tp.RAIL_LI_WIDTH // 2 + r.LI_3 + r.LI_5, tp.RAIL_LI_WIDTH // 2 + r.LI_3 + r.LI_5 + r.LICON_1)
_P_LOW      = tp.PDIFF_BOTTOM + r.LICON_5C
_P_HIGH     = _P_LOW + r.LICON_1 + r.LICON_2
_P_TOP      = tp.PDIFF_TOP - r.LICON_5C - r.LICON_1
P_CONTACTS  = {
    "both":  ((_P_LOW, _P_LOW + r.LICON_1), (_P_HIGH, _P_HIGH + r.LICON_1)),
    "upper": ((_P_HIGH, _P_HIGH + r.LICON_1),),
    "top":   ((_P_TOP, _P_TOP + r.LICON_1),),
}
# sets tried in turn; "low" sits as low as the finger allows, for narrow ones
P_ORDER      = ("both", "upper", "low")
P_ORDER_VPWR = ("both", "upper", "top", "low")
PAD_Y       = (tp.POLYCONT_BOTTOM - r.LICON_8A, tp.POLYCONT_TOP + r.LICON_8A)
LANE_Y      = (tp.POLYCONT_BOTTOM, tp.POLYCONT_TOP)
PIN_REACH   = (-150, 35)
HALF        = r.LICON_1 // 2

# a pfet_01v8 gate needs this much hvtp-free room on either side, and an
# opening of the HVTP band keeps a whole piece of it to each cell side
HVTP_GAP    = r.HVTP_3 + r.HVTP_4
HVTP_EDGE   = r.HVTP_1 + r.HVTP_4


def _terminal(netlist, reference, cell):
    device, _, which = reference.partition(".")
    if device not in netlist.devices:
        raise LayoutError(f"{cell}: recipe device {device} is not in the netlist")
    return netlist.devices[device].terminal(which)


def _round_up(value, step):
    return -(-value // step) * step


def p_contacts(p_bottom, names):
    """The named contact sets that fit a PMOS finger starting at p_bottom."""
    low = p_bottom + r.LICON_5C
    sets = dict(P_CONTACTS, low=((low, low + r.LICON_1),))
    return [sets[name] for name in names if sets[name][0][0] >= low]


def check_widths(cell_name, netlist):
    for name, device in sorted(netlist.devices.items()):
        width = _nm(device.w)
        limit = tp.PMOS_MAX_W if "pfet" in device.model else tp.NMOS_MAX_W
        if abs(device.w * 1000 - width) > 1e-6 or width % MAG_UNIT:
            raise LayoutError(f"{cell_name}: {name} is {device.w} um wide, off the {MAG_UNIT} nm grid")
        if width < tp.MIN_W:
            raise LayoutError(f"{cell_name}: {name} is {width} nm wide, below the {tp.MIN_W} nm that the models bin")
        if width > limit:
            raise LayoutError(f"{cell_name}: {name} is {width} nm wide, more than the row's {limit} nm")


def is_hvt(netlist, name):
    return _pmos_layer(netlist.devices[name].model) == "pmoshvt"


class _Column:
    """One contacted or uncontacted diffusion column of the recipe."""

    def __init__(self, slot, index):
        self.slot = slot
        self.index = index
        self.x = None
        self.n_net = None
        self.p_net = None
        self.pad = None
        self.pin_x = None
        self.chan = None
        self.lane = False
        self.mcons = []
        self.p_bottom = tp.PDIFF_BOTTOM


def draw(cell_name, recipe, netlist):
    if recipe.kind != "logic":
        raise LayoutError(f"{cell_name}: the slot drawer takes logic recipes, not {recipe.kind}")
    check_widths(cell_name, netlist)

    # every device placed exactly once
    placed = [slot for slot in recipe.slots if isinstance(slot, Gate)]
    names = [name for slot in placed for name in (slot.n, slot.p)]
    for name in names:
        if name not in netlist.devices:
            raise LayoutError(f"{cell_name}: recipe device {name} is not in the netlist")
    duplicates = {name for name in names if names.count(name) > 1}
    if duplicates:
        raise LayoutError(f"{cell_name}: recipe places {sorted(duplicates)} twice")
    missing = sorted(set(netlist.devices) - set(names))
    if missing:
        raise LayoutError(f"{cell_name}: netlist device {missing[0]} is not placed by the recipe")
    for slot in placed:
        if netlist.devices[slot.n].gate != netlist.devices[slot.p].gate:
            raise LayoutError(f"{cell_name}: {slot.n} and {slot.p} share a gate column but not a gate net")

    width, columns, gates = _arrange(cell_name, recipe, netlist, [slot.p for slot in placed])
    cell = Cell(cell_name, width, ports=list(netlist.ports), directions=dict(netlist.pin_dirs))
    _draw_devices(cell, recipe, netlist, columns, gates)
    _draw_wiring(cell, recipe, netlist, columns, gates)
    _draw_frame(cell, netlist)
    return cell


# ----------------------------------------------------------------------------
# Placement along x
# ----------------------------------------------------------------------------
def _arrange(cell_name, recipe, netlist, pmos):
    """Placement and width, with a whole HVTP piece between every pfet_01v8
    opening and the cell sides. Pin tracks make the width jump as the row
    moves right, so every start over two sites is tried."""
    plain = [name for name in pmos if not is_hvt(netlist, name)]
    best = None
    for shift in range(0, 2 * tp.SITE_WIDTH if plain else MAG_UNIT, MAG_UNIT):
        columns, gates = _place(cell_name, recipe, netlist, shift)
        if plain and min(gates[name][1] for name in plain) < HVTP_EDGE:
            continue
        right = max(max(c.x + HALF for c in columns if c.x is not None) + r.LICON_5A + tp.EDGE_DIFF,
                    max(g[1] + tp.GATE_L for g in gates.values()) + tp.EDGE_DIFF,
                    max((gates[name][1] + tp.GATE_L + HVTP_EDGE for name in plain), default=0))
        width = _round_up(right, tp.SITE_WIDTH)
        if best is None or width < best[0]:
            best = (width, columns, gates)
    return best


def _place(cell_name, recipe, netlist, shift=0):
    columns = []
    gates = {}
    cursor = tp.EDGE_DIFF + shift
    previous = None
    li_right = -tp.SITE_WIDTH

    for index, slot in enumerate(recipe.slots):
        if isinstance(slot, (Contact, Gap, Pad)):
            column = _Column(slot, index)
            if isinstance(slot, Pad):
                centre = _pad_centre(cell_name, slot, previous, cursor, li_right)
            elif isinstance(slot, Gap):
                if slot.poly:
                    # poly contact clear of the left gate, touching the right one
                    centre = cursor + r.POLY_2 + r.LICON_8 + HALF
                else:
                    centre = cursor + r.POLY_2 // 2
            elif previous is None or isinstance(previous, Break):
                centre = cursor + r.LICON_5A + HALF
            elif isinstance(previous, Pad):
                # clear of the pad's li1 and of its poly
                centre = max(li_right + r.LI_3 + HALF,
                             cursor + r.LICON_8 + r.POLY_4 + r.LICON_5A + HALF)
            else:
                centre = cursor + r.LICON_11 + HALF
            centre += slot.space
            if slot.poly:
                centre = max(centre, tp.EDGE_POLY + r.LICON_8 + HALF)
            if slot.pin:
                centre, column.pin_x = _pin_track(centre, li_right)
            column.x = centre
            has_li = isinstance(slot, Contact) or slot.poly or slot.pin
            if has_li:
                li_right = max(centre + HALF, (column.pin_x or centre) + HALF)
            if isinstance(slot, Gap) and not slot.poly:
                cursor = cursor + r.POLY_2
            else:
                cursor = centre + HALF
            columns.append(column)
        elif isinstance(slot, Gate):
            if isinstance(previous, Gap):
                left = cursor
            elif isinstance(previous, Contact):
                left = cursor + r.LICON_11
            else:
                raise LayoutError(f"{cell_name}: gate {slot.n} must follow a column")
            gates[slot.n] = (index, left)
            gates[slot.p] = (index, left)
            cursor = left + tp.GATE_L
        elif isinstance(slot, Break):
            cursor = cursor + r.LICON_5A + r.DIFFTAP_3
        previous = slot

    for column in columns:
        column.n_net = _shared_net(cell_name, netlist, column.slot.n)
        column.p_net = _shared_net(cell_name, netlist, column.slot.p)
    return columns, gates


def _pad_centre(cell_name, slot, previous, cursor, li_right):
    if not slot.poly:
        raise LayoutError(f"{cell_name}: a pad names no gate")
    if previous is None:
        return tp.EDGE_POLY + r.LICON_8 + HALF
    if not isinstance(previous, Contact):
        raise LayoutError(f"{cell_name}: the pad of {slot.poly} must start the row or follow a contact")
    # poly clear of the diffusion, li1 clear of the column's strip
    return max(li_right + r.LI_3 + HALF, cursor + r.LICON_5A + r.POLY_4 + r.LICON_8 + HALF)


def _pin_track(centre, li_right):
    """Nearest pin track whose strip merges with the column's li1 and clears
    the li1 to its left; the column moves right onto a track if none does."""
    lowest = li_right + r.LI_3 + HALF
    first = tp.PIN_TRACK_OFFSET + tp.SITE_WIDTH * ((centre - r.LI_1 - tp.PIN_TRACK_OFFSET) // tp.SITE_WIDTH)
    candidates = [first + tp.SITE_WIDTH * k for k in range(4)]
    usable = [t for t in candidates
              if PIN_REACH[0] <= t - centre <= PIN_REACH[1] and t >= lowest]
    if usable:
        return centre, min(usable, key=lambda t: (abs(t - centre), t))
    track = min(t for t in candidates + [candidates[-1] + tp.SITE_WIDTH] if t >= max(centre, lowest))
    return track, track


def _shared_net(cell_name, netlist, references):
    nets = {_terminal(netlist, reference, cell_name) for reference in references}
    if len(nets) > 1:
        raise LayoutError(f"{cell_name}: terminals {list(references)} share diffusion but not a net")
    return nets.pop() if nets else None


# ----------------------------------------------------------------------------
# Devices: diffusion, gates, contacts
# ----------------------------------------------------------------------------
def _draw_devices(cell, recipe, netlist, columns, gates):
    islands = []
    current = []
    for index, slot in enumerate(recipe.slots):
        if isinstance(slot, Break):
            islands.append(current)
            current = []
        else:
            current.append((index, slot))
    islands.append(current)

    by_index = {column.index: column for column in columns}
    for members in islands:
        xs = [by_index[index].x for index, slot in members if index in by_index and not isinstance(slot, Pad)]
        if not xs:
            continue
        left = min(xs) - HALF - r.LICON_5A
        right = max(xs) + HALF + r.LICON_5A
        island = [slot for _, slot in members]
        placed = [slot for slot in island if isinstance(slot, Gate)]

        # one finger height for each row of an island
        n_widths = {netlist.devices[slot.n].w for slot in placed}
        p_widths = {netlist.devices[slot.p].w for slot in placed}
        if len(n_widths) > 1 or len(p_widths) > 1:
            raise LayoutError(f"{cell.name}: devices {[slot.n for slot in placed]} share diffusion "
                              "but differ in width")
        n_width, p_width = n_widths.pop(), p_widths.pop()
        n_top = tp.NDIFF_BOTTOM + _nm(n_width)
        p_bottom = tp.PDIFF_TOP - _nm(p_width)
        for index, _ in members:
            if index in by_index:
                by_index[index].p_bottom = p_bottom
        edges = [left]
        for slot in island:
            if isinstance(slot, Gate):
                gate_left = gates[slot.n][1]
                edges += [gate_left, gate_left + tp.GATE_L]
        edges.append(right)
        for start, stop in zip(edges[0::2], edges[1::2]):
            cell.add("ndiff", start, tp.NDIFF_BOTTOM, stop, n_top)
            cell.add("pdiff", start, p_bottom, stop, tp.PDIFF_TOP)
        for slot in island:
            if isinstance(slot, Gate):
                gate_left = gates[slot.n][1]
                cell.add("nmos", gate_left, tp.NDIFF_BOTTOM, gate_left + tp.GATE_L, n_top)
                cell.pfet(slot.p, _pmos_layer(netlist.devices[slot.p].model), gate_left, p_bottom,
                          gate_left + tp.GATE_L, tp.PDIFF_TOP)
                cell.add("poly", gate_left, tp.NDIFF_BOTTOM - r.POLY_8, gate_left + tp.GATE_L, tp.NDIFF_BOTTOM)
                cell.add("poly", gate_left, n_top, gate_left + tp.GATE_L, p_bottom)
                cell.add("poly", gate_left, tp.PDIFF_TOP, gate_left + tp.GATE_L, tp.PDIFF_TOP + r.POLY_8)


def _pmos_layer(model):
    if model.endswith("pfet_01v8_hvt"):
        return "pmoshvt"
    if model.endswith("pfet_01v8"):
        return "pmos"
    raise LayoutError(f"no layer for PMOS model {model}")


def _nm(value_um):
    return int(round(value_um * 1000))


# ----------------------------------------------------------------------------
# Wiring: poly contacts, li1 columns, channel runs, met1 and pins
# ----------------------------------------------------------------------------
def _span(a, b):
    return (min(a[0], b[0]), max(a[1], b[1]))


def _draw_wiring(cell, recipe, netlist, columns, gates):
    name = cell.name
    by_poly = {}
    by_terminal = {}
    for column in columns:
        for reference in column.slot.n + column.slot.p:
            by_terminal[reference] = column
        if column.slot.poly:
            if column.slot.poly in by_poly:
                raise LayoutError(f"{name}: {column.slot.poly} has two poly contacts")
            by_poly[column.slot.poly] = column
            column.pad = netlist.devices[column.slot.poly].gate

    def anchor(reference):
        device, _, which = reference.partition(".")
        if device not in netlist.devices:
            raise LayoutError(f"{name}: recipe device {device} is not in the netlist")
        if which == "g":
            if device not in by_poly:
                raise LayoutError(f"{name}: {reference} has no poly contact")
            return by_poly[device], "chan"
        if reference not in by_terminal:
            raise LayoutError(f"{name}: {reference} is not on any diffusion column")
        column = by_terminal[reference]
        return column, ("n" if reference in column.slot.n else "p")

    # poly contacts and bars
    for device, column in by_poly.items():
        gate_left = gates[device][1]
        x = column.x
        cell.add("polycont", x - HALF, tp.POLYCONT_BOTTOM, x + HALF, tp.POLYCONT_TOP)
        _poly_bridge(cell, gates, x - HALF - r.LICON_8, x + HALF + r.LICON_8, gate_left)
        column.chan = PAD_Y
    for first, second in recipe.bars:
        a, b = sorted((gates[first][1], gates[second][1]))
        between = [left for _, left in gates.values() if a < left < b]
        if between:
            raise LayoutError(f"{name}: poly bar {first}-{second} crosses another gate")
        cell.add("poly", a, PAD_Y[0], b + tp.GATE_L, PAD_Y[1])

    # pins in the channel
    for column in columns:
        if column.slot.pin and not _crosses(column):
            if column.pad is None:
                raise LayoutError(f"{name}: pin column {column.index} has neither a strap nor a gate")
            tracks = column.slot.pin_tracks
            column.chan = _span(column.chan, (tp.track_y(tracks[0]) - HALF, tp.track_y(tracks[-1]) + HALF))

    # channel runs
    for run in recipe.channel:
        anchors = [anchor(reference) for reference in run]
        nets = {_net_at(column, side) for column, side in anchors}
        if len(nets) != 1:
            raise LayoutError(f"{name}: channel run {run} joins nets {sorted(nets)}")
        xs = [column.x for column, _ in anchors]
        left, right = min(xs), max(xs)
        for column in columns:
            if left < column.x < right and (column.pad or _crosses(column)) and _net_at(column, "chan") not in nets:
                raise LayoutError(f"{name}: channel run {run} passes column {column.index}")
        cell.add("locali", left - HALF, LANE_Y[0], right + HALF, LANE_Y[1])
        for column in columns:
            if left <= column.x <= right and not _crosses(column):
                column.lane = True

    # met1 across the cell
    for metal in recipe.metal:
        y = tp.track_y(metal.track)
        anchors = [anchor(reference) for reference in metal.anchors]
        nets = {_net_at(column, side) for column, side in anchors}
        if len(nets) != 1:
            raise LayoutError(f"{name}: met1 track {metal.track} joins nets {sorted(nets)}")
        xs = sorted(column.x for column, _ in anchors)
        cell.add("metal1", xs[0], y - r.M1_1 // 2, xs[-1], y + r.M1_1 // 2)
        for column, side in anchors:
            x = column.x
            reach = HALF + r.M1_5
            cell.add("viali", x - HALF, y - HALF, x + HALF, y + HALF)
            cell.add("metal1", x - reach, y - HALF - r.M1_4, x + reach, y + HALF + r.M1_4)
            column.mcons.append((side, (y - HALF, y + HALF)))
            if side == "chan":
                column.chan = _span(column.chan, (y - HALF, y + HALF))

    # li1 of every column
    for column in columns:
        _draw_column(cell, column)


def _crosses(column):
    return column.n_net is not None and column.n_net == column.p_net


def _net_at(column, side):
    if side == "chan":
        return column.pad if column.pad else column.n_net
    if _crosses(column):
        return column.n_net
    return column.n_net if side == "n" else column.p_net


def _poly_bridge(cell, gates, left, right, gate_left):
    a = min(left, gate_left)
    b = max(right, gate_left + tp.GATE_L)
    for _, other in gates.values():
        if other != gate_left and a < other + tp.GATE_L and other < b:
            raise LayoutError(f"{cell.name}: poly contact at {left} touches another gate")
    cell.add("poly", a, PAD_Y[0], b, PAD_Y[1])


def _draw_column(cell, column):
    x = column.x
    strip = (x - HALF, x + HALF)
    strip_pin = None
    if column.pin_x is not None:
        strip_pin = (column.pin_x - HALF, column.pin_x + HALF)
        tracks = column.slot.pin_tracks
        pin_y = (tp.track_y(tracks[0]) - HALF, tp.track_y(tracks[-1]) + HALF)
    has_n = bool(column.slot.n) and isinstance(column.slot, Contact)
    has_p = bool(column.slot.p) and isinstance(column.slot, Contact)
    chan = column.chan
    lane = column.lane
    n_mcons = [span for side, span in column.mcons if side == "n"]
    p_mcons = [span for side, span in column.mcons if side == "p"]

    # p contacts inside the finger and clear of whatever li1 this column has
    # in the channel
    chan_top = chan[1] if chan else (LANE_Y[1] if lane else None)
    options = p_contacts(column.p_bottom, P_ORDER_VPWR if column.p_net == "VPWR" else P_ORDER)
    contacts = options[0]
    if has_p and chan_top is not None and not _crosses(column):
        for option in options:
            bottom = min([option[0][0] - r.LI_5] + [s[0] for s in p_mcons])
            if bottom >= chan_top + r.LI_3:
                contacts = option
                break
        else:
            raise LayoutError(f"{cell.name}: column {column.index} has no room for its PMOS contact")

    n_contact = N_CONTACT if column.n_net == "VGND" else N_CONTACT_HIGH
    if has_n:
        cell.add("ndiffc", x - HALF, n_contact[0], x + HALF, n_contact[1])
    if has_p:
        for low, high in contacts:
            cell.add("pdiffc", x - HALF, low, x + HALF, high)

    n_li = (n_contact[0] - r.LI_5, n_contact[1] + r.LI_5)
    for span in n_mcons:
        n_li = _span(n_li, span)
    if column.n_net == "VGND":
        n_li = (tp.VGND_Y, n_li[1])
    p_li = (contacts[0][0] - r.LI_5, contacts[-1][1] + r.LI_5)
    for span in p_mcons:
        p_li = _span(p_li, span)
    if column.p_net == "VPWR":
        p_li = (p_li[0], tp.VPWR_Y)

    if _crosses(column):
        span = _span(n_li, p_li)
        xs = _span(strip, strip_pin) if strip_pin else strip
        cell.add("locali", xs[0], span[0], xs[1], span[1])
        if chan:
            cell.add("locali", strip[0], chan[0], strip[1], chan[1])
    else:
        if has_n:
            cell.add("locali", strip[0], n_li[0], strip[1], n_li[1])
        if has_p:
            cell.add("locali", strip[0], p_li[0], strip[1], p_li[1])
        if chan:
            cell.add("locali", strip[0], chan[0], strip[1], chan[1])
            if strip_pin:
                xs = _span(strip, strip_pin)
                cell.add("locali", xs[0], pin_y[0], xs[1], pin_y[1])

    if strip_pin:
        net = column.n_net if _crosses(column) else column.pad
        cell.label(net, "locali", strip_pin[0], pin_y[0], strip_pin[1], pin_y[1])


# ----------------------------------------------------------------------------
# Rails, wells, bands and properties
# ----------------------------------------------------------------------------
def _draw_frame(cell, netlist, kind="logic"):
    width = cell.width
    half_rail = tp.RAIL_MET1_WIDTH // 2
    half_li = tp.RAIL_LI_WIDTH // 2
    for y in (tp.VGND_Y, tp.VPWR_Y):
        cell.add("metal1", 0, y - half_rail, width, y + half_rail)
        cell.add("locali", 0, y - half_li, width, y + half_li)
        for x in range(tp.RAIL_MCON_X0, width, tp.RAIL_MCON_PITCH):
            cell.add("viali", x - HALF, y - HALF, x + HALF, y + HALF)
    cell.add("nwell", -tp.NWELL_SIDE, tp.NWELL_BOTTOM, width + tp.NWELL_SIDE, tp.NWELL_TOP)
    x0 = tp.RAIL_MCON_X0
    cell.add("pwell", x0 - HALF, -HALF, x0 + HALF, HALF)

    ports = set(netlist.ports)
    if "VGND" in ports:
        cell.label("VGND", "metal1", x0 - HALF, -HALF, x0 + HALF, HALF)
    if "VPWR" in ports:
        cell.label("VPWR", "metal1", x0 - HALF, tp.VPWR_Y - HALF, x0 + HALF, tp.VPWR_Y + HALF)
    if "VNB" in ports:
        cell.label("VNB", "pwell", x0 - HALF, -HALF, x0 + HALF, HALF)
    if "VPB" in ports:
        cell.label("VPB", "nwell", x0 - HALF, tp.VPWR_Y - HALF, x0 + HALF, tp.VPWR_Y + HALF)

    if kind == "tap":
        cell.hint("NSDM", *tp.TAP_EDGE_NSDM)
        cell.hint("PSDM", *tp.TAP_PSDM_BAND)
        cell.hint("NSDM", *tp.TAP_NSDM_BAND)
        cell.hint("PSDM", *tp.TAP_EDGE_PSDM)
        cell.hint("HVTP", *tp.HVTP_BAND)
        cell.properties["LEFclass"] = "CORE WELLTAP"
    else:
        cell.hint("NSDM", *tp.NSDM_BAND)
        cell.hint("PSDM", *tp.PSDM_BAND)
        for x1, y1, x2, y2 in hvtp_band(cell):
            cell.hint("HVTP", y1, y2, x1, x2)
        cell.hint("NPC", *tp.NPC_BAND)
        cell.properties["LEFclass"] = "CORE SPACER" if kind == "fill" else "CORE"
    cell.properties["LEFsite"] = tp.SITE
    cell.properties["LEFsymmetry"] = "X Y"


def hvtp_band(cell):
    """Boxes of the HVTP band, open around every pfet_01v8 gate.

    An opening runs the band's full height, because a full-height finger
    leaves only 55 nm of band above it, under hvtp.1. Where it meets the VPWR
    edge it is clean against a whole band in the row flipped above, but not
    against another opening there.
    """
    gates = sorted(cell.pfets, key=lambda gate: (gate[2], gate[0]))
    plain = [gate for gate in gates if gate[1] == "pmos"]
    hvt = [gate for gate in gates if gate[1] != "pmos"]
    for hvt_name, _, x1, x2 in hvt:
        for name, _, left, right in plain:
            gap = max(left - x2, x1 - right)
            if gap < HVTP_GAP:
                raise LayoutError(f"{cell.name}: pfet_01v8 {name} is {gap} nm from the hvt gate of {hvt_name}, "
                                  f"an HVTP opening needs {HVTP_GAP}")

    # openings closer than an HVTP piece's width merge, and with no hvt gate
    # they all merge
    openings = []
    for name, _, left, right in plain:
        low, high = left - r.HVTP_4, right + r.HVTP_4
        if openings and (not hvt or low - openings[-1][1] < r.HVTP_2):
            openings[-1][1] = high
        else:
            openings.append([low, high, name])

    pieces = []
    start = 0
    for low, high, _ in openings:
        pieces.append((start, low))
        start = high
    pieces.append((start, cell.width))
    if pieces[0][1] < r.HVTP_1 or cell.width - pieces[-1][0] < r.HVTP_1:
        name = openings[0][2] if pieces[0][1] < r.HVTP_1 else plain[-1][0]
        raise LayoutError(f"{cell.name}: the HVTP opening of {name} leaves less than {r.HVTP_1} nm "
                          "of the band at the cell side")

    # With no hvt gate the side pieces stop an hvtp spacing short of the VPWR
    # edge, to clear whatever band or opening the row above has there.
    y1, y2 = tp.HVTP_BAND
    if plain and not hvt:
        y2 -= r.HVTP_2
    return [(x1, y1, x2, y2) for x1, x2 in pieces]


def draw_plain(cell_name, recipe, netlist):
    if netlist.devices:
        raise LayoutError(f"{cell_name}: a {recipe.kind} cell holds no devices, the netlist has "
                          f"{sorted(netlist.devices)[0]}")
    cell = Cell(cell_name, tp.SITE_WIDTH * recipe.sites, ports=list(netlist.ports),
                directions=dict(netlist.pin_dirs))
    if recipe.kind == "tap":
        x = tp.SITE_WIDTH // 2
        left, right = x - HALF - 10, x + HALF + 10
        for layer, contact, (y1, y2), rail in (
            ("psubdiff", "psubdiffcont", tp.PTAP_SPAN, tp.VGND_Y),
            ("nsubdiff", "nsubdiffcont", tp.NTAP_SPAN, tp.VPWR_Y),
        ):
            cell.add(layer, left, y1, right, y2)
            middle = (y1 + y2) // 2 // MAG_UNIT * MAG_UNIT
            cell.add(contact, x - HALF, middle - HALF, x + HALF, middle + HALF)
            low, high = (rail, middle + HALF + r.LI_5) if rail == tp.VGND_Y else (middle - HALF - r.LI_5, rail)
            cell.add("locali", x - HALF, low, x + HALF, high)
    _draw_frame(cell, netlist, recipe.kind)
    return cell
