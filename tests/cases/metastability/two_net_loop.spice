* the forward group reaches back through two nets joined by a pass gate
.subckt loop CLK D Q VGND VNB VPB VPWR
MND x D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MNF y x VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPF y x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MNP y2 CLK y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MNB x y2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPB x y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MNQ Q y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends loop
