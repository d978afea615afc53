* a subcircuit that never ends
.subckt open D Q VGND VNB VPB VPWR
MN1 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
