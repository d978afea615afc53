v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sky130_ds_sc_7t__fill_2
Written by tools/draw_schematics.py} -180 -320 0 0 0.4 0.4 {}
C {devices/iopin.sym} -180 200 0 1 {name=p1 lab=VGND}
C {devices/iopin.sym} -180 240 0 1 {name=p2 lab=VNB}
C {devices/iopin.sym} -180 -240 0 1 {name=p3 lab=VPB}
C {devices/iopin.sym} -180 -200 0 1 {name=p4 lab=VPWR}
N -180 -200 60 -200 {lab=VPWR}
N -180 200 60 200 {lab=VGND}
