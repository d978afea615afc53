v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sky130_ds_sc_7t__tie_2
Written by tools/draw_schematics.py} -180 -320 0 0 0.4 0.4 {}
C {devices/opin.sym} 380 -40 0 0 {name=p1 lab=HI}
C {devices/opin.sym} 380 40 0 0 {name=p2 lab=LO}
C {devices/iopin.sym} -180 200 0 1 {name=p3 lab=VGND}
C {devices/iopin.sym} -180 240 0 1 {name=p4 lab=VNB}
C {devices/iopin.sym} -180 -240 0 1 {name=p5 lab=VPB}
C {devices/iopin.sym} -180 -200 0 1 {name=p6 lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -120 0 0 {name=MPH0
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 160 -120 0 0 {name=MPH1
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
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 1 {name=MNL0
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
C {sky130_fd_pr/nfet_01v8.sym} 160 120 0 1 {name=MNL1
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
N 180 -40 380 -40 {lab=HI}
N 140 40 380 40 {lab=LO}
N -180 -200 220 -200 {lab=VPWR}
N -180 200 220 200 {lab=VGND}
N 20 -120 60 -120 {lab=VPB}
N 180 -120 220 -120 {lab=VPB}
N -20 120 -60 120 {lab=VNB}
N 140 120 100 120 {lab=VNB}
N 20 -150 20 -200 {lab=VPWR}
N -20 150 -20 200 {lab=VGND}
N -20 -120 -20 90 {lab=LO}
N 20 -90 20 120 {lab=HI}
N 180 -150 180 -200 {lab=VPWR}
N 140 150 140 200 {lab=VGND}
N 140 -120 140 90 {lab=LO}
N 180 -90 180 120 {lab=HI}
N 20 -40 180 -40 {lab=HI}
N -20 40 140 40 {lab=LO}
C {devices/lab_pin.sym} 60 -120 0 1 {name=l1 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l2 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} -60 120 0 0 {name=l3 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 100 120 0 0 {name=l4 sig_type=std_logic lab=VNB}
