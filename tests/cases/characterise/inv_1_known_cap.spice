* sky130_ds_sc_7t__inv_1 as two transistors, with a known 10 fF capacitor on A
.subckt sky130_ds_sc_7t__inv_1 A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Cknown A VGND 10f
.ends
