* sky130_ds_sc_7t__fill_2 with 1.7 TOhm between the rails: 1.0588 pA at 1.8 V
.subckt sky130_ds_sc_7t__fill_2 VGND VNB VPB VPWR
Rleak VPWR VGND 1.7e12
.ends sky130_ds_sc_7t__fill_2
