# ============================================================================
# compact.py: buffer and tie geometry outside the slot recipes
# ============================================================================
# The slot recipes put every poly contact in a column of the one-row channel.
# A buffer needs two gate nets side by side and a tie splits each gate from
# its neighbour, so both are placed here with the offsets worked out below.
# They still name device terminals only; nets and labels come from the netlist.

from dataclasses import dataclass

from . import rules as r
from . import template as tp
from .layout import (HALF, HVTP_EDGE, HVTP_GAP, LANE_Y, MAG_UNIT, N_CONTACT, N_CONTACT_HIGH, P_CONTACTS,
                     PAD_Y, Cell, LayoutError, _draw_frame, _nm, _pmos_layer, _round_up, is_hvt, p_contacts)

# ----------------------------------------------------------------------------
# Common offsets, nm
# ----------------------------------------------------------------------------
FIRST_X   = tp.EDGE_DIFF + r.LICON_5A + HALF            # first contact column
PITCH     = 2 * HALF + 2 * r.LICON_11 + tp.GATE_L       # contact to contact across a gate
GATE_OFF  = HALF + r.LICON_11                           # contact centre to gate edge
DIFF_OFF  = HALF + r.LICON_5A                           # contact centre to diffusion end
PAD_POLY  = HALF + r.LICON_8                            # pad centre to its poly edge
LANDING_X = HALF + r.M1_4
LANDING_Y = HALF + r.M1_5
PAD_SHIFT = 40                                          # tie pads pushed apart for poly spacing


def _nearest_track(x):
    return tp.PIN_TRACK_OFFSET + tp.SITE_WIDTH * ((x - tp.PIN_TRACK_OFFSET + tp.SITE_WIDTH // 2) // tp.SITE_WIDTH)


def _net(netlist, reference, cell):
    device, _, which = reference.partition(".")
    if device not in netlist.devices:
        raise LayoutError(f"{cell}: device {device} is not in the netlist")
    return netlist.devices[device].terminal(which)


def _same(netlist, references, cell):
    nets = {_net(netlist, reference, cell) for reference in references}
    if len(nets) != 1:
        raise LayoutError(f"{cell}: terminals {list(references)} must share one net, not {sorted(nets)}")
    return nets.pop()


def _expect_devices(netlist, names, cell):
    missing = sorted(set(names) - set(netlist.devices))
    if missing:
        raise LayoutError(f"{cell}: device {missing[0]} is not in the netlist")
    extra = sorted(set(netlist.devices) - set(names))
    if extra:
        raise LayoutError(f"{cell}: netlist device {extra[0]} is not placed")


def _gate(cell, netlist, n_name, p_name, left, n_span, p_span, poly_span):
    """Transistors under one poly strip; a span of None leaves that row out."""
    if n_span:
        cell.add("nmos", left, n_span[0], left + tp.GATE_L, n_span[1])
    if p_span:
        cell.pfet(p_name, _pmos_layer(netlist.devices[p_name].model), left, p_span[0], left + tp.GATE_L, p_span[1])
    cell.add("poly", left, poly_span[0], left + tp.GATE_L, poly_span[1])


def _width_check(cell, netlist, name, kind):
    width = round(netlist.devices[name].w * 1000)
    limit = tp.NMOS_MAX_W if kind == "n" else tp.PMOS_MAX_W
    if width != limit:
        raise LayoutError(f"{cell}: {name} is {width} nm wide, this cell is drawn for full-height fingers of {limit}")


def _via(cell, x, y, wide=True):
    """mcon with its met1; wide lands it along x, to keep it off the rails."""
    dx, dy = (LANDING_Y, LANDING_X) if wide else (LANDING_X, LANDING_Y)
    cell.add("viali", x - HALF, y - HALF, x + HALF, y + HALF)
    cell.add("metal1", x - dx, y - dy, x + dx, y + dy)


# ============================================================================
# Buffer
# ============================================================================
# Row, left to right: ab [MNA] VGND [MNI0] X [MNI1] VGND ... with the A pad in
# the channel between MNA and the first rail column. ab's own li1 steps out to
# the cell edge in the channel to make room for that pad. The output gates
# take their pad in the last rail column, or past the X column for x1, and ab
# reaches it in met1 along track 1.
#
# A narrow MNA or MPA keeps its own height into the shared rail column and
# steps to full height POLY_7 before the first output gate. The column then
# widens until the step also clears MNA's poly by POLY_4, and it widens to
# HVTP_GAP when MPA and MPI0 differ in threshold.
@dataclass
class _BufPlace:
    abc: int
    mna: int
    pad_a: int
    pin_x: int
    first_gate: int
    columns: list
    gates: list
    x_pin: int
    pad_z: int
    width: int


def _buf_place(drive, shift, gap, open_inner, open_output):
    abc = FIRST_X + shift
    mna = abc + GATE_OFF
    pad_a = tp.EDGE_LI + r.LI_1 + r.LI_3 + HALF + shift
    first_gate = max(pad_a + PAD_POLY + r.POLY_2, mna + tp.GATE_L + gap)
    rail = first_gate - GATE_OFF
    columns = [rail + PITCH * k for k in range(drive + 1)]
    gates = [first_gate + PITCH * k for k in range(drive)]
    last = columns[-1]

    # A pin on the first track clear of ab's edge strip, X pin on the track
    # nearest its column
    pin_x = tp.PIN_TRACK_OFFSET + _round_up(pad_a - tp.PIN_TRACK_OFFSET, tp.SITE_WIDTH)
    x_pin = _nearest_track(columns[1])
    if pin_x + 2 * HALF + r.LI_3 > min(columns[1], x_pin):
        return None
    if open_inner and mna < HVTP_EDGE:
        return None

    if drive % 2:
        pad_z = max(last, x_pin) + HALF + r.LI_3 + HALF
        right = pad_z + PAD_POLY + tp.EDGE_POLY
    else:
        pad_z = last
        right = last + DIFF_OFF + tp.EDGE_DIFF
    if open_output:
        right = max(right, gates[-1] + tp.GATE_L + HVTP_EDGE)
    return _BufPlace(abc, mna, pad_a, pin_x, first_gate, columns, gates, x_pin, pad_z,
                     _round_up(right, tp.SITE_WIDTH))


def draw_buf(name, drive, netlist):
    inner = ("MNA", "MPA")
    fingers = [(f"MNI{k}", f"MPI{k}") for k in range(drive)]
    _expect_devices(netlist, [d for pair in [inner] + fingers for d in pair], name)
    for n_name, p_name in fingers:
        _width_check(name, netlist, n_name, "n")
        _width_check(name, netlist, p_name, "p")

    ab = _same(netlist, ("MNA.d", "MPA.d"), name)
    a = _same(netlist, ("MNA.g", "MPA.g"), name)
    if _same(netlist, [f"{n}.g" for n, _ in fingers] + [f"{p}.g" for _, p in fingers], name) != ab:
        raise LayoutError(f"{name}: the output gates are not on the first stage's drain")

    # finger heights
    n_span = (tp.NDIFF_BOTTOM, tp.NDIFF_TOP)
    p_span = (tp.PDIFF_BOTTOM, tp.PDIFF_TOP)
    n_inner = (tp.NDIFF_BOTTOM, tp.NDIFF_BOTTOM + _nm(netlist.devices["MNA"].w))
    p_inner = (tp.PDIFF_TOP - _nm(netlist.devices["MPA"].w), tp.PDIFF_TOP)

    # columns, moved right as far as an HVTP opening or a pin track needs
    gap = r.POLY_4 + r.POLY_7 if (n_inner, p_inner) != (n_span, p_span) else 0
    if is_hvt(netlist, "MPA") != is_hvt(netlist, "MPI0"):
        gap = max(gap, HVTP_GAP)
    open_inner = not is_hvt(netlist, "MPA")
    open_output = any(not is_hvt(netlist, p_name) for _, p_name in fingers)
    place = None
    for shift in range(0, 2 * tp.SITE_WIDTH, MAG_UNIT):
        candidate = _buf_place(drive, shift, gap, open_inner, open_output)
        if candidate and (place is None or candidate.width < place.width):
            place = candidate
    if place is None:
        raise LayoutError(f"{name}: no pin track over the output column")
    abc, mna, pad_a, pad_z = place.abc, place.mna, place.pad_a, place.pad_z
    columns, gates, first_gate = place.columns, place.gates, place.first_gate
    last = columns[-1]
    cell = Cell(name, place.width, ports=list(netlist.ports), directions=dict(netlist.pin_dirs))

    # nets of the columns
    rails, outputs = set(), set()
    for k in range(drive + 1):
        side = "d" if k % 2 else "s"
        fingers_here = [f for f in (k - 1, k) if 0 <= f < drive]
        n_refs = [f"MNI{f}.{side}" for f in fingers_here] + (["MNA.s"] if k == 0 else [])
        p_refs = [f"MPI{f}.{side}" for f in fingers_here] + (["MPA.s"] if k == 0 else [])
        n_net, p_net = _same(netlist, n_refs, name), _same(netlist, p_refs, name)
        if k % 2:
            outputs |= {n_net, p_net}
        else:
            rails.add((n_net, p_net))
    if rails != {("VGND", "VPWR")}:
        raise LayoutError(f"{name}: the rail columns are on {sorted(rails)}, not VGND and VPWR")
    x_net = outputs.pop()
    if outputs or x_net in (ab, a, "VGND", "VPWR"):
        raise LayoutError(f"{name}: the output columns are not on one net of their own")

    # diffusion, stepping to full height in the shared rail column
    step = first_gate - r.POLY_7
    for layer, inner_span, span in (("ndiff", n_inner, n_span), ("pdiff", p_inner, p_span)):
        cell.add(layer, abc - DIFF_OFF, inner_span[0], mna, inner_span[1])
        if inner_span == span:
            cell.add(layer, mna + tp.GATE_L, span[0], first_gate, span[1])
        else:
            cell.add(layer, mna + tp.GATE_L, inner_span[0], step, inner_span[1])
            cell.add(layer, step, span[0], first_gate, span[1])
        for gate, stop in zip(gates, gates[1:] + [last + DIFF_OFF]):
            cell.add(layer, gate + tp.GATE_L, span[0], stop, span[1])

    # gates
    full = (tp.NDIFF_BOTTOM - r.POLY_8, tp.PDIFF_TOP + r.POLY_8)
    _gate(cell, netlist, "MNA", "MPA", mna, n_inner, p_inner, full)
    for (n_name, p_name), gate in zip(fingers, gates):
        _gate(cell, netlist, n_name, p_name, gate, n_span, p_span, full)

    # pads and bars
    cell.add("polycont", pad_a - HALF, tp.POLYCONT_BOTTOM, pad_a + HALF, tp.POLYCONT_TOP)
    cell.add("poly", min(pad_a - PAD_POLY, mna), PAD_Y[0], max(pad_a + PAD_POLY, mna + tp.GATE_L), PAD_Y[1])
    cell.add("polycont", pad_z - HALF, tp.POLYCONT_BOTTOM, pad_z + HALF, tp.POLYCONT_TOP)
    cell.add("poly", gates[0], PAD_Y[0], max(pad_z + PAD_POLY, gates[-1] + tp.GATE_L), PAD_Y[1])

    # ab column, stepped out to the edge in the channel
    track_1 = tp.track_y(1)
    edge_li = abc - FIRST_X + tp.EDGE_LI
    n_li = (N_CONTACT_HIGH[0] - r.LI_5, track_1 + HALF)
    p_contact = p_contacts(p_inner[0], ("upper", "low"))[0][0]
    p_li = (p_contact[0] - r.LI_5, p_contact[1] + r.LI_5)
    cell.add("ndiffc", abc - HALF, N_CONTACT_HIGH[0], abc + HALF, N_CONTACT_HIGH[1])
    cell.add("pdiffc", abc - HALF, p_contact[0], abc + HALF, p_contact[1])
    cell.add("locali", abc - HALF, n_li[0], abc + HALF, n_li[1])
    cell.add("locali", abc - HALF, p_li[0], abc + HALF, p_li[1])
    cell.add("locali", edge_li, n_li[0], edge_li + r.LI_1, p_li[1])

    # A pad and pin
    pin_x = place.pin_x
    pin_y = (tp.track_y(2) - HALF, tp.track_y(3) + HALF)
    cell.add("locali", pad_a - HALF, PAD_Y[0], pin_x + HALF, PAD_Y[1])
    cell.add("locali", pin_x - HALF, pin_y[0], pin_x + HALF, pin_y[1])
    cell.label(a, "locali", pin_x - HALF, pin_y[0], pin_x + HALF, pin_y[1])

    # rail and output columns; the first rail column's contact lies inside
    # the first stage's fingers
    for k, x in enumerate(columns):
        if k % 2 == 0:
            low = N_CONTACT
            cell.add("ndiffc", x - HALF, low[0], x + HALF, low[1])
            cell.add("locali", x - HALF, tp.VGND_Y, x + HALF, low[1] + r.LI_5)
            if k == 0:
                contacts = p_contacts(p_inner[0], ("upper", "top", "low"))[0]
            else:
                contacts = P_CONTACTS["both" if k < drive else "upper"]
            for y1, y2 in contacts:
                cell.add("pdiffc", x - HALF, y1, x + HALF, y2)
            cell.add("locali", x - HALF, contacts[0][0] - r.LI_5, x + HALF, tp.VPWR_Y)
        else:
            cell.add("ndiffc", x - HALF, N_CONTACT_HIGH[0], x + HALF, N_CONTACT_HIGH[1])
            for y1, y2 in P_CONTACTS["both"]:
                cell.add("pdiffc", x - HALF, y1, x + HALF, y2)
            cell.add("locali", x - HALF, N_CONTACT_HIGH[0] - r.LI_5, x + HALF, P_CONTACTS["both"][1][1] + r.LI_5)
    # X pin beside its column, or joined to it across the channel where a
    # rail column's li1 leaves no room for a strip of full height
    x_pin = place.x_pin
    clear = 2 * HALF + r.LI_3
    beside = abs(x_pin - columns[1]) <= r.LI_1 and x_pin - clear >= columns[0] and \
        (drive == 1 or x_pin + clear <= columns[2])
    if beside:
        x_pin_y = (N_CONTACT_HIGH[0] - r.LI_5, P_CONTACTS["both"][1][1] + r.LI_5)
        cell.add("locali", x_pin - HALF, x_pin_y[0], x_pin + HALF, x_pin_y[1])
    else:
        cell.add("locali", min(x_pin, columns[1]) - HALF, pin_y[0], max(x_pin, columns[1]) + HALF, pin_y[1])
    cell.label(x_net, "locali", x_pin - HALF, pin_y[0], x_pin + HALF, pin_y[1])
    if drive > 2:
        cell.add("locali", columns[1] - HALF, LANE_Y[0], columns[-2] + HALF, LANE_Y[1])

    # output pad li1 and the ab run in met1
    track_2 = tp.track_y(2)
    cell.add("locali", pad_z - HALF, track_2 - HALF, pad_z + HALF, PAD_Y[1])
    _via(cell, abc, track_1)
    cell.add("metal1", abc, track_1 - r.M1_1 // 2, pad_z + LANDING_X, track_1 + r.M1_1 // 2)
    cell.add("metal1", pad_z - LANDING_X, track_1 - r.M1_1 // 2, pad_z + LANDING_X, track_2)
    _via(cell, pad_z, track_2, wide=False)

    _draw_frame(cell, netlist)
    return cell


# ============================================================================
# Tie
# ============================================================================
# One unit a drive, each three sites wide. The PMOS (HI) and the NMOS (LO)
# sit in islands of their own rows, offset by one column, so each gate is cut
# in the channel and its poly contact lies beside the other's:
#   PMOS row: VPWR [MPH] HI
#   NMOS row:         LO [MNL] VGND
# LO's li1 turns up the left edge to the PMOS gate pad, HI's down the right
# edge to the NMOS gate pad. Units are joined in met1, LO on track 1 and HI
# on track 5.
UNIT = 3 * tp.SITE_WIDTH


def draw_tie(name, drive, netlist):
    units = [(f"MPH{k}", f"MNL{k}") for k in range(drive)]
    _expect_devices(netlist, [d for pair in units for d in pair], name)
    for p_name, n_name in units:
        _width_check(name, netlist, n_name, "n")
        _width_check(name, netlist, p_name, "p")
    hi = _same(netlist, [f"{p}.d" for p, _ in units] + [f"{n}.g" for _, n in units], name)
    lo = _same(netlist, [f"{n}.d" for _, n in units] + [f"{p}.g" for p, _ in units], name)
    if _same(netlist, [f"{p}.s" for p, _ in units], name) != "VPWR" or \
            _same(netlist, [f"{n}.s" for _, n in units], name) != "VGND":
        raise LayoutError(f"{name}: the tie sources must be on VPWR and VGND")
    if hi == lo:
        raise LayoutError(f"{name}: HI and LO are one net")

    cell = Cell(name, UNIT * drive, ports=list(netlist.ports), directions=dict(netlist.pin_dirs))
    n_span = (tp.NDIFF_BOTTOM, tp.NDIFF_TOP)
    p_span = (tp.PDIFF_BOTTOM, tp.PDIFF_TOP)
    upper = P_CONTACTS["upper"][0]
    lo_pin = tp.PIN_TRACK_OFFSET
    hi_pin = tp.PIN_TRACK_OFFSET + 2 * tp.SITE_WIDTH
    pad_p = FIRST_X + GATE_OFF + tp.GATE_L // 2 - PAD_SHIFT
    pad_n = FIRST_X + PITCH + GATE_OFF + tp.GATE_L // 2 + PAD_SHIFT

    for k, (p_name, n_name) in enumerate(units):
        ox = UNIT * k
        col_a, col_b, col_c = (ox + FIRST_X + PITCH * i for i in range(3))
        gate_p, gate_n = col_a + GATE_OFF, col_b + GATE_OFF

        # islands
        cell.add("pdiff", col_a - DIFF_OFF, p_span[0], gate_p, p_span[1])
        cell.add("pdiff", gate_p + tp.GATE_L, p_span[0], col_b + DIFF_OFF, p_span[1])
        cell.add("ndiff", col_b - DIFF_OFF, n_span[0], gate_n, n_span[1])
        cell.add("ndiff", gate_n + tp.GATE_L, n_span[0], col_c + DIFF_OFF, n_span[1])

        # gates, each cut in the channel
        _gate(cell, netlist, None, p_name, gate_p, None, p_span, (PAD_Y[0], tp.PDIFF_TOP + r.POLY_8))
        _gate(cell, netlist, n_name, None, gate_n, n_span, None, (tp.NDIFF_BOTTOM - r.POLY_8, PAD_Y[1]))
        for x, gate in ((ox + pad_p, gate_p), (ox + pad_n, gate_n)):
            cell.add("polycont", x - HALF, tp.POLYCONT_BOTTOM, x + HALF, tp.POLYCONT_TOP)
            cell.add("poly", min(x - PAD_POLY, gate), PAD_Y[0], max(x + PAD_POLY, gate + tp.GATE_L), PAD_Y[1])

        # diffusion contacts
        cell.add("pdiffc", col_a - HALF, upper[0], col_a + HALF, upper[1])
        cell.add("locali", col_a - HALF, upper[0] - r.LI_5, col_a + HALF, tp.VPWR_Y)
        cell.add("pdiffc", col_b - HALF, upper[0], col_b + HALF, upper[1])
        cell.add("ndiffc", col_b - HALF, N_CONTACT_HIGH[0], col_b + HALF, N_CONTACT_HIGH[1])
        cell.add("ndiffc", col_c - HALF, N_CONTACT[0], col_c + HALF, N_CONTACT[1])
        cell.add("locali", col_c - HALF, tp.VGND_Y, col_c + HALF, N_CONTACT[1] + r.LI_5)

        # LO: NMOS drain, left strip, PMOS gate pad
        low = (N_CONTACT_HIGH[0] - r.LI_5, N_CONTACT_HIGH[1] + r.LI_5)
        cell.add("locali", ox + lo_pin - HALF, low[0], col_b + HALF, low[1])
        cell.add("locali", ox + lo_pin - HALF, low[0], ox + lo_pin + HALF, PAD_Y[1])
        cell.add("locali", ox + lo_pin - HALF, PAD_Y[0], ox + pad_p + HALF, PAD_Y[1])

        # HI: PMOS drain, right strip, NMOS gate pad
        high = (upper[0] - r.LI_5, upper[1] + r.LI_5)
        cell.add("locali", col_b - HALF, high[0], ox + hi_pin + HALF, high[1])
        cell.add("locali", ox + hi_pin - HALF, PAD_Y[0], ox + hi_pin + HALF, high[1])
        cell.add("locali", ox + pad_n - HALF, PAD_Y[0], ox + hi_pin + HALF, PAD_Y[1])

        if k == 0:
            cell.label(lo, "locali", lo_pin - HALF, tp.track_y(1) - HALF, lo_pin + HALF, tp.track_y(2) + HALF)
            cell.label(hi, "locali", hi_pin - HALF, tp.track_y(3) - HALF, hi_pin + HALF, tp.track_y(5) + HALF)

    # units joined in met1
    if drive > 1:
        for track, x0 in ((1, lo_pin), (5, hi_pin)):
            y = tp.track_y(track)
            xs = [UNIT * k + x0 for k in range(drive)]
            for x in xs:
                _via(cell, x, y)
            cell.add("metal1", xs[0], y - r.M1_1 // 2, xs[-1], y + r.M1_1 // 2)

    _draw_frame(cell, netlist)
    return cell
