* two inverters, no loop
.subckt chain D Q VGND VNB VPB VPWR
MN1 a D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP1 a D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MN2 Q a VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP2 Q a VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends chain
