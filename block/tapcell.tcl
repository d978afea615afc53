# ============================================================================
# tapcell.tcl: well taps of the sky130_ds_sc_7t rows
# ============================================================================
# Taps stand 32 um apart in a row and the rows alternate, so the widest cell
# (sync2_4, 31.28 um, with body ties of its own) fits between two taps and a
# point between them finds the next row's tap within 15 um. Every row also
# starts and ends on a tap, because the alternate rows would otherwise leave
# 16 um to the edge.
tapcell \
    -distance       16 \
    -tapcell_master "$::env(TAP_CELL_NAME)" \
    -endcap_master  "$::env(TAP_CELL_NAME)"
