* a single latch: a master with no slave
.subckt latch CLK D Q VGND VNB VPB VPWR
MNCK clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPCK clkb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MND d_b D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPD d_b D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MNT x d_b clkb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MNF Q x VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPF Q x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MNB x Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPB x Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends latch
