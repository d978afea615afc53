# ============================================================================
# limits_without_inv_1.toml: area rows lacking a bound for inv_1
# ============================================================================
kind = "cells"
kit  = "sky130"

[[spec]]
name   = "area_inv_2"
figure = "sky130_ds_sc_7t__inv_2.area_um2"
max    = 3.2844
unit   = "um2"

# a stretch row alone is no bound
[[spec]]
name    = "area_inv_1_target"
figure  = "sky130_ds_sc_7t__inv_1.area_um2"
max     = 3.2844
unit    = "um2"
stretch = true
