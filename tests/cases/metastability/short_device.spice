* a device line with too few nodes
.subckt short D Q VGND VNB VPB VPWR
MN1 Q D VGND sky130_fd_pr__nfet_01v8
.ends short
