# ============================================================================
# template.py: row template of sky130_ds_sc_7t
# ============================================================================
# Every length is an integer count of nanometres, so geometry stays exact on
# Magic's 5 nm grid.  um() converts for text output.

LIBRARY = "sky130_ds_sc_7t"
SITE = "unitds"


def um(value):
    return value / 1000.0


# ----------------------------------------------------------------------------
# Row and site
# ----------------------------------------------------------------------------
SITE_WIDTH   = 460
ROW_HEIGHT   = 2380
TRACK_PITCH  = 340
TRACK_OFFSET = 170

# met1 tracks k = 1 to 5 are free inside a cell; 0 and 6 lie under the rails
FREE_TRACKS = tuple(TRACK_OFFSET + TRACK_PITCH * k for k in range(1, 6))

# li1 pin tracks run vertically at x = 230 + 460 k
PIN_TRACK_OFFSET = 230
PIN_WIDTH        = 170
PIN_MIN_TRACKS   = 2


def pin_tracks(width):
    return [PIN_TRACK_OFFSET + SITE_WIDTH * k for k in range(width // SITE_WIDTH)]


def track_y(k):
    return TRACK_OFFSET + TRACK_PITCH * k


# ----------------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------------
RAIL_MET1_WIDTH = 480
RAIL_LI_WIDTH   = 170
RAIL_MCON_PITCH = SITE_WIDTH
RAIL_MCON_X0    = 230
VGND_Y          = 0
VPWR_Y          = ROW_HEIGHT

# ----------------------------------------------------------------------------
# Device rows and gate channel
# ----------------------------------------------------------------------------
NDIFF_BOTTOM = 235
NDIFF_TOP    = 755
PDIFF_BOTTOM = 1355
PDIFF_TOP    = 2145
NMOS_MAX_W   = NDIFF_TOP - NDIFF_BOTTOM
PMOS_MAX_W   = PDIFF_TOP - PDIFF_BOTTOM
MIN_W        = 420
GATE_L       = 150

# the one row of poly contacts, 190 above n-diffusion and at least 235 below
# p-diffusion
POLYCONT_BOTTOM = NDIFF_TOP + 190
POLYCONT_TOP    = POLYCONT_BOTTOM + 170

# ----------------------------------------------------------------------------
# Wells and bands
# ----------------------------------------------------------------------------
NWELL_BOTTOM = 1110
NWELL_TOP    = ROW_HEIGHT + 190
NWELL_SIDE   = 190

# full-width mask hints; NSDM and PSDM leave the channel open around the
# poly contacts, which must stay 0.11 from PSDM. The gap is what lets tap_1
# keep 0.38 between its reversed implants and the neighbours' bands.
NSDM_BAND = (-190, 920)
PSDM_BAND = (1230, ROW_HEIGHT + 190)
HVTP_BAND = (1170, ROW_HEIGHT)
NPC_BAND  = (POLYCONT_BOTTOM - 100, POLYCONT_TOP + 100)

# tap_1 reverses the implants inside the row only, so the neighbouring rows'
# bands, which reach 0.19 past the rails, never cover a tap
TAP_PSDM_BAND  = (190, PSDM_BAND[0] - 380)
TAP_NSDM_BAND  = (NSDM_BAND[1] + 380, ROW_HEIGHT - 190)
TAP_EDGE_NSDM  = (-190, 190)
TAP_EDGE_PSDM  = (ROW_HEIGHT - 190, ROW_HEIGHT + 190)
PTAP_SPAN      = (315, TAP_PSDM_BAND[1] - 125)
NTAP_SPAN      = (TAP_NSDM_BAND[0] + 125, ROW_HEIGHT - 315)

# ----------------------------------------------------------------------------
# Side edges: every layer keeps half its own spacing from a side edge
# ----------------------------------------------------------------------------
EDGE_DIFF = 135
EDGE_POLY = 105
EDGE_LI   = 85
EDGE_MET1 = 70
