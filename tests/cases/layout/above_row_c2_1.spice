* c2_1 whose MNB is 5 nm wider than the row
.subckt sky130_ds_sc_7t__c2_1 A B Q VGND VNB VPB VPWR
*.PININFO A:I B:I Q:O VGND:B VNB:B VPB:B VPWR:B
XMNA j A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMNB zb B j VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.525 nf=1 m=1
XMNQ zb Q k VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMNA2 k A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMNB2 k B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMNI0 Q zb VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMPA jp A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.79 nf=1 m=1
XMPB zb B jp VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.79 nf=1 m=1
XMPQ zb Q kp VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.79 nf=1 m=1
XMPA2 kp A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.79 nf=1 m=1
XMPB2 kp B VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.79 nf=1 m=1
XMPI0 Q zb VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.79 nf=1 m=1
.ends
