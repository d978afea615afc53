# ============================================================================
# garbled_limits.toml: an area row cut short
# ============================================================================
[[spec]]
name   = "area_inv_1"
figure = "sky130_ds_sc_7t__inv_1.area_um2
max    = 3.2844
