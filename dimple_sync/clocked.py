# ============================================================================
# clocked.py: geometry of the clocked cells, two rows and two pad rows
# ============================================================================
# A clocked latch needs gates that exist in one row only, because the clock
# devices of a clocked inverter take opposite phases in the two rows. Where
# the inner fingers are 0.42 um, the n-diffusion ends at 0.655 and the
# p-diffusion starts at 1.725, which leaves room for two rows of poly
# contacts: a low row for gates that reach up from the NMOS row and a high
# row for gates that reach down from the PMOS row. Each row of contacts
# carries an li1 lane. The recipe places columns and gates along x, and the
# columns are packed left to right against every shape already placed.

from dataclasses import dataclass, field

from . import rules as r
from . import template as tp
from .layout import HALF, HVTP_EDGE, HVTP_GAP, Cell, LayoutError, _draw_frame, _nm, _pmos_layer, check_widths
from .recipes import Cut, Diff, Lane, Post, Track

# ----------------------------------------------------------------------------
# Heights, nm
# ----------------------------------------------------------------------------
N_LICON      = (335, 505)                    # inner n-contact
N_LICON_RAIL = (295, 465)                    # n-contact on VGND
P_LICON      = (1875, 2045)                  # p-contact, high in every finger
N_LI         = (N_LICON[0] - r.LI_5, N_LICON[1] + r.LI_5)
P_LI         = (P_LICON[0] - r.LI_5, P_LICON[1] + r.LI_5)
GATE_BOTTOM  = tp.NDIFF_BOTTOM - r.POLY_8
GATE_TOP     = tp.PDIFF_TOP + r.POLY_8
P_POLYCONT   = 235                           # Magic's poly contact to p-diffusion
LANE_A       = (845, 1015)
LANE_B       = (1320, 1490)
MCON_REACH   = (HALF + r.M1_5, HALF + r.M1_4)
PAD_POLY_X   = HALF + r.LICON_8
SVT_HVT      = HVTP_GAP                      # pfet_01v8 gate to pfet_01v8_hvt gate
SPLIT        = 2 * (HALF + r.LICON_5A) + r.DIFFTAP_3

SPACING = {"li": r.LI_3, "poly": r.POLY_2, "metal1": r.M1_2, "mcon": r.CT_2, "licon": r.LICON_2}


def track_span(track):
    y = tp.track_y(track)
    return (y - HALF, y + HALF)


# ----------------------------------------------------------------------------
# Shapes with nets
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Shape:
    layer: str
    x1: int
    y1: int
    x2: int
    y2: int
    net: str


def _clear(a, b, space):
    return a.x2 + space <= b.x1 or b.x2 + space <= a.x1 or a.y2 + space <= b.y1 or b.y2 + space <= a.y1


def spacing_errors(shapes):
    """Pairs of shapes on different nets closer than the layer's spacing."""
    errors = []
    by_layer = {}
    for shape in shapes:
        by_layer.setdefault(shape.layer, []).append(shape)
    for layer, items in sorted(by_layer.items()):
        space = SPACING.get(layer)
        if space is None:
            continue
        items = sorted(items, key=lambda s: s.x1)
        for index, a in enumerate(items):
            for b in items[index + 1:]:
                if b.x1 >= a.x2 + space + 3000:
                    break
                if a.net != b.net and not _clear(a, b, space):
                    errors.append((layer, a, b))
    return errors


# ----------------------------------------------------------------------------
# Drawer
# ----------------------------------------------------------------------------
class _Drawer:
    def __init__(self, cell_name, recipe, netlist):
        self.name = cell_name
        self.recipe = recipe
        self.netlist = netlist
        self.stations = {}
        self.order = []
        for station in recipe.stations:
            if station.name in self.stations:
                raise LayoutError(f"{cell_name}: station {station.name} appears twice")
            self.stations[station.name] = station
            self.order.append(station.name)
        self.x = {}
        self.shapes = []            # final shapes with nets, for the own spacing check
        self.rows = {}              # station -> {"n": (net, contact), "p": ...}
        self.profile = {}           # station -> (n_top, p_bottom)
        self.pad_y = {}             # post or cut -> (row, polycont y span)
        self.covers = {}            # (station, side) -> y spans that wires add to its li1
        self.vias = {}              # station -> [(side, track)]
        for wire in recipe.wires:
            if isinstance(wire, Lane):
                span = LANE_A if wire.lane == "A" else LANE_B
            elif isinstance(wire, Track):
                span = track_span(wire.track)
            else:
                raise LayoutError(f"{cell_name}: unknown wire {wire}")
            for name, side in wire.anchors:
                self.covers.setdefault((name, side), []).append(span)
                if isinstance(wire, Track):
                    self.vias.setdefault(name, []).append((side, wire.track))

    # -- netlist access ------------------------------------------------------
    def device(self, name):
        if name not in self.netlist.devices:
            raise LayoutError(f"{self.name}: recipe device {name} is not in the netlist")
        return self.netlist.devices[name]

    def terminal(self, reference):
        device, _, which = reference.partition(".")
        return self.device(device).terminal(which)

    def one_net(self, references, where):
        nets = {self.terminal(reference) for reference in references}
        if len(nets) != 1:
            raise LayoutError(f"{self.name}: {where} joins nets {sorted(nets)}")
        return nets.pop()

    # -- checks of the recipe against the netlist ----------------------------
    def check_devices(self):
        placed = []
        for station in self.recipe.stations:
            if isinstance(station, Post):
                placed += [name for name in (station.n, station.p) if name]
        for name in placed:
            self.device(name)
        twice = sorted({name for name in placed if placed.count(name) > 1})
        if twice:
            raise LayoutError(f"{self.name}: recipe places {twice[0]} twice")
        missing = sorted(set(self.netlist.devices) - set(placed))
        if missing:
            raise LayoutError(f"{self.name}: netlist device {missing[0]} is not placed by the recipe")
        for station in self.recipe.stations:
            if isinstance(station, Post):
                if station.n is None and station.p is None:
                    raise LayoutError(f"{self.name}: post {station.name} holds no device")
                if station.n and "nfet" not in self.device(station.n).model:
                    raise LayoutError(f"{self.name}: {station.n} in the NMOS row is not an nfet")
                if station.p and "pfet" not in self.device(station.p).model:
                    raise LayoutError(f"{self.name}: {station.p} in the PMOS row is not a pfet")
                if station.n and station.p and self.device(station.n).gate != self.device(station.p).gate:
                    raise LayoutError(f"{self.name}: {station.n} and {station.p} share post {station.name} "
                                      "but not a gate net")

    def gate_net(self, post):
        return self.device(post.n or post.p).gate

    # -- rows: islands, nets and finger heights -------------------------------
    def read_rows(self):
        """Net and contact of each row at each column, and every island's height."""
        stations = self.recipe.stations
        for index, station in enumerate(stations):
            if isinstance(station, Diff):
                rows = {}
                for row, refs, plain in (("n", station.n, station.n_plain), ("p", station.p, station.p_plain)):
                    if refs:
                        rows[row] = (self.one_net(refs, f"column {station.name} {row}"), not plain)
                self.rows[station.name] = rows

        for row in ("n", "p"):
            island = []
            for index, station in enumerate(stations):
                if isinstance(station, Cut):
                    self._close(row, island)
                    island = []
                elif isinstance(station, Diff):
                    if row in self.rows[station.name]:
                        island.append(station)
                    else:
                        self._close(row, island)
                        island = []
                else:
                    island.append(station)
            self._close(row, island)

    def _close(self, row, island):
        columns = [s for s in island if isinstance(s, Diff)]
        posts = [s for s in island if isinstance(s, Post) and getattr(s, row)]
        if not columns:
            if posts:
                raise LayoutError(f"{self.name}: {getattr(posts[0], row)} has no diffusion column beside it")
            return
        # posts outside the first and last column have no diffusion
        first = island.index(columns[0])
        last = island.index(columns[-1])
        for station in island[:first] + island[last + 1:]:
            if isinstance(station, Post) and getattr(station, row):
                raise LayoutError(f"{self.name}: {getattr(station, row)} sits outside its island")
        body = island[first:last + 1]
        for end in (columns[0], columns[-1]):
            if not self.rows[end.name][row][1]:
                raise LayoutError(f"{self.name}: island end {end.name} {row} must be contacted")
        widths = {_nm(self.device(getattr(s, row)).w) for s in posts}
        if len(widths) > 1:
            raise LayoutError(f"{self.name}: devices {[getattr(s, row) for s in posts]} share diffusion "
                              "but differ in width")
        width = widths.pop() if widths else (420 if row == "n" else 420)
        for station in body:
            n_top, p_bottom = self.profile.get(station.name, (None, None))
            if row == "n":
                n_top = tp.NDIFF_BOTTOM + width
            else:
                p_bottom = tp.PDIFF_TOP - width
            self.profile[station.name] = (n_top, p_bottom)

        # terminals of each device must sit on the columns beside it
        for position, station in enumerate(body):
            if not isinstance(station, Post):
                continue
            name = getattr(station, row)
            left = body[position - 1] if position > 0 else None
            right = body[position + 1] if position + 1 < len(body) else None
            if not isinstance(left, Diff) or not isinstance(right, Diff):
                raise LayoutError(f"{self.name}: post {station.name} needs a column on each side")
            if name is None:
                if self.rows[left.name][row][0] != self.rows[right.name][row][0]:
                    raise LayoutError(f"{self.name}: diffusion runs under post {station.name} from "
                                      f"{self.rows[left.name][row][0]} to {self.rows[right.name][row][0]}")
                continue
            device = self.device(name)
            sides = {self.rows[left.name][row][0], self.rows[right.name][row][0]}
            if sides != {device.drain, device.source}:
                raise LayoutError(f"{self.name}: {name} joins {device.drain} and {device.source}, "
                                  f"its columns hold {sorted(sides)}")
        for station in body:
            if isinstance(station, Diff):
                refs = getattr(station, row)
                for reference in refs:
                    device = reference.partition(".")[0]
                    if device not in [getattr(s, row) for s in body if isinstance(s, Post)]:
                        raise LayoutError(f"{self.name}: {reference} is not beside column {station.name}")

    # -- heights ---------------------------------------------------------------
    def n_top(self, name):
        value = self.profile.get(name, (None, None))[0]
        return value if value is not None else tp.NDIFF_BOTTOM + 420

    def p_bottom(self, name):
        value = self.profile.get(name, (None, None))[1]
        return value if value is not None else tp.PDIFF_TOP - 420

    def neighbourhood(self, name):
        index = self.order.index(name)
        names = self.order[max(0, index - 1):index + 2]
        return max(self.n_top(n) for n in names), min(self.p_bottom(n) for n in names)

    def polycont(self, name, row):
        n_top, p_bottom = self.neighbourhood(name)
        if row == "low":
            bottom = n_top + r.LICON_14
            span = (bottom, bottom + r.LICON_1)
            if span[1] + P_POLYCONT > p_bottom:
                raise LayoutError(f"{self.name}: no room for a low poly contact at {name}")
        elif row == "high":
            top = p_bottom - P_POLYCONT
            span = (top - r.LICON_1, top)
            if span[0] < LANE_A[1] + r.LI_3 or span[0] < n_top + r.LICON_14:
                raise LayoutError(f"{self.name}: no room for a high poly contact at {name}")
        else:
            raise LayoutError(f"{self.name}: pad row {row!r} is not low or high")
        return span

    # -- shapes of one station, relative to its centre -------------------------
    def local_shapes(self, station):
        shapes = []
        if isinstance(station, Diff):
            rows = self.rows[station.name]
            n = rows.get("n")
            p = rows.get("p")
            crossing = n and p and n[1] and p[1] and n[0] == p[0]
            if n and n[1]:
                licon = N_LICON_RAIL if n[0] == "VGND" else N_LICON
                shapes.append(Shape("licon", -HALF, licon[0], HALF, licon[1], n[0]))
            if p and p[1]:
                shapes.append(Shape("licon", -HALF, P_LICON[0], HALF, P_LICON[1], p[0]))
            for side, span in self.column_li(station).items():
                shapes.append(Shape("li", -HALF, span[0], HALF, span[1], rows[side][0]))
            for row, side in (("n", n), ("p", p)):
                if side:
                    licon = N_LICON if row == "n" else P_LICON
                    low, high = (tp.NDIFF_BOTTOM, self.n_top(station.name)) if row == "n" else \
                        (self.p_bottom(station.name), tp.PDIFF_TOP)
                    shapes.append(Shape(f"diff_{row}", -HALF - r.LICON_5A, low, HALF + r.LICON_5A, high, side[0]))
        elif isinstance(station, Post):
            net = self.gate_net(station)
            bottom, top = self.strip(station)
            shapes.append(Shape("poly", 0, bottom, tp.GATE_L, top, net))
            if station.p:
                shapes.append(Shape(_pmos_layer(self.device(station.p).model), 0, self.p_bottom(station.name),
                                    tp.GATE_L, tp.PDIFF_TOP, net))
            if station.pad:
                y = self.polycont(station.name, station.pad)
                centre = tp.GATE_L // 2
                shapes.append(Shape("poly", centre - PAD_POLY_X, y[0] - r.LICON_8A, centre + PAD_POLY_X,
                                    y[1] + r.LICON_8A, net))
                low, high = self.pad_li(station)
                shapes.append(Shape("li", centre - HALF, low, centre + HALF, high, net))
        elif isinstance(station, Cut) and station.pad:
            post = self.stations[station.pad]
            net = self.gate_net(post)
            y = self.polycont(station.name, station.pad_row)
            shapes.append(Shape("poly", -PAD_POLY_X, y[0] - r.LICON_8A, PAD_POLY_X, y[1] + r.LICON_8A, net))
            low, high = self.pad_li(station)
            shapes.append(Shape("li", -HALF, low, HALF, high, net))
        centre = tp.GATE_L // 2 if isinstance(station, Post) else 0
        for side, track in self.vias.get(station.name, []):
            net = self.side_net(station, side)
            y = tp.track_y(track)
            shapes.append(Shape("mcon", centre - HALF, y - HALF, centre + HALF, y + HALF, net))
            shapes.append(Shape("metal1", centre - MCON_REACH[0], y - MCON_REACH[1], centre + MCON_REACH[0],
                                y + MCON_REACH[1], net))
        return shapes

    def side_net(self, station, side):
        if side == "pad":
            post = station if isinstance(station, Post) else self.stations[station.pad]
            return self.gate_net(post)
        rows = self.rows[station.name]
        return rows["n" if side == "x" else side][0]

    def column_li(self, station):
        """li1 of a column: contacts, rails, the crossing strip and what wires add."""
        rows = self.rows[station.name]
        n, p = rows.get("n"), rows.get("p")
        spans = {}
        if n and n[1]:
            licon = N_LICON_RAIL if n[0] == "VGND" else N_LICON
            spans["n"] = [tp.VGND_Y if n[0] == "VGND" else N_LI[0], licon[1] + r.LI_5]
        if p and p[1]:
            spans["p"] = [P_LI[0], tp.VPWR_Y if p[0] == "VPWR" else P_LI[1]]
        crossing = n and p and n[1] and p[1] and n[0] == p[0]
        for side in ("n", "p", "x"):
            for span in self.covers.get((station.name, side), []):
                target = "n" if side == "x" else side
                if target not in spans:
                    raise LayoutError(f"{self.name}: a wire reaches column {station.name} {side}, "
                                      "which has no contact")
                if side == "x" and not crossing:
                    raise LayoutError(f"{self.name}: column {station.name} does not cross the channel")
                spans[target] = [min(spans[target][0], span[0]), max(spans[target][1], span[1])]
        if crossing:
            return {"n": [min(spans["n"][0], spans["p"][0]), max(spans["n"][1], spans["p"][1])]}
        return spans

    def pad_li(self, station):
        if isinstance(station, Post):
            y = self.polycont(station.name, station.pad)
        else:
            y = self.polycont(station.name, station.pad_row)
        spans = [(y[0] - r.LI_5, y[1] + r.LI_5)] + self.covers.get((station.name, "pad"), [])
        if station.pin:
            spans += [track_span(t) for t in station.pin]
        return min(s[0] for s in spans), max(s[1] for s in spans)

    def strip(self, post):
        """Vertical extent of a post's poly."""
        name = post.name
        if post.n and post.p:
            return GATE_BOTTOM, GATE_TOP
        reach = []
        if post.pad:
            y = self.polycont(name, post.pad)
            reach += [y[0] - r.LICON_8A, y[1] + r.LICON_8A]
        partner = self.partner(post)
        if partner:
            row = partner[1]
            y = self.polycont(partner[0], row)
            reach += [y[0] - r.LICON_8A, y[1] + r.LICON_8A]
        for split in self.recipe.stations:
            if isinstance(split, Cut) and split.pad == name:
                y = self.polycont(split.name, split.pad_row)
                reach += [y[0] - r.LICON_8A, y[1] + r.LICON_8A]
        if post.n:
            top = max(reach + [self.n_top(name) + r.POLY_8])
            return GATE_BOTTOM, top
        bottom = min(reach + [self.p_bottom(name) - r.POLY_8])
        return bottom, GATE_TOP

    def partner(self, post):
        """Station and pad row of the poly contact that a joined post reaches."""
        if not post.join:
            return None
        seen = set()
        other = self.stations.get(post.join)
        while True:
            if not isinstance(other, Post) or other.name in seen:
                raise LayoutError(f"{self.name}: post {post.name} joins {post.join}, which reaches no pad")
            seen.add(other.name)
            if other.pad:
                return other.name, other.pad
            for cut in self.recipe.stations:
                if isinstance(cut, Cut) and cut.pad == other.name:
                    return cut.name, cut.pad_row
            other = self.stations.get(other.join)

    # -- placement -------------------------------------------------------------
    def place(self):
        self.pack(0)

    def pack(self, shift):
        self.x = {}
        placed = []
        previous = None
        last_column_x = None
        svt_gates, hvt_gates = [], []
        for station in self.recipe.stations:
            local = self.local_shapes(station)
            if previous is None:
                lowest = tp.EDGE_DIFF + r.LICON_5A + HALF + shift
            else:
                lowest = self.x[previous] + 5
            if isinstance(station, Diff) and last_column_x is not None and \
                    isinstance(self.stations[previous], Cut):
                lowest = max(lowest, last_column_x + SPLIT)
            if isinstance(station, Post):
                left = self.stations[previous]
                if isinstance(left, Diff):
                    lowest = max(lowest, self.x[previous] + HALF + r.LICON_11)
                layer = _pmos_layer(self.device(station.p).model) if station.p else None
                if layer == "pmos":
                    lowest = max(lowest, HVTP_EDGE, *[x + tp.GATE_L + SVT_HVT for x in hvt_gates])
                elif layer == "pmoshvt":
                    lowest = max(lowest, *[x + tp.GATE_L + SVT_HVT for x in svt_gates]) if svt_gates else lowest
            if isinstance(station, Diff) and isinstance(self.stations.get(previous), Post):
                lowest = max(lowest, self.x[previous] + tp.GATE_L + r.LICON_11 + HALF)
            x = lowest
            for shape in local:
                for other in placed:
                    space = _rule(shape, other)
                    if space is None:
                        continue
                    if shape.y2 + space <= other.y1 or other.y2 + space <= shape.y1:
                        continue
                    x = max(x, other.x2 + space - shape.x1)
            x += station.space
            if station.align:
                offset = tp.GATE_L // 2 if isinstance(station, Post) else 0
                centre = x + offset
                centre = tp.PIN_TRACK_OFFSET + tp.SITE_WIDTH * -(-(centre - tp.PIN_TRACK_OFFSET) // tp.SITE_WIDTH)
                x = centre - offset
            x = -(-x // 5) * 5
            self.x[station.name] = x
            placed += [Shape(s.layer, s.x1 + x, s.y1, s.x2 + x, s.y2, s.net) for s in local]
            if isinstance(station, Post) and station.p:
                layer = _pmos_layer(self.device(station.p).model)
                (svt_gates if layer == "pmos" else hvt_gates).append(x)
            if isinstance(station, Diff):
                last_column_x = x
            previous = station.name
        self.placed = placed

        right = max(s.x2 for s in placed if s.layer != "li") + tp.EDGE_DIFF
        right = max(right, max(s.x2 for s in placed) + tp.EDGE_LI)
        right = max([right] + [x + tp.GATE_L + HVTP_EDGE for x in svt_gates])
        self.width = -(-right // tp.SITE_WIDTH) * tp.SITE_WIDTH


def _rule(a, b):
    """Spacing between two shapes during packing, None where none applies."""
    if a.layer == b.layer and a.layer in ("li", "poly", "metal1", "mcon") and a.net == b.net:
        return None
    pair = {a.layer, b.layer}
    if a.layer == b.layer:
        if a.layer in SPACING:
            return SPACING[a.layer]
        if a.layer in ("diff_n", "diff_p"):
            return None
        return None
    if pair == {"poly", "licon"}:
        return r.LICON_11
    return None


# ============================================================================
# Drawing
# ============================================================================
def draw(cell_name, recipe, netlist):
    check_widths(cell_name, netlist)
    drawer = _Drawer(cell_name, recipe, netlist)
    drawer.check_devices()
    drawer.read_rows()
    drawer.place()
    cell = Cell(cell_name, drawer.width, ports=list(netlist.ports), directions=dict(netlist.pin_dirs))
    _Painter(drawer, cell).paint()
    _draw_frame(cell, netlist)
    _bands(drawer, cell)
    errors = spacing_errors(drawer.shapes)
    if errors:
        layer, a, b = errors[0]
        raise LayoutError(f"{cell_name}: {layer} of {a.net} at x {a.x1}..{a.x2} y {a.y1}..{a.y2} is too close "
                          f"to {b.net} at x {b.x1}..{b.x2} y {b.y1}..{b.y2} ({len(errors)} such pairs)")
    return cell


class _Painter:
    def __init__(self, drawer, cell):
        self.d = drawer
        self.cell = cell

    def add(self, layer, x1, y1, x2, y2, net=None):
        self.cell.add(layer, x1, y1, x2, y2)
        if net is not None:
            name = {"locali": "li", "metal1": "metal1", "poly": "poly", "viali": "mcon"}.get(layer)
            if name:
                self.d.shapes.append(Shape(name, x1, y1, x2, y2, net))

    def paint(self):
        self.diffusion()
        self.posts()
        self.wires()
        self.columns()
        self.pins()

    # -- diffusion and gates ------------------------------------------------------
    def diffusion(self):
        d = self.d
        for row in ("n", "p"):
            start = None
            previous_column = None
            for station in d.recipe.stations + [Cut("__end")]:
                has = isinstance(station, Diff) and row in d.rows[station.name]
                if isinstance(station, Diff) and has:
                    if start is None:
                        start = station
                    previous_column = station
                    continue
                if isinstance(station, Post):
                    continue
                if start is not None:
                    self.island(row, start, previous_column)
                start = None
                previous_column = None

    def island(self, row, first, last):
        d = self.d
        left = d.x[first.name] - HALF - r.LICON_5A
        right = d.x[last.name] + HALF + r.LICON_5A
        if row == "n":
            low, high = tp.NDIFF_BOTTOM, d.n_top(first.name)
        else:
            low, high = d.p_bottom(first.name), tp.PDIFF_TOP
        layer = "ndiff" if row == "n" else "pdiff"
        edges = [left]
        names = d.order[d.order.index(first.name):d.order.index(last.name) + 1]
        for name in names:
            station = d.stations[name]
            if isinstance(station, Post) and getattr(station, row):
                edges += [d.x[name], d.x[name] + tp.GATE_L]
        edges.append(right)
        for a, b in zip(edges[0::2], edges[1::2]):
            self.cell.add(layer, a, low, b, high)
        for name in names:
            station = d.stations[name]
            if isinstance(station, Post) and getattr(station, row):
                x = d.x[name]
                if row == "n":
                    self.cell.add("nmos", x, low, x + tp.GATE_L, high)
                else:
                    model = d.device(station.p).model
                    self.cell.pfet(station.p, _pmos_layer(model), x, low, x + tp.GATE_L, high)

    def posts(self):
        d = self.d
        for station in d.recipe.stations:
            if isinstance(station, Post):
                x = d.x[station.name]
                net = d.gate_net(station)
                bottom, top = d.strip(station)
                self.add("poly", x, bottom, x + tp.GATE_L, top, net)
                if station.pad:
                    self.pad(station.name, x + tp.GATE_L // 2, station.pad, net)
                if station.join:
                    other = d.stations[station.join]
                    y = d.polycont(*d.partner(station))
                    a, b = sorted((x, d.x[other.name]))
                    between = [n for n in d.order[min(d.order.index(station.name), d.order.index(other.name)) + 1:
                                                  max(d.order.index(station.name), d.order.index(other.name))]
                               if isinstance(d.stations[n], Post)]
                    if between:
                        raise LayoutError(f"{d.name}: the bridge from {station.name} to {other.name} crosses "
                                          f"post {between[0]}")
                    self.add("poly", a, y[0] - r.LICON_8A, b + tp.GATE_L, y[1] + r.LICON_8A, net)
            elif isinstance(station, Cut) and station.pad:
                post = d.stations[station.pad]
                if not isinstance(post, Post):
                    raise LayoutError(f"{d.name}: split {station.name} bridges to {station.pad}, not a post")
                x = d.x[station.name]
                net = d.gate_net(post)
                y = self.pad(station.name, x, station.pad_row, net)
                gate_x = d.x[post.name]
                a, b = sorted((x - PAD_POLY_X, gate_x))
                b = max(b + tp.GATE_L, x + PAD_POLY_X)
                between = [n for n in d.order[min(d.order.index(station.name), d.order.index(post.name)) + 1:
                                              max(d.order.index(station.name), d.order.index(post.name))]
                           if isinstance(d.stations[n], Post)]
                if between:
                    raise LayoutError(f"{d.name}: the bridge from {station.name} to {post.name} crosses post "
                                      f"{between[0]}")
                self.add("poly", a, y[0] - r.LICON_8A, b, y[1] + r.LICON_8A, net)

    def pad(self, name, x, row, net):
        y = self.d.polycont(name, row)
        self.add("polycont", x - HALF, y[0], x + HALF, y[1])
        self.add("poly", x - PAD_POLY_X, y[0] - r.LICON_8A, x + PAD_POLY_X, y[1] + r.LICON_8A, net)
        self.d.pad_y[name] = (row, y)
        return y

    # -- wires --------------------------------------------------------------------
    def anchor(self, station_name, side):
        d = self.d
        if station_name not in d.stations:
            raise LayoutError(f"{d.name}: wire anchor {station_name} is not a station")
        station = d.stations[station_name]
        x = d.x[station_name]
        if side == "pad":
            if isinstance(station, Post):
                if not station.pad:
                    raise LayoutError(f"{d.name}: post {station_name} has no pad for a wire")
                return x + tp.GATE_L // 2, d.gate_net(station)
            if isinstance(station, Cut) and station.pad:
                return x, d.gate_net(d.stations[station.pad])
            raise LayoutError(f"{d.name}: {station_name} has no pad for a wire")
        if not isinstance(station, Diff):
            raise LayoutError(f"{d.name}: {station_name} side {side} is not a column")
        rows = d.rows[station_name]
        if side == "x":
            if not ("n" in rows and "p" in rows and rows["n"][0] == rows["p"][0] and rows["n"][1] and rows["p"][1]):
                raise LayoutError(f"{d.name}: column {station_name} does not cross the channel")
            return x, rows["n"][0]
        if side not in rows or not rows[side][1]:
            raise LayoutError(f"{d.name}: column {station_name} has no {side} contact")
        return x, rows[side][0]

    def wires(self):
        d = self.d
        for wire in d.recipe.wires:
            points = [(name, side) + self.anchor(name, side) for name, side in wire.anchors]
            nets = {point[3] for point in points}
            if len(nets) != 1:
                raise LayoutError(f"{d.name}: wire {wire} joins nets {sorted(nets)}")
            net = nets.pop()
            xs = [point[2] for point in points]
            if isinstance(wire, Lane):
                span = LANE_A if wire.lane == "A" else LANE_B
                self.add("locali", min(xs) - HALF, span[0], max(xs) + HALF, span[1], net)
            elif isinstance(wire, Track):
                y = tp.track_y(wire.track)
                self.add("metal1", min(xs) - HALF - r.M1_5, y - r.M1_1 // 2, max(xs) + HALF + r.M1_5,
                         y + r.M1_1 // 2, net)
                for name, side, x, _ in points:
                    self.add("viali", x - HALF, y - HALF, x + HALF, y + HALF, net)
                    self.add("metal1", x - MCON_REACH[0], y - MCON_REACH[1], x + MCON_REACH[0], y + MCON_REACH[1],
                             net)
            else:
                raise LayoutError(f"{d.name}: unknown wire {wire}")

    # -- li1 of columns, pads and pins ---------------------------------------------
    def columns(self):
        d = self.d
        for station in d.recipe.stations:
            x = d.x[station.name]
            if isinstance(station, Diff):
                rows = d.rows[station.name]
                n, p = rows.get("n"), rows.get("p")
                if n and n[1]:
                    licon = N_LICON_RAIL if n[0] == "VGND" else N_LICON
                    self.add("ndiffc", x - HALF, licon[0], x + HALF, licon[1])
                if p and p[1]:
                    self.add("pdiffc", x - HALF, P_LICON[0], x + HALF, P_LICON[1])
                for side, span in d.column_li(station).items():
                    self.add("locali", x - HALF, span[0], x + HALF, span[1], rows[side][0])
            elif (isinstance(station, Post) and station.pad) or (isinstance(station, Cut) and station.pad):
                centre = x + tp.GATE_L // 2 if isinstance(station, Post) else x
                net = d.gate_net(station) if isinstance(station, Post) else d.gate_net(d.stations[station.pad])
                low, high = d.pad_li(station)
                self.add("locali", centre - HALF, low, centre + HALF, high, net)

    def pins(self):
        d = self.d
        for station in d.recipe.stations:
            if not station.pin:
                continue
            x = d.x[station.name]
            if isinstance(station, Post):
                x += tp.GATE_L // 2
                if not station.pad:
                    raise LayoutError(f"{d.name}: pin at post {station.name} needs its pad")
                net = d.gate_net(station)
            elif isinstance(station, Cut):
                net = d.gate_net(d.stations[station.pad])
            else:
                rows = d.rows[station.name]
                net = rows["n"][0] if "n" in rows else rows["p"][0]
            if (x - tp.PIN_TRACK_OFFSET) % tp.SITE_WIDTH:
                raise LayoutError(f"{d.name}: pin {net} at {station.name} is off the pin tracks (x {x})")
            if net not in d.netlist.ports:
                raise LayoutError(f"{d.name}: pin at {station.name} is on {net}, not a port")
            low = min(track_span(t)[0] for t in station.pin)
            high = max(track_span(t)[1] for t in station.pin)
            self.add("locali", x - HALF, low, x + HALF, high, net)
            self.cell.label(net, "locali", x - HALF, low, x + HALF, high)


# ----------------------------------------------------------------------------
# Implant, threshold and nitride bands
# ----------------------------------------------------------------------------
def _bands(drawer, cell):
    """PSDM and NPC follow the pad rows where high poly contacts sit."""
    highs = [(name, y) for name, (row, y) in drawer.pad_y.items() if row == "high"]
    psdm = [box for box in cell.mask_hints.pop("PSDM")]
    npc = [box for box in cell.mask_hints.pop("NPC")]
    cuts = []
    for name, y in highs:
        station = drawer.stations[name]
        centre = drawer.x[name] + (tp.GATE_L // 2 if isinstance(station, Post) else 0)
        cuts.append((centre - HALF - 110, centre + HALF + 110, y))
    cuts.sort()
    merged = []
    for left, right, y in cuts:
        if merged and left - merged[-1][1] < 380:
            merged[-1][1] = max(merged[-1][1], right)
            merged[-1][2] = max(merged[-1][2], y[1])
        else:
            merged.append([left, right, y[1]])
    for x1, y1, x2, y2 in psdm:
        edges = [x1]
        for left, right, top in merged:
            edges += [max(x1, left), min(x2, right)]
        edges.append(x2)
        for a, b in zip(edges[0::2], edges[1::2]):
            if b > a:
                cell.hint("PSDM", y1, y2, a, b)
        for left, right, top in merged:
            a, b = max(x1, left), min(x2, right)
            if b > a:
                cell.hint("PSDM", top + 110, y2, a, b)
    # NPC: the row's band, and a box round every poly contact outside it
    boxes = []
    for name, (row, y) in drawer.pad_y.items():
        station = drawer.stations[name]
        centre = drawer.x[name] + (tp.GATE_L // 2 if isinstance(station, Post) else 0)
        low, high = y[0] - 100, y[1] + 100
        if low < tp.NPC_BAND[0] or high > tp.NPC_BAND[1]:
            boxes.append([centre - HALF - 100, centre + HALF + 100, low, high])
    boxes.sort()
    merged = []
    for box in boxes:
        if merged and box[0] - merged[-1][1] < 270:
            last = merged[-1]
            merged[-1] = [last[0], max(last[1], box[1]), min(last[2], box[2]), max(last[3], box[3])]
        else:
            merged.append(box)
    for x1, y1, x2, y2 in npc:
        cell.hint("NPC", y1, y2, x1, x2)
    for x1, x2, y1, y2 in merged:
        cell.hint("NPC", min(y1, tp.NPC_BAND[0]), max(y2, tp.NPC_BAND[1]), x1, x2)
