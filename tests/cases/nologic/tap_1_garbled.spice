* sky130_ds_sc_7t__tap_1 with its .subckt line cut off
 sky130_ds_sc_7t__tap_1 VGND VPWR
Cw0 VGND VPWR 3.109e-16
.ends sky130_ds_sc_7t__tap_1
