* sky130_ds_sc_7t__fill_1 with 3.6 TOhm between the rails: 0.5 pA at 1.8 V
.subckt sky130_ds_sc_7t__fill_1 VGND VNB VPB VPWR
Rleak VPWR VGND 3.6e12
.ends sky130_ds_sc_7t__fill_1
