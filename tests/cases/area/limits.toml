# ============================================================================
# limits.toml: area rows for the area check tests
# ============================================================================
kind = "cells"
kit  = "sky130"

# ----------------------------------------------------------------------------
# inv_1 bound at exactly three sites
# ----------------------------------------------------------------------------
[[spec]]
name   = "area_inv_1"
figure = "sky130_ds_sc_7t__inv_1.area_um2"
max    = 3.2844
unit   = "um2"

# a stretch target below the bound, which the check ignores
[[spec]]
name    = "area_inv_1_target"
figure  = "sky130_ds_sc_7t__inv_1.area_um2"
max     = 2.5
unit    = "um2"
stretch = true

[[spec]]
name   = "energy_inv_1"
figure = "energy.inv_1_ratio"
max    = 1.0
