v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sky130_ds_sc_7t__c2r_2
Written by tools/draw_schematics.py} -180 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} -180 -80 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -180 -50 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -180 -20 0 0 {name=p3 lab=RESET_B}
C {devices/opin.sym} 1200 80 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} -180 280 0 1 {name=p5 lab=VGND}
C {devices/iopin.sym} -180 320 0 1 {name=p6 lab=VNB}
C {devices/iopin.sym} -180 -320 0 1 {name=p7 lab=VPB}
C {devices/iopin.sym} -180 -280 0 1 {name=p8 lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNA
L=0.15
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MNB
L=0.15
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 220 120 0 0 {name=MNQ
L=0.15
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 220 220 0 0 {name=MNA2
L=0.15
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 380 220 0 0 {name=MNB2
L=0.15
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 600 30 0 0 {name=MNR
L=0.15
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 820 120 0 0 {name=MNI0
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
C {sky130_fd_pr/nfet_01v8.sym} 980 120 0 0 {name=MNI1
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -220 0 0 {name=MPA
L=0.15
W=0.42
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -120 0 0 {name=MPB
L=0.15
W=0.42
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 220 -120 0 0 {name=MPQ
L=0.15
W=0.42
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 220 -220 0 0 {name=MPA2
L=0.15
W=0.42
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 380 -220 0 0 {name=MPB2
L=0.15
W=0.42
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -120 0 0 {name=MPR
L=0.15
W=0.42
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 820 -120 0 0 {name=MPI0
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 980 -120 0 0 {name=MPI1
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
N -180 -80 -60 -80 {lab=A}
N -180 -50 -20 -50 {lab=B}
N -180 -20 580 -20 {lab=RESET_B}
N 1000 80 1200 80 {lab=Q}
N -180 -280 1040 -280 {lab=VPWR}
N -180 280 1040 280 {lab=VGND}
N 20 220 60 220 {lab=VNB}
N 20 120 60 120 {lab=VNB}
N 240 120 280 120 {lab=VNB}
N 240 220 280 220 {lab=VNB}
N 400 220 440 220 {lab=VNB}
N 620 30 660 30 {lab=VNB}
N 840 120 880 120 {lab=VNB}
N 1000 120 1040 120 {lab=VNB}
N 20 -220 60 -220 {lab=VPB}
N 20 -120 60 -120 {lab=VPB}
N 240 -120 280 -120 {lab=VPB}
N 240 -220 280 -220 {lab=VPB}
N 400 -220 440 -220 {lab=VPB}
N 620 -120 660 -120 {lab=VPB}
N 840 -120 880 -120 {lab=VPB}
N 1000 -120 1040 -120 {lab=VPB}
N 20 -250 20 -280 {lab=VPWR}
N 20 250 20 280 {lab=VGND}
N 20 -190 20 -150 {lab=jp}
N 20 150 20 190 {lab=j}
N -20 -120 -20 120 {lab=B}
N -20 -220 -60 -220 {lab=A}
N -60 -220 -60 220 {lab=A}
N -60 220 -20 220 {lab=A}
N 240 -250 240 -280 {lab=VPWR}
N 400 -250 400 -280 {lab=VPWR}
N 240 250 240 280 {lab=VGND}
N 400 250 400 280 {lab=VGND}
N 240 -190 240 -150 {lab=kp}
N 240 150 240 190 {lab=k}
N 400 -190 400 -170 {lab=kp}
N 400 -170 240 -170 {lab=kp}
N 400 190 400 170 {lab=k}
N 400 170 240 170 {lab=k}
N 200 -120 200 120 {lab=Q}
N 200 -220 160 -220 {lab=A}
N 160 -220 160 220 {lab=A}
N 160 220 200 220 {lab=A}
N 360 -220 360 220 {lab=B}
N -60 -80 160 -80 {lab=A}
N -20 -50 360 -50 {lab=B}
N 20 -90 20 0 {lab=zb}
N 240 -90 240 0 {lab=zb}
N 20 90 20 60 {lab=zn}
N 240 90 240 60 {lab=zn}
N 20 0 240 0 {lab=zb}
N 620 -150 620 -280 {lab=VPWR}
N 620 -90 620 0 {lab=zb}
N 580 -120 580 30 {lab=RESET_B}
N 240 0 620 0 {lab=zb}
N 20 60 240 60 {lab=zn}
N 240 60 620 60 {lab=zn}
N 840 -150 840 -280 {lab=VPWR}
N 840 150 840 280 {lab=VGND}
N 800 -120 800 120 {lab=zb}
N 840 -90 840 90 {lab=Q}
N 1000 -150 1000 -280 {lab=VPWR}
N 1000 150 1000 280 {lab=VGND}
N 960 -120 960 120 {lab=zb}
N 1000 -90 1000 90 {lab=Q}
N 800 0 960 0 {lab=zb}
N 840 80 1000 80 {lab=Q}
N 620 0 800 0 {lab=zb}
N 200 80 840 80 {lab=Q}
C {devices/lab_pin.sym} 60 220 0 1 {name=l1 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 60 120 0 1 {name=l2 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 280 120 0 1 {name=l3 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 280 220 0 1 {name=l4 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 440 220 0 1 {name=l5 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 660 30 0 1 {name=l6 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 880 120 0 1 {name=l7 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1040 120 0 1 {name=l8 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 60 -220 0 1 {name=l9 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 60 -120 0 1 {name=l10 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 280 -120 0 1 {name=l11 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 280 -220 0 1 {name=l12 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 440 -220 0 1 {name=l13 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 660 -120 0 1 {name=l14 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 880 -120 0 1 {name=l15 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1040 -120 0 1 {name=l16 sig_type=std_logic lab=VPB}
C {devices/lab_wire.sym} 20 -170 0 0 {name=l17 sig_type=std_logic lab=jp}
C {devices/lab_wire.sym} 20 170 0 0 {name=l18 sig_type=std_logic lab=j}
C {devices/lab_wire.sym} 280 -170 0 0 {name=l19 sig_type=std_logic lab=kp}
C {devices/lab_wire.sym} 280 170 0 0 {name=l20 sig_type=std_logic lab=k}
C {devices/lab_wire.sym} 80 0 0 0 {name=l21 sig_type=std_logic lab=zb}
C {devices/lab_wire.sym} 80 60 0 0 {name=l22 sig_type=std_logic lab=zn}
