v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sky130_ds_sc_7t__fill_8
Written by tools/draw_schematics.py} -340 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VGND}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VNB}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=VPB}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=VPWR}
