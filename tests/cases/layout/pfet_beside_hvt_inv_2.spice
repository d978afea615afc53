* inv_2 whose first PMOS finger is a pfet_01v8 beside an hvt finger
.subckt sky130_ds_sc_7t__inv_2 A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:B VNB:B VPB:B VPWR:B
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.79 nf=1 m=1
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.79 nf=1 m=1
.ends
