* flop of pass gates and inverters, D entering through a pass gate
.subckt flop CLK D Q VGND VNB VPB VPWR
MNCK clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPCK clkb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MNT1 x1 clkb D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPT1 x1 CLK D VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MNF1 y1 x1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPF1 y1 x1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MNB1 z1 y1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPB1 z1 y1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MNG1 x1 CLK z1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPG1 x1 clkb z1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MNT2 x2 CLK y1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPT2 x2 clkb y1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MNF2 y2 x2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPF2 y2 x2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MNB2 z2 y2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPB2 z2 y2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MNG2 x2 clkb z2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPG2 x2 CLK z2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MNQ Q y2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPQ Q y2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
C1 x1 VGND 1f
.ends flop
