# ============================================================================
# clocked.py: geometry of the clocked cells
# ============================================================================
# A clocked latch needs gates that exist in one row only, because the clock
# devices of a clocked inverter take opposite phases in the two rows. The
# recipe places diffusion columns and gate posts along x, and each post holds
# an NMOS, a PMOS or both on one net. Columns and posts are packed left to
# right against every shape already placed.
#
# Every PMOS finger starts at the bottom of its row. A pfet_01v8 finger of
# 0.42 um then ends 0.605 um below VPWR, so its HVTP opening closes inside
# the cell and the band is whole at the VPWR edge, where flipped rows meet.
# Poly contacts sit in the one row of the channel. The reset gates reach a
# poly rail above the PMOS row instead of a met1 track.

from dataclasses import dataclass

from . import rules as r
from . import template as tp
from .layout import HALF, HVTP_EDGE, HVTP_GAP, Cell, LayoutError, _draw_frame, _nm, _pmos_layer, check_widths
from .recipes import Cut, Diff, Lane, Post, Rail, Tap, Track

# ----------------------------------------------------------------------------
# Heights, nm
# ----------------------------------------------------------------------------
N_LICON      = (335, 505)                    # inner n-contact
N_LICON_RAIL = (295, 465)                    # n-contact on VGND
N_LI         = (N_LICON[0] - r.LI_5, N_LICON[1] + r.LI_5)
P_LICON_TOP  = 2045                          # highest p-contact top, li1 0.17 clear of the VPWR rail
P_POLYCONT   = 235                           # Magic's poly contact to p-diffusion
GATE_BOTTOM  = tp.NDIFF_BOTTOM - r.POLY_8
LANE         = (845, 1015)                   # li1 run along the poly contact row
RAIL         = (2115, 2265)                  # reset poly, above every strip end by a poly space
MCON_REACH   = (HALF + r.M1_5, HALF + r.M1_4)
PAD_POLY_X   = HALF + r.LICON_8
SVT_HVT      = HVTP_GAP                      # pfet_01v8 gate to pfet_01v8_hvt gate
SPLIT        = 2 * (HALF + r.LICON_5A) + r.DIFFTAP_3
SVT_TOP_MAX  = tp.ROW_HEIGHT - r.HVTP_1 - r.HVTP_4
PIN_SLIP     = 40                            # a pin strip may sit this far beside its pad or column

SPACING = {"li": r.LI_3, "poly": r.POLY_2, "metal1": r.M1_2, "mcon": r.CT_2, "licon": r.LICON_2}


def track_span(track):
    y = tp.track_y(track)
    return (y - HALF, y + HALF)


def p_licon(p_top):
    top = min(p_top - r.LICON_5C, P_LICON_TOP)
    return top - r.LICON_1, top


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
    """Pairs of shapes on different nets closer than their layer's spacing."""
    errors = []
    by_layer = {}
    for shape in shapes:
        by_layer.setdefault(shape.layer, []).append(shape)
    for layer, items in sorted(by_layer.items()):
        space = SPACING.get(layer)
        if space is None:
            continue
        items = sorted(items, key=lambda s: s.x1)
        widest = max(s.x2 - s.x1 for s in items)
        for index, a in enumerate(items):
            for b in items[index + 1:]:
                if b.x1 > a.x1 + widest + space:
                    break
                if a.net != b.net and not _clear(a, b, space):
                    errors.append((layer, a, b))
    return errors


def _rule(a, b):
    """Spacing kept between two shapes while packing, None where none applies."""
    if a.layer == b.layer:
        if a.net == b.net:
            return None
        return SPACING.get(a.layer)
    if {a.layer, b.layer} == {"poly", "licon"}:
        return r.LICON_11
    return None


# ============================================================================
# Reading the recipe against the netlist, and packing
# ============================================================================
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
        self.rows = {}              # column -> {"n": (net, contacted), "p": ...}
        self.profile = {}           # station -> (n_top, p_top)
        self.pads = []              # stations holding a poly contact
        self.covers = {}            # (station, side) -> y spans that wires add to its li1
        self.vias = {}              # station -> [(side, track)]
        self.railed = set()
        self.taps = []              # left edges of the body-tie sites
        for wire in recipe.wires:
            if isinstance(wire, Rail):
                self.railed.update(wire.anchors)
                continue
            if isinstance(wire, Lane):
                span = LANE
            elif isinstance(wire, Track):
                span = track_span(wire.track)
            else:
                raise LayoutError(f"{cell_name}: unknown wire {wire}")
            for name, side in wire.anchors:
                if name not in self.stations:
                    raise LayoutError(f"{cell_name}: wire anchor {name} is not a station")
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

    def gate_net(self, post):
        return self.device(post.n or post.p).gate

    def pad_net(self, station):
        post = station if isinstance(station, Post) else self.stations[station.pad]
        return self.gate_net(post)

    # -- recipe against netlist ------------------------------------------------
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
                if station.pad or self.cut_of(station.name):
                    self.pads.append(station.name)
            elif isinstance(station, Cut) and station.pad:
                if not isinstance(self.stations.get(station.pad), Post):
                    raise LayoutError(f"{self.name}: cut {station.name} bridges to {station.pad}, not a post")
        for name in self.railed:
            if not isinstance(self.stations.get(name), Post):
                raise LayoutError(f"{self.name}: rail anchor {name} is not a post")

    def cut_of(self, post_name):
        for station in self.recipe.stations:
            if isinstance(station, Cut) and station.pad == post_name:
                return station
        return None

    # -- rows: islands, nets and finger heights ---------------------------------
    def read_rows(self):
        stations = self.recipe.stations
        for station in stations:
            if isinstance(station, Diff):
                rows = {}
                for row, refs, plain in (("n", station.n, station.n_plain), ("p", station.p, station.p_plain)):
                    if refs:
                        rows[row] = (self.one_net(refs, f"column {station.name} {row}"), not plain)
                self.rows[station.name] = rows
        for row in ("n", "p"):
            island = []
            for station in stations:
                if isinstance(station, (Cut, Tap)) or (isinstance(station, Diff) and row not in self.rows[station.name]):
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
        width = widths.pop() if widths else tp.MIN_W
        for station in body:
            n_top, p_top = self.profile.get(station.name, (None, None))
            if row == "n":
                n_top = tp.NDIFF_BOTTOM + width
            else:
                p_top = tp.PDIFF_BOTTOM + width
            self.profile[station.name] = (n_top, p_top)

        for position, station in enumerate(body):
            if not isinstance(station, Post):
                continue
            name = getattr(station, row)
            left, right = body[position - 1], body[position + 1]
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

    # -- heights -------------------------------------------------------------------
    def n_top(self, name):
        value = self.profile.get(name, (None, None))[0]
        return value if value is not None else tp.NDIFF_BOTTOM + tp.MIN_W

    def p_top(self, name):
        value = self.profile.get(name, (None, None))[1]
        return value if value is not None else tp.PDIFF_BOTTOM + tp.MIN_W

    def polycont(self, name):
        index = self.order.index(name)
        names = self.order[max(0, index - 1):index + 2]
        bottom = max(self.n_top(n) for n in names) + r.LICON_14
        if bottom + r.LICON_1 + P_POLYCONT > tp.PDIFF_BOTTOM:
            raise LayoutError(f"{self.name}: no room for a poly contact at {name}")
        return bottom, bottom + r.LICON_1

    def pad_station(self, post):
        """Station and polycont of the poly contact a post reaches, or None."""
        seen = set()
        current = post
        while True:
            if current.name in seen:
                raise LayoutError(f"{self.name}: posts joined in a circle at {post.name}")
            seen.add(current.name)
            if current.pad:
                return current.name
            cut = self.cut_of(current.name)
            if cut:
                return cut.name
            if not current.join:
                return None
            current = self.stations.get(current.join)
            if not isinstance(current, Post):
                raise LayoutError(f"{self.name}: post {post.name} joins a station that is not a post")

    # -- li1 of a column or pad, with what wires and pins add --------------------
    def column_li(self, station):
        rows = self.rows[station.name]
        n, p = rows.get("n"), rows.get("p")
        spans = {}
        if n and n[1]:
            licon = N_LICON_RAIL if n[0] == "VGND" else N_LICON
            spans["n"] = [tp.VGND_Y if n[0] == "VGND" else N_LI[0], licon[1] + r.LI_5]
        if p and p[1]:
            licon = p_licon(self.p_top(station.name))
            spans["p"] = [licon[0] - r.LI_5, tp.VPWR_Y if p[0] == "VPWR" else licon[1] + r.LI_5]
        crossing = bool(n and p and n[1] and p[1] and n[0] == p[0])
        for side in ("n", "p", "x"):
            extra = self.covers.get((station.name, side), [])
            if side == "x" and extra and not crossing:
                raise LayoutError(f"{self.name}: column {station.name} does not cross the channel")
            target = "n" if side == "x" else side
            for span in extra:
                if target not in spans:
                    raise LayoutError(f"{self.name}: a wire reaches column {station.name} {side}, "
                                      "which has no contact")
                spans[target] = [min(spans[target][0], span[0]), max(spans[target][1], span[1])]
        if station.pin:
            if not crossing:
                raise LayoutError(f"{self.name}: the pin at {station.name} needs a column that crosses")
            for track in station.pin:
                span = track_span(track)
                spans["n"] = [min(spans["n"][0], span[0]), max(spans["n"][1], span[1])]
        if crossing:
            return {"n": [min(spans["n"][0], spans["p"][0]), max(spans["n"][1], spans["p"][1])]}
        return spans

    def pad_li(self, station):
        y = self.polycont(station.name)
        spans = [(y[0] - r.LI_5, y[1] + r.LI_5)] + self.covers.get((station.name, "pad"), [])
        spans += [track_span(track) for track in station.pin]
        return min(s[0] for s in spans), max(s[1] for s in spans)

    def pin_net(self, station):
        if isinstance(station, Diff):
            return self.rows[station.name]["n"][0]
        return self.pad_net(station)

    def side_net(self, station, side):
        if side == "pad":
            return self.pad_net(station)
        rows = self.rows[station.name]
        return rows["n" if side == "x" else side][0]

    # -- poly of a post ------------------------------------------------------------
    def strip(self, post):
        name = post.name
        if post.n:
            bottom = GATE_BOTTOM
        else:
            bottom = tp.PDIFF_BOTTOM - r.POLY_8
        if post.p:
            top = self.p_top(name) + r.POLY_8
        else:
            top = self.n_top(name) + r.POLY_8
        pad = self.pad_station(post)
        if pad:
            y = self.polycont(pad)
            bottom = min(bottom, y[0] - r.LICON_8A)
            top = max(top, y[1] + r.LICON_8A)
        if name in self.railed:
            top = RAIL[1]
        return bottom, top

    # -- shapes of one station, relative to its origin ----------------------------
    def local_shapes(self, station):
        shapes = []
        centre = tp.GATE_L // 2 if isinstance(station, Post) else 0
        if isinstance(station, Diff):
            rows = self.rows[station.name]
            n, p = rows.get("n"), rows.get("p")
            if n and n[1]:
                licon = N_LICON_RAIL if n[0] == "VGND" else N_LICON
                shapes.append(Shape("licon", -HALF, licon[0], HALF, licon[1], n[0]))
            if p and p[1]:
                licon = p_licon(self.p_top(station.name))
                shapes.append(Shape("licon", -HALF, licon[0], HALF, licon[1], p[0]))
            for side, span in self.column_li(station).items():
                shapes.append(Shape("li", -HALF, span[0], HALF, span[1], rows[side][0]))
        elif isinstance(station, Post):
            net = self.gate_net(station)
            bottom, top = self.strip(station)
            shapes.append(Shape("poly", 0, bottom, tp.GATE_L, top, net))
            if station.p:
                shapes.append(Shape(_pmos_layer(self.device(station.p).model), 0, tp.PDIFF_BOTTOM,
                                    tp.GATE_L, self.p_top(station.name), net))
        if station.name in self.pads and (isinstance(station, Cut) or station.pad):
            net = self.pad_net(station)
            y = self.polycont(station.name)
            shapes.append(Shape("poly", centre - PAD_POLY_X, y[0] - r.LICON_8A, centre + PAD_POLY_X,
                                y[1] + r.LICON_8A, net))
            low, high = self.pad_li(station)
            shapes.append(Shape("li", centre - HALF, low, centre + HALF, high, net))
        if station.pin:
            low = min(track_span(t)[0] for t in station.pin)
            high = max(track_span(t)[1] for t in station.pin)
            shapes.append(Shape("li", centre - HALF - PIN_SLIP, low, centre + HALF + PIN_SLIP, high,
                                self.pin_net(station)))
        for side, track in self.vias.get(station.name, []):
            net = self.side_net(station, side)
            y = tp.track_y(track)
            shapes.append(Shape("mcon", centre - HALF, y - HALF, centre + HALF, y + HALF, net))
            shapes.append(Shape("metal1", centre - MCON_REACH[0], y - MCON_REACH[1], centre + MCON_REACH[0],
                                y + MCON_REACH[1], net))
        return shapes

    # -- packing -----------------------------------------------------------------
    def place(self):
        for station in self.recipe.stations:
            if isinstance(station, Cut) and station.pad:
                self.pads.append(station.name)
        placed = []
        previous = None
        last_column_x = None
        svt_gates, hvt_gates = [], []
        last_post_x = None
        tap_end = None
        for station in self.recipe.stations:
            if isinstance(station, Tap):
                # the tap's site keeps every neighbour as far as a cell edge would
                low = max([s.x2 + {"li": tp.EDGE_LI, "poly": tp.EDGE_POLY}.get(s.layer, 0)
                           for s in placed if s.layer in ("li", "poly")] + [0])
                if last_column_x is not None:
                    low = max(low, last_column_x + HALF + r.LICON_5A + tp.EDGE_DIFF)
                x = -(-low // 5) * 5
                self.x[station.name] = x
                self.taps.append(x)
                placed += [Shape(sh.layer, sh.x1 + x, sh.y1, sh.x2 + x, sh.y2, sh.net) for sh in tap_shapes()]
                tap_end = x + tp.SITE_WIDTH
                previous = station.name
                continue
            local = self.local_shapes(station)
            if previous is None:
                lowest = tp.EDGE_POLY + PAD_POLY_X if isinstance(station, Cut) else tp.EDGE_DIFF + r.LICON_5A + HALF
            else:
                lowest = self.x[previous] + 5
            before = self.stations.get(previous)
            if isinstance(station, Diff) and last_column_x is not None and isinstance(before, Cut):
                lowest = max(lowest, last_column_x + SPLIT)
            if isinstance(station, Post):
                if isinstance(before, Diff):
                    lowest = max(lowest, self.x[previous] + HALF + r.LICON_11)
                layer = _pmos_layer(self.device(station.p).model) if station.p else None
                if layer == "pmos":
                    lowest = max([lowest, HVTP_EDGE] + [x + tp.GATE_L + SVT_HVT for x in hvt_gates])
                elif layer == "pmoshvt":
                    lowest = max([lowest] + [x + tp.GATE_L + SVT_HVT for x in svt_gates])
            if isinstance(station, Diff) and isinstance(before, Post):
                lowest = max(lowest, self.x[previous] + tp.GATE_L + r.LICON_11 + HALF)
            if isinstance(station, Diff):
                lowest = max(lowest, tp.EDGE_DIFF + r.LICON_5A + HALF)
            if isinstance(before, Tap):
                lowest = max(lowest, tap_end + (tp.EDGE_DIFF + r.LICON_5A + HALF if isinstance(station, Diff)
                                                else tp.EDGE_POLY + PAD_POLY_X))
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
                track = tp.PIN_TRACK_OFFSET + tp.SITE_WIDTH * -(-(centre - PIN_SLIP - tp.PIN_TRACK_OFFSET)
                                                                // tp.SITE_WIDTH)
                x = max(centre, track - PIN_SLIP) - offset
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


# ----------------------------------------------------------------------------
# Body ties
# ----------------------------------------------------------------------------
# A tap site holds the tap cell's ties, each joined in li1 to a pad of its
# own: the wells are the body pins VPB and VNB, which the cell keeps apart
# from VPWR and VGND. The ntap stops a poly space below the reset rail.
NTAP_TOP = RAIL[0] - r.POLY_2


def tap_shapes():
    centre = tp.SITE_WIDTH // 2
    left, right = centre - HALF - 10, centre + HALF + 10
    shapes = []
    for layer, contact, (y1, y2), net in (("psubdiff", "psubdiffcont", tp.PTAP_SPAN, "VNB"),
                                          ("nsubdiff", "nsubdiffcont", (tp.NTAP_SPAN[0], NTAP_TOP), "VPB")):
        shapes.append(Shape(layer, left, y1, right, y2, net))
        middle = (y1 + y2) // 2 // 5 * 5
        shapes.append(Shape(contact, centre - HALF, middle - HALF, centre + HALF, middle + HALF, net))
        shapes.append(Shape("li", centre - HALF, middle - HALF - r.LI_5, centre + HALF, middle + HALF + r.LI_5, net))
    return shapes


def _tap_implants(drawer, cell):
    """The tap cell's implant bands over each tap site, the logic bands elsewhere."""
    if not drawer.taps:
        return
    for mask in ("NSDM", "PSDM"):
        kept = []
        for x1, y1, x2, y2 in cell.mask_hints.get(mask, []):
            start = x1
            for tap in sorted(drawer.taps):
                if tap + tp.SITE_WIDTH <= start or tap >= x2:
                    continue
                if tap > start:
                    kept.append((start, y1, tap, y2))
                start = tap + tp.SITE_WIDTH
            if start < x2:
                kept.append((start, y1, x2, y2))
        cell.mask_hints[mask] = kept
    for tap in drawer.taps:
        right = tap + tp.SITE_WIDTH
        for mask, band in (("NSDM", tp.TAP_EDGE_NSDM), ("PSDM", tp.TAP_PSDM_BAND), ("NSDM", tp.TAP_NSDM_BAND),
                           ("PSDM", tp.TAP_EDGE_PSDM)):
            cell.hint(mask, band[0], band[1], tap, right)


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
    painter = _Painter(drawer, cell)
    painter.paint()
    _draw_frame(cell, netlist)
    _bands(drawer, cell)
    _tap_implants(drawer, cell)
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
        self.taps()
        self.posts()
        self.rail()
        self.wires()
        self.li()
        self.pins()

    # -- diffusion and gates --------------------------------------------------------
    def diffusion(self):
        d = self.d
        for row in ("n", "p"):
            first = last = None
            for station in d.recipe.stations + [Cut("end")]:
                if isinstance(station, Post):
                    continue
                if isinstance(station, Diff) and row in d.rows[station.name]:
                    first = first or station
                    last = station
                    continue
                if first is not None:
                    self.island(row, first, last)
                first = last = None

    def island(self, row, first, last):
        d = self.d
        left = d.x[first.name] - HALF - r.LICON_5A
        right = d.x[last.name] + HALF + r.LICON_5A
        if row == "n":
            low, high = tp.NDIFF_BOTTOM, d.n_top(first.name)
        else:
            low, high = tp.PDIFF_BOTTOM, d.p_top(first.name)
        names = d.order[d.order.index(first.name):d.order.index(last.name) + 1]
        edges = [left]
        for name in names:
            station = d.stations[name]
            if isinstance(station, Post) and getattr(station, row):
                edges += [d.x[name], d.x[name] + tp.GATE_L]
        edges.append(right)
        for a, b in zip(edges[0::2], edges[1::2]):
            self.cell.add("ndiff" if row == "n" else "pdiff", a, low, b, high)
        for name in names:
            station = d.stations[name]
            if isinstance(station, Post) and getattr(station, row):
                x = d.x[name]
                if row == "n":
                    self.cell.add("nmos", x, low, x + tp.GATE_L, high)
                else:
                    layer = _pmos_layer(d.device(station.p).model)
                    if layer == "pmos" and high > SVT_TOP_MAX:
                        raise LayoutError(f"{d.name}: pfet_01v8 {station.p} ends {tp.ROW_HEIGHT - high} nm "
                                          f"below VPWR, its HVTP opening would reach the VPWR edge")
                    self.cell.pfet(station.p, layer, x, low, x + tp.GATE_L, high)

    def taps(self):
        for x in self.d.taps:
            for shape in tap_shapes():
                layer = {"li": "locali"}.get(shape.layer, shape.layer)
                self.add(layer, shape.x1 + x, shape.y1, shape.x2 + x, shape.y2,
                         shape.net if layer == "locali" else None)

    def between(self, a, b):
        lo, hi = sorted((self.d.order.index(a), self.d.order.index(b)))
        return [n for n in self.d.order[lo + 1:hi] if isinstance(self.d.stations[n], Post)]

    def posts(self):
        d = self.d
        for station in d.recipe.stations:
            if isinstance(station, Post):
                x = d.x[station.name]
                net = d.gate_net(station)
                bottom, top = d.strip(station)
                self.add("poly", x, bottom, x + tp.GATE_L, top, net)
                if station.pad:
                    self.pad(station.name, x + tp.GATE_L // 2, net)
                if station.join:
                    target = d.pad_station(station)
                    if target is None:
                        raise LayoutError(f"{d.name}: post {station.name} joins {station.join}, "
                                          "which reaches no poly contact")
                    other = d.stations[station.join]
                    crossed = self.between(station.name, other.name)
                    if crossed:
                        raise LayoutError(f"{d.name}: the bridge from {station.name} to {other.name} crosses "
                                          f"post {crossed[0]}")
                    y = d.polycont(target)
                    a, b = sorted((x, d.x[other.name]))
                    self.add("poly", a, y[0] - r.LICON_8A, b + tp.GATE_L, y[1] + r.LICON_8A, net)
            elif isinstance(station, Cut) and station.pad:
                post = d.stations[station.pad]
                crossed = self.between(station.name, post.name)
                if crossed:
                    raise LayoutError(f"{d.name}: the bridge from {station.name} to {post.name} crosses post "
                                      f"{crossed[0]}")
                x = d.x[station.name]
                net = d.gate_net(post)
                y = self.pad(station.name, x, net)
                gate_x = d.x[post.name]
                a = min(x - PAD_POLY_X, gate_x)
                b = max(x + PAD_POLY_X, gate_x + tp.GATE_L)
                self.add("poly", a, y[0] - r.LICON_8A, b, y[1] + r.LICON_8A, net)

    def pad(self, name, x, net):
        y = self.d.polycont(name)
        self.add("polycont", x - HALF, y[0], x + HALF, y[1])
        self.add("poly", x - PAD_POLY_X, y[0] - r.LICON_8A, x + PAD_POLY_X, y[1] + r.LICON_8A, net)
        return y

    def rail(self):
        d = self.d
        for wire in d.recipe.wires:
            if not isinstance(wire, Rail):
                continue
            nets = {d.gate_net(d.stations[name]) for name in wire.anchors}
            if len(nets) != 1:
                raise LayoutError(f"{d.name}: the poly rail joins nets {sorted(nets)}")
            xs = [d.x[name] for name in wire.anchors]
            left, right = min(xs), max(xs) + tp.GATE_L
            for name in d.order:
                station = d.stations[name]
                if isinstance(station, Post) and left <= d.x[name] <= right and name not in wire.anchors:
                    if d.strip(station)[1] + r.POLY_2 > RAIL[0]:
                        raise LayoutError(f"{d.name}: post {name} reaches within a poly space of the rail")
            self.add("poly", left, RAIL[0], right, RAIL[1], nets.pop())

    # -- wires ----------------------------------------------------------------------
    def anchor(self, name, side):
        d = self.d
        station = d.stations[name]
        x = d.x[name]
        if side == "pad":
            if name not in d.pads or (isinstance(station, Post) and not station.pad):
                raise LayoutError(f"{d.name}: {name} has no poly contact for a wire")
            centre = x + tp.GATE_L // 2 if isinstance(station, Post) else x
            return centre, d.pad_net(station)
        if not isinstance(station, Diff):
            raise LayoutError(f"{d.name}: {name} side {side} is not a column")
        rows = d.rows[name]
        if side == "x":
            if not ("n" in rows and "p" in rows and rows["n"][0] == rows["p"][0] and rows["n"][1] and rows["p"][1]):
                raise LayoutError(f"{d.name}: column {name} does not cross the channel")
            return x, rows["n"][0]
        if side not in rows or not rows[side][1]:
            raise LayoutError(f"{d.name}: column {name} has no {side} contact")
        return x, rows[side][0]

    def wires(self):
        d = self.d
        for wire in d.recipe.wires:
            if isinstance(wire, Rail):
                continue
            points = [self.anchor(name, side) for name, side in wire.anchors]
            nets = {net for _, net in points}
            if len(nets) != 1:
                raise LayoutError(f"{d.name}: wire {wire} joins nets {sorted(nets)}")
            net = nets.pop()
            xs = [x for x, _ in points]
            if isinstance(wire, Lane):
                self.add("locali", min(xs) - HALF, LANE[0], max(xs) + HALF, LANE[1], net)
            else:
                y = tp.track_y(wire.track)
                self.add("metal1", min(xs) - MCON_REACH[0], y - r.M1_1 // 2, max(xs) + MCON_REACH[0],
                         y + r.M1_1 // 2, net)
                for x, _ in points:
                    self.add("viali", x - HALF, y - HALF, x + HALF, y + HALF, net)
                    self.add("metal1", x - MCON_REACH[0], y - MCON_REACH[1], x + MCON_REACH[0], y + MCON_REACH[1],
                             net)

    # -- li1 of columns and poly contacts ------------------------------------------
    def li(self):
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
                    licon = p_licon(d.p_top(station.name))
                    self.add("pdiffc", x - HALF, licon[0], x + HALF, licon[1])
                for side, span in d.column_li(station).items():
                    self.add("locali", x - HALF, span[0], x + HALF, span[1], rows[side][0])
            elif station.name in d.pads and (isinstance(station, Cut) or station.pad):
                centre = x + tp.GATE_L // 2 if isinstance(station, Post) else x
                low, high = d.pad_li(station)
                self.add("locali", centre - HALF, low, centre + HALF, high, d.pad_net(station))

    def pins(self):
        d = self.d
        for station in d.recipe.stations:
            if not station.pin:
                continue
            x = d.x[station.name]
            if isinstance(station, Diff):
                net = d.rows[station.name]["n"][0]
            else:
                if station.name not in d.pads or (isinstance(station, Post) and not station.pad):
                    raise LayoutError(f"{d.name}: the pin at {station.name} needs its poly contact")
                net = d.pad_net(station)
                if isinstance(station, Post):
                    x += tp.GATE_L // 2
            track = tp.PIN_TRACK_OFFSET + tp.SITE_WIDTH * round((x - tp.PIN_TRACK_OFFSET) / tp.SITE_WIDTH)
            if abs(track - x) > PIN_SLIP:
                raise LayoutError(f"{d.name}: pin {net} at {station.name} is off the pin tracks (x {x})")
            if net not in d.netlist.ports:
                raise LayoutError(f"{d.name}: the pin at {station.name} is on {net}, not a port")
            low = min(track_span(t)[0] for t in station.pin)
            high = max(track_span(t)[1] for t in station.pin)
            self.add("locali", min(x, track) - HALF, low, max(x, track) + HALF, high, net)
            self.cell.label(net, "locali", track - HALF, low, track + HALF, high)


# ----------------------------------------------------------------------------
# Threshold and nitride bands
# ----------------------------------------------------------------------------
def _bands(drawer, cell):
    """HVTP openings close below the band's top strip; NPC grows round the contacts."""
    svt = sorted((x1, x2, layer) for _, layer, x1, x2 in cell.pfets if layer == "pmos")
    if svt:
        tops = [rect.y2 for rect in cell.rects if rect.layer == "pmos"]
        opening_top = max(tops) + r.HVTP_4
        if tp.ROW_HEIGHT - opening_top < r.HVTP_1:
            raise LayoutError(f"{cell.name}: the HVTP strip above the pfet_01v8 gates is "
                              f"{tp.ROW_HEIGHT - opening_top} nm, under hvtp.1")
        openings = []
        for x1, x2, _ in svt:
            low, high = x1 - r.HVTP_4, x2 + r.HVTP_4
            if openings and low - openings[-1][1] < r.HVTP_2:
                openings[-1][1] = max(openings[-1][1], high)
            else:
                openings.append([low, high])
        pieces = []
        start = 0
        for low, high in openings:
            pieces.append((start, low))
            start = high
        pieces.append((start, cell.width))
        if any(b - a < r.HVTP_1 for a, b in pieces):
            raise LayoutError(f"{cell.name}: an HVTP piece between openings is under hvtp.1")
        band = tp.HVTP_BAND
        cell.mask_hints["HVTP"] = [(0, opening_top, cell.width, band[1])] + \
            [(a, band[0], b, opening_top) for a, b in pieces]

    boxes = []
    for name in drawer.pads:
        station = drawer.stations[name]
        centre = drawer.x[name] + (tp.GATE_L // 2 if isinstance(station, Post) else 0)
        y = drawer.polycont(name)
        low, high = y[0] - 100, y[1] + 100
        if low < tp.NPC_BAND[0] or high > tp.NPC_BAND[1]:
            boxes.append([centre - HALF - 100, centre + HALF + 100, low, high])
    boxes.sort()
    merged = []
    for box in boxes:
        if merged and box[0] - merged[-1][1] < r.NPC_2:
            last = merged[-1]
            merged[-1] = [last[0], max(last[1], box[1]), min(last[2], box[2]), max(last[3], box[3])]
        else:
            merged.append(box)
    # a box near a side edge runs to it, so abutted cells' boxes merge
    for x1, x2, y1, y2 in merged:
        x1 = 0 if x1 < r.NPC_2 else x1
        x2 = cell.width if cell.width - x2 < r.NPC_2 else x2
        cell.hint("NPC", min(y1, tp.NPC_BAND[0]), max(y2, tp.NPC_BAND[1]), x1, x2)
