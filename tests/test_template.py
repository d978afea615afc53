# ============================================================================
# test_template.py: row template arithmetic of sky130_ds_sc_7t
# ============================================================================
from dimple_sync import rules
from dimple_sync import template as tp

# ----------------------------------------------------------------------------
# Rule values (nm)
# ----------------------------------------------------------------------------
POLYCONT_TO_NDIFF  = 190
POLYCONT_TO_PDIFF  = 235
POLYCONT_SIZE      = 170
POLYCONT_SPACING   = 170
NWELL_PDIFF_ENCL   = 180
NWELL_NDIFF_SPACE  = 340
NWELL_MIN_HEIGHT   = 840
IMPLANT_DIFF_ENCL  = 125
PSDM_POLYCONT_GAP  = 110
IMPLANT_SPACING    = 380
TAP_CONTACT_ENCL   = 120
NPC_POLYCONT_ENCL  = 100
HVTP_PDIFF_ENCL    = 180


def gap(lower, upper):
    return upper[0] - lower[1]


def encloses(outer, inner, margin):
    return outer[0] <= inner[0] - margin and inner[1] + margin <= outer[1]


# ----------------------------------------------------------------------------
# Gate channel
# ----------------------------------------------------------------------------
def test_poly_contact_row():
    assert tp.NDIFF_TOP == 755
    assert (tp.POLYCONT_BOTTOM, tp.POLYCONT_TOP) == (945, 1115)
    assert tp.POLYCONT_TOP - tp.POLYCONT_BOTTOM == rules.LICON_1
    assert tp.POLYCONT_BOTTOM - tp.NDIFF_TOP == POLYCONT_TO_NDIFF == rules.LICON_14
    assert tp.PDIFF_BOTTOM - tp.POLYCONT_TOP >= POLYCONT_TO_PDIFF


def test_channel_holds_one_contact_row():
    channel = tp.PDIFF_BOTTOM - tp.NDIFF_TOP
    one_row = POLYCONT_TO_NDIFF + POLYCONT_SIZE + POLYCONT_TO_PDIFF
    two_rows = one_row + POLYCONT_SPACING + POLYCONT_SIZE
    assert one_row <= channel < two_rows


def test_device_rows():
    assert tp.NDIFF_BOTTOM < tp.NDIFF_TOP < tp.PDIFF_BOTTOM < tp.PDIFF_TOP < tp.ROW_HEIGHT
    assert tp.NMOS_MAX_W >= tp.MIN_W
    assert tp.PMOS_MAX_W >= tp.MIN_W


# ----------------------------------------------------------------------------
# N-well
# ----------------------------------------------------------------------------
def test_nwell_span():
    assert (tp.NWELL_BOTTOM, tp.NWELL_TOP) == (1110, 2570)
    assert tp.NWELL_TOP - tp.NWELL_BOTTOM >= NWELL_MIN_HEIGHT


def test_nwell_encloses_pdiff():
    nwell = (tp.NWELL_BOTTOM, tp.NWELL_TOP)
    assert encloses(nwell, (tp.PDIFF_BOTTOM, tp.PDIFF_TOP), NWELL_PDIFF_ENCL)

    # sideways the well runs past the cell edge, the diffusion stops short of it
    assert tp.NWELL_SIDE + tp.EDGE_DIFF >= NWELL_PDIFF_ENCL


def test_nwell_clear_of_ndiff():
    assert tp.NWELL_BOTTOM - tp.NDIFF_TOP >= NWELL_NDIFF_SPACE


def test_nwell_encloses_ntap():
    assert encloses((tp.NWELL_BOTTOM, tp.NWELL_TOP), tp.NTAP_SPAN, NWELL_PDIFF_ENCL)


# ----------------------------------------------------------------------------
# Row, tracks and site
# ----------------------------------------------------------------------------
def test_row_is_seven_met1_pitches():
    assert tp.TRACK_PITCH == 340
    assert tp.ROW_HEIGHT == 7 * tp.TRACK_PITCH == 2380


def test_free_tracks():
    assert tp.FREE_TRACKS == (510, 850, 1190, 1530, 1870)
    assert tp.FREE_TRACKS == tuple(tp.track_y(k) for k in range(1, 6))

    # a track wire keeps met1 spacing from both rails
    half_wire = rules.M1_1 // 2
    half_rail = tp.RAIL_MET1_WIDTH // 2
    assert tp.FREE_TRACKS[0] - half_wire - (tp.VGND_Y + half_rail) >= rules.M1_2
    assert (tp.VPWR_Y - half_rail) - (tp.FREE_TRACKS[-1] + half_wire) >= rules.M1_2


def test_site():
    assert (tp.SITE_WIDTH, tp.ROW_HEIGHT) == (460, 2380)
    assert tp.pin_tracks(3 * tp.SITE_WIDTH) == [230, 690, 1150]


# ----------------------------------------------------------------------------
# Implant bands of logic cells
# ----------------------------------------------------------------------------
def test_nsdm_encloses_ndiff():
    assert encloses(tp.NSDM_BAND, (tp.NDIFF_BOTTOM, tp.NDIFF_TOP), IMPLANT_DIFF_ENCL)


def test_psdm_encloses_pdiff():
    assert encloses(tp.PSDM_BAND, (tp.PDIFF_BOTTOM, tp.PDIFF_TOP), IMPLANT_DIFF_ENCL)


def test_psdm_clear_of_poly_contacts():
    assert gap((tp.POLYCONT_BOTTOM, tp.POLYCONT_TOP), tp.PSDM_BAND) >= PSDM_POLYCONT_GAP


def test_npc_encloses_poly_contacts():
    assert encloses(tp.NPC_BAND, (tp.POLYCONT_BOTTOM, tp.POLYCONT_TOP), NPC_POLYCONT_ENCL)


def test_hvtp_encloses_pdiff():
    assert encloses(tp.HVTP_BAND, (tp.PDIFF_BOTTOM, tp.PDIFF_TOP), HVTP_PDIFF_ENCL)


# ----------------------------------------------------------------------------
# tap_1 bands and tap spans
# ----------------------------------------------------------------------------
def test_tap_bands_clear_of_neighbours():
    assert gap(tp.TAP_PSDM_BAND, tp.PSDM_BAND) >= IMPLANT_SPACING
    assert gap(tp.NSDM_BAND, tp.TAP_NSDM_BAND) >= IMPLANT_SPACING


def test_tap_edge_bands_match_flipped_rows():
    # rows flip about the rails, so a neighbouring row's band reaches as far
    # into this row as this row's own band reaches past the rail
    assert tp.TAP_EDGE_NSDM == (tp.NSDM_BAND[0], -tp.NSDM_BAND[0])
    assert tp.TAP_EDGE_PSDM == (2 * tp.ROW_HEIGHT - tp.PSDM_BAND[1], tp.PSDM_BAND[1])
    assert tp.TAP_EDGE_NSDM[1] <= tp.TAP_PSDM_BAND[0]
    assert tp.TAP_NSDM_BAND[1] <= tp.TAP_EDGE_PSDM[0]


def test_taps_fit_a_contact():
    least = rules.LICON_1 + 2 * TAP_CONTACT_ENCL
    assert least == 410
    assert tp.PTAP_SPAN[1] - tp.PTAP_SPAN[0] >= least
    assert tp.NTAP_SPAN[1] - tp.NTAP_SPAN[0] >= least


def test_taps_inside_their_implants():
    assert encloses(tp.TAP_PSDM_BAND, tp.PTAP_SPAN, IMPLANT_DIFF_ENCL)
    assert encloses(tp.TAP_NSDM_BAND, tp.NTAP_SPAN, IMPLANT_DIFF_ENCL)


def test_tap_spans_inside_the_row():
    assert tp.PTAP_SPAN[0] >= 315
    assert tp.NTAP_SPAN[1] <= 2065
    assert tp.PTAP_SPAN[1] < tp.NTAP_SPAN[0]
