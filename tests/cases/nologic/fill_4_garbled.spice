* sky130_ds_sc_7t__fill_4 cut short: a capacitor without its value and no .ends
.subckt sky130_ds_sc_7t__fill_4 VGND VNB VPB VPWR
Cw0 VGND VPWR
Cw1 VGND
