v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sky130_ds_sc_7t__c2_1
Written by tools/draw_schematics.py} -340 -120 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=B}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=VGND}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=VNB}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=VPB}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNA
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=j}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNB
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 170 0 1 {name=l5 sig_type=std_logic lab=zb}
C {devices/lab_pin.sym} 180 200 0 0 {name=l6 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 220 230 0 1 {name=l7 sig_type=std_logic lab=j}
C {devices/lab_pin.sym} 220 200 0 1 {name=l8 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNQ
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 170 0 1 {name=l9 sig_type=std_logic lab=zb}
C {devices/lab_pin.sym} 380 200 0 0 {name=l10 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 420 230 0 1 {name=l11 sig_type=std_logic lab=k}
C {devices/lab_pin.sym} 420 200 0 1 {name=l12 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNA2
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 0 1 {name=l13 sig_type=std_logic lab=k}
C {devices/lab_pin.sym} 580 200 0 0 {name=l14 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 620 230 0 1 {name=l15 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 620 200 0 1 {name=l16 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MNB2
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 170 0 1 {name=l17 sig_type=std_logic lab=k}
C {devices/lab_pin.sym} 780 200 0 0 {name=l18 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 820 230 0 1 {name=l19 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 820 200 0 1 {name=l20 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MNI0
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l21 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 980 200 0 0 {name=l22 sig_type=std_logic lab=zb}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l23 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l24 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MPA
L=0.15
W=0.79
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 1 {name=l25 sig_type=std_logic lab=jp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l26 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l27 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 20 0 0 1 {name=l28 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 0 0 0 {name=MPB
L=0.15
W=0.79
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 0 1 {name=l29 sig_type=std_logic lab=zb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l30 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l31 sig_type=std_logic lab=jp}
C {devices/lab_pin.sym} 220 0 0 1 {name=l32 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 0 0 0 {name=MPQ
L=0.15
W=0.79
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 0 1 {name=l33 sig_type=std_logic lab=zb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l34 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l35 sig_type=std_logic lab=kp}
C {devices/lab_pin.sym} 420 0 0 1 {name=l36 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 0 0 0 {name=MPA2
L=0.15
W=0.79
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 30 0 1 {name=l37 sig_type=std_logic lab=kp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l38 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l39 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 620 0 0 1 {name=l40 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 0 0 0 {name=MPB2
L=0.15
W=0.79
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 30 0 1 {name=l41 sig_type=std_logic lab=kp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l42 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l43 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 820 0 0 1 {name=l44 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 0 0 0 {name=MPI0
L=0.15
W=0.79
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l45 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 980 0 0 0 {name=l46 sig_type=std_logic lab=zb}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l47 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l48 sig_type=std_logic lab=VPB}
