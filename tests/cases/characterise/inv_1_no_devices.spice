* sky130_ds_sc_7t__inv_1 with no transistor
.subckt sky130_ds_sc_7t__inv_1 A Y VGND VNB VPB VPWR
R0 A Y 1k
.ends
