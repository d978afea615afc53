* buf_1 whose first-stage PMOS is 5 nm wider than the row
.subckt sky130_ds_sc_7t__buf_1 A X VGND VNB VPB VPWR
*.PININFO A:I X:O VGND:B VNB:B VPB:B VPWR:B
XMNA ab A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMPA ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.795 nf=1 m=1
XMNI0 X ab VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMPI0 X ab VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.79 nf=1 m=1
.ends
