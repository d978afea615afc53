v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sky130_ds_sc_7t__buf_1
Written by tools/draw_schematics.py} -180 -320 0 0 0.4 0.4 {}
C {devices/ipin.sym} -180 0 0 0 {name=p1 lab=A}
C {devices/opin.sym} 440 0 0 0 {name=p2 lab=X}
C {devices/iopin.sym} -180 200 0 1 {name=p3 lab=VGND}
C {devices/iopin.sym} -180 240 0 1 {name=p4 lab=VNB}
C {devices/iopin.sym} -180 -240 0 1 {name=p5 lab=VPB}
C {devices/iopin.sym} -180 -200 0 1 {name=p6 lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MNA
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -120 0 0 {name=MPA
L=0.15
W=0.6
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
C {sky130_fd_pr/nfet_01v8.sym} 220 120 0 0 {name=MNI0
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 220 -120 0 0 {name=MPI0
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
N -180 0 -20 0 {lab=A}
N 240 0 440 0 {lab=X}
N -180 -200 280 -200 {lab=VPWR}
N -180 200 280 200 {lab=VGND}
N 20 120 60 120 {lab=VNB}
N 20 -120 60 -120 {lab=VPB}
N 240 120 280 120 {lab=VNB}
N 240 -120 280 -120 {lab=VPB}
N 20 -150 20 -200 {lab=VPWR}
N 20 150 20 200 {lab=VGND}
N -20 -120 -20 120 {lab=A}
N 20 -90 20 90 {lab=ab}
N 240 -150 240 -200 {lab=VPWR}
N 240 150 240 200 {lab=VGND}
N 200 -120 200 120 {lab=ab}
N 240 -90 240 90 {lab=X}
N 20 0 200 0 {lab=ab}
C {devices/lab_pin.sym} 60 120 0 1 {name=l1 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 60 -120 0 1 {name=l2 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 280 120 0 1 {name=l3 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 280 -120 0 1 {name=l4 sig_type=std_logic lab=VPB}
C {devices/lab_wire.sym} 110 0 0 0 {name=l5 sig_type=std_logic lab=ab}
