v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sky130_ds_sc_7t__sync2_2
Written by tools/draw_schematics.py} -180 -510 0 0 0.4 0.4 {}
T {latch M1} 680 -430 0 0 0.3 0.3 {}
T {latch S1} 2380 -430 0 0 0.3 0.3 {}
T {latch M2} 3900 -430 0 0 0.3 0.3 {}
T {latch S2} 4740 -430 0 0 0.3 0.3 {}
C {devices/ipin.sym} -180 -80 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -180 -50 0 0 {name=p2 lab=D}
C {devices/ipin.sym} -180 390 0 0 {name=p3 lab=RESET_B}
C {devices/opin.sym} 6150 -50 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} -180 310 0 1 {name=p5 lab=VGND}
C {devices/iopin.sym} -180 350 0 1 {name=p6 lab=VNB}
C {devices/iopin.sym} -180 -350 0 1 {name=p7 lab=VPB}
C {devices/iopin.sym} -180 -310 0 1 {name=p8 lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MPCN
L=0.15
W=0.46
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MNCN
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
C {sky130_fd_pr/pfet_01v8.sym} 160 -150 0 0 {name=MPCN1
L=0.15
W=0.46
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 160 40 0 0 {name=MNCN1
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
C {sky130_fd_pr/pfet_01v8.sym} 320 -150 0 0 {name=MPCP
L=0.15
W=0.46
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 320 40 0 0 {name=MNCP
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
C {sky130_fd_pr/pfet_01v8.sym} 480 -150 0 0 {name=MPCP1
L=0.15
W=0.46
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 480 40 0 0 {name=MNCP1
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
C {sky130_fd_pr/pfet_01v8.sym} 760 -250 0 0 {name=MPM1I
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 930 -250 0 0 {name=MPM1IR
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 760 -150 0 0 {name=MPM1IC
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 760 40 0 0 {name=MNM1IC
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
C {sky130_fd_pr/nfet_01v8.sym} 760 140 0 0 {name=MNM1I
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
C {sky130_fd_pr/nfet_01v8.sym} 760 240 0 0 {name=MNM1IR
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
C {sky130_fd_pr/pfet_01v8.sym} 1090 -150 0 0 {name=MPM1F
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1090 40 0 0 {name=MNM1F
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
C {sky130_fd_pr/pfet_01v8.sym} 1260 -150 0 0 {name=MPM1F1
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1260 40 0 0 {name=MNM1F1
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
C {sky130_fd_pr/pfet_01v8.sym} 1430 -150 0 0 {name=MPM1F2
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1430 40 0 0 {name=MNM1F2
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
C {sky130_fd_pr/pfet_01v8.sym} 1630 -250 0 0 {name=MPM1B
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -250 0 0 {name=MPM1BR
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1630 -150 0 0 {name=MPM1BC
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1630 40 0 0 {name=MNM1BC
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
C {sky130_fd_pr/nfet_01v8.sym} 1630 140 0 0 {name=MNM1B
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
C {sky130_fd_pr/nfet_01v8.sym} 1630 240 0 0 {name=MNM1BR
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
C {sky130_fd_pr/pfet_01v8.sym} 1830 -250 0 0 {name=MPM1B1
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2180 -250 0 0 {name=MPM1BR1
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1830 -150 0 0 {name=MPM1BC1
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1830 40 0 0 {name=MNM1BC1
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
C {sky130_fd_pr/nfet_01v8.sym} 1830 140 0 0 {name=MNM1B1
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
C {sky130_fd_pr/nfet_01v8.sym} 1830 240 0 0 {name=MNM1BR1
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
C {sky130_fd_pr/pfet_01v8.sym} 2450 -250 0 0 {name=MPS1I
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2450 -150 0 0 {name=MPS1IC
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2450 40 0 0 {name=MNS1IC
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
C {sky130_fd_pr/nfet_01v8.sym} 2450 140 0 0 {name=MNS1I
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
C {sky130_fd_pr/pfet_01v8.sym} 2610 -150 0 0 {name=MPS1F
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2610 40 0 0 {name=MNS1F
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
C {sky130_fd_pr/pfet_01v8.sym} 2780 -150 0 0 {name=MPS1F1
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2780 40 0 0 {name=MNS1F1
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
C {sky130_fd_pr/pfet_01v8.sym} 2950 -150 0 0 {name=MPS1F2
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2950 40 0 0 {name=MNS1F2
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
C {sky130_fd_pr/pfet_01v8.sym} 3150 -250 0 0 {name=MPS1B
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3520 -250 0 0 {name=MPS1BR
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3150 -150 0 0 {name=MPS1BC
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3150 40 0 0 {name=MNS1BC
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
C {sky130_fd_pr/nfet_01v8.sym} 3150 140 0 0 {name=MNS1B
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
C {sky130_fd_pr/nfet_01v8.sym} 3150 240 0 0 {name=MNS1BR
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
C {sky130_fd_pr/pfet_01v8.sym} 3350 -250 0 0 {name=MPS1B1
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -250 0 0 {name=MPS1BR1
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3350 -150 0 0 {name=MPS1BC1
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3350 40 0 0 {name=MNS1BC1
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
C {sky130_fd_pr/nfet_01v8.sym} 3350 140 0 0 {name=MNS1B1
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
C {sky130_fd_pr/nfet_01v8.sym} 3350 240 0 0 {name=MNS1BR1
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3970 -250 0 0 {name=MPM2I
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3970 -150 0 0 {name=MPM2IC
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
C {sky130_fd_pr/nfet_01v8.sym} 3970 40 0 0 {name=MNM2IC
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
C {sky130_fd_pr/nfet_01v8.sym} 3970 140 0 0 {name=MNM2I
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4140 -150 0 0 {name=MPM2F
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
C {sky130_fd_pr/nfet_01v8.sym} 4140 40 0 0 {name=MNM2F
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4350 -250 0 0 {name=MPM2B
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4530 -250 0 0 {name=MPM2BR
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4350 -150 0 0 {name=MPM2BC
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
C {sky130_fd_pr/nfet_01v8.sym} 4350 40 0 0 {name=MNM2BC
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
C {sky130_fd_pr/nfet_01v8.sym} 4350 140 0 0 {name=MNM2B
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
C {sky130_fd_pr/nfet_01v8.sym} 4350 240 0 0 {name=MNM2BR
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4810 -250 0 0 {name=MPS2I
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4810 -150 0 0 {name=MPS2IC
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
C {sky130_fd_pr/nfet_01v8.sym} 4810 40 0 0 {name=MNS2IC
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
C {sky130_fd_pr/nfet_01v8.sym} 4810 140 0 0 {name=MNS2I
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4980 -150 0 0 {name=MPS2F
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
C {sky130_fd_pr/nfet_01v8.sym} 4980 40 0 0 {name=MNS2F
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5190 -250 0 0 {name=MPS2B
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5370 -250 0 0 {name=MPS2BR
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5190 -150 0 0 {name=MPS2BC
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
C {sky130_fd_pr/nfet_01v8.sym} 5190 40 0 0 {name=MNS2BC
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
C {sky130_fd_pr/nfet_01v8.sym} 5190 140 0 0 {name=MNS2B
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
C {sky130_fd_pr/nfet_01v8.sym} 5190 240 0 0 {name=MNS2BR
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5610 -150 0 0 {name=MPX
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
C {sky130_fd_pr/nfet_01v8.sym} 5610 40 0 0 {name=MNX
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5770 -150 0 0 {name=MPO0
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
C {sky130_fd_pr/nfet_01v8.sym} 5770 40 0 0 {name=MNO0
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5930 -150 0 0 {name=MPO1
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
C {sky130_fd_pr/nfet_01v8.sym} 5930 40 0 0 {name=MNO1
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
N -180 -80 -40 -80 {lab=CLK}
N -180 -50 690 -50 {lab=D}
N -180 390 6090 390 {lab=RESET_B}
N 5950 -50 6150 -50 {lab=Q}
N -180 -310 5990 -310 {lab=VPWR}
N -180 310 5990 310 {lab=VGND}
N 20 -150 60 -150 {lab=VPB}
N 20 40 60 40 {lab=VNB}
N 180 -150 220 -150 {lab=VPB}
N 180 40 220 40 {lab=VNB}
N 340 -150 380 -150 {lab=VPB}
N 340 40 380 40 {lab=VNB}
N 500 -150 540 -150 {lab=VPB}
N 500 40 540 40 {lab=VNB}
N 780 -250 820 -250 {lab=VPB}
N 950 -250 990 -250 {lab=VPB}
N 780 -150 820 -150 {lab=VPB}
N 780 40 820 40 {lab=VNB}
N 780 140 820 140 {lab=VNB}
N 780 240 820 240 {lab=VNB}
N 1110 -150 1150 -150 {lab=VPB}
N 1110 40 1150 40 {lab=VNB}
N 1280 -150 1320 -150 {lab=VPB}
N 1280 40 1320 40 {lab=VNB}
N 1450 -150 1490 -150 {lab=VPB}
N 1450 40 1490 40 {lab=VNB}
N 1650 -250 1690 -250 {lab=VPB}
N 2020 -250 2060 -250 {lab=VPB}
N 1650 -150 1690 -150 {lab=VPB}
N 1650 40 1690 40 {lab=VNB}
N 1650 140 1690 140 {lab=VNB}
N 1650 240 1690 240 {lab=VNB}
N 1850 -250 1890 -250 {lab=VPB}
N 2200 -250 2240 -250 {lab=VPB}
N 1850 -150 1890 -150 {lab=VPB}
N 1850 40 1890 40 {lab=VNB}
N 1850 140 1890 140 {lab=VNB}
N 1850 240 1890 240 {lab=VNB}
N 2470 -250 2510 -250 {lab=VPB}
N 2470 -150 2510 -150 {lab=VPB}
N 2470 40 2510 40 {lab=VNB}
N 2470 140 2510 140 {lab=VNB}
N 2630 -150 2670 -150 {lab=VPB}
N 2630 40 2670 40 {lab=VNB}
N 2800 -150 2840 -150 {lab=VPB}
N 2800 40 2840 40 {lab=VNB}
N 2970 -150 3010 -150 {lab=VPB}
N 2970 40 3010 40 {lab=VNB}
N 3170 -250 3210 -250 {lab=VPB}
N 3540 -250 3580 -250 {lab=VPB}
N 3170 -150 3210 -150 {lab=VPB}
N 3170 40 3210 40 {lab=VNB}
N 3170 140 3210 140 {lab=VNB}
N 3170 240 3210 240 {lab=VNB}
N 3370 -250 3410 -250 {lab=VPB}
N 3720 -250 3760 -250 {lab=VPB}
N 3370 -150 3410 -150 {lab=VPB}
N 3370 40 3410 40 {lab=VNB}
N 3370 140 3410 140 {lab=VNB}
N 3370 240 3410 240 {lab=VNB}
N 3990 -250 4030 -250 {lab=VPB}
N 3990 -150 4030 -150 {lab=VPB}
N 3990 40 4030 40 {lab=VNB}
N 3990 140 4030 140 {lab=VNB}
N 4160 -150 4200 -150 {lab=VPB}
N 4160 40 4200 40 {lab=VNB}
N 4370 -250 4410 -250 {lab=VPB}
N 4550 -250 4590 -250 {lab=VPB}
N 4370 -150 4410 -150 {lab=VPB}
N 4370 40 4410 40 {lab=VNB}
N 4370 140 4410 140 {lab=VNB}
N 4370 240 4410 240 {lab=VNB}
N 4830 -250 4870 -250 {lab=VPB}
N 4830 -150 4870 -150 {lab=VPB}
N 4830 40 4870 40 {lab=VNB}
N 4830 140 4870 140 {lab=VNB}
N 5000 -150 5040 -150 {lab=VPB}
N 5000 40 5040 40 {lab=VNB}
N 5210 -250 5250 -250 {lab=VPB}
N 5390 -250 5430 -250 {lab=VPB}
N 5210 -150 5250 -150 {lab=VPB}
N 5210 40 5250 40 {lab=VNB}
N 5210 140 5250 140 {lab=VNB}
N 5210 240 5250 240 {lab=VNB}
N 5630 -150 5670 -150 {lab=VPB}
N 5630 40 5670 40 {lab=VNB}
N 5790 -150 5830 -150 {lab=VPB}
N 5790 40 5830 40 {lab=VNB}
N 5950 -150 5990 -150 {lab=VPB}
N 5950 40 5990 40 {lab=VNB}
N 20 -180 20 -310 {lab=VPWR}
N 20 70 20 310 {lab=VGND}
N 20 -120 20 10 {lab=clkn}
N 180 -180 180 -310 {lab=VPWR}
N 180 70 180 310 {lab=VGND}
N 180 -120 180 10 {lab=clkn}
N 340 -180 340 -310 {lab=VPWR}
N 340 70 340 310 {lab=VGND}
N 340 -120 340 10 {lab=clkp}
N 500 -180 500 -310 {lab=VPWR}
N 500 70 500 310 {lab=VGND}
N 500 -120 500 10 {lab=clkp}
N 780 -220 780 -210 {lab=m1_m1ip}
N 950 -220 950 -210 {lab=m1_m1ip}
N 780 -210 950 -210 {lab=m1_m1ip}
N 780 -210 780 -180 {lab=m1_m1ip}
N 780 -280 780 -310 {lab=VPWR}
N 950 -280 950 -310 {lab=VPWR}
N 780 70 780 110 {lab=m1_m1in}
N 780 170 780 210 {lab=m1_m1ir}
N 780 270 780 310 {lab=VGND}
N 780 -120 780 10 {lab=m1}
N 1110 -180 1110 -310 {lab=VPWR}
N 1110 70 1110 310 {lab=VGND}
N 1110 -120 1110 10 {lab=m1b}
N 1280 -180 1280 -310 {lab=VPWR}
N 1280 70 1280 310 {lab=VGND}
N 1280 -120 1280 10 {lab=m1b}
N 1450 -180 1450 -310 {lab=VPWR}
N 1450 70 1450 310 {lab=VGND}
N 1450 -120 1450 10 {lab=m1b}
N 1650 -220 1650 -210 {lab=m1_m1bp}
N 1850 -220 1850 -210 {lab=m1_m1bp}
N 2020 -220 2020 -210 {lab=m1_m1bp}
N 2200 -220 2200 -210 {lab=m1_m1bp}
N 1650 -210 2200 -210 {lab=m1_m1bp}
N 1650 -180 1650 -190 {lab=m1_m1bp}
N 1850 -180 1850 -190 {lab=m1_m1bp}
N 1650 -190 1850 -190 {lab=m1_m1bp}
N 1650 -210 1650 -190 {lab=m1_m1bp}
N 1650 -280 1650 -310 {lab=VPWR}
N 1850 -280 1850 -310 {lab=VPWR}
N 2020 -280 2020 -310 {lab=VPWR}
N 2200 -280 2200 -310 {lab=VPWR}
N 1650 -120 1650 -110 {lab=m1}
N 1850 -120 1850 -110 {lab=m1}
N 1650 -110 1850 -110 {lab=m1}
N 1650 70 1650 110 {lab=m1_m1bn}
N 1650 170 1650 210 {lab=m1_m1br}
N 1850 70 1850 110 {lab=m1_m1bn1}
N 1850 170 1850 210 {lab=m1_m1br1}
N 1650 270 1650 310 {lab=VGND}
N 1850 270 1850 310 {lab=VGND}
N 1650 10 1650 0 {lab=m1}
N 1850 10 1850 0 {lab=m1}
N 1650 0 1850 0 {lab=m1}
N 1650 -110 1650 0 {lab=m1}
N 2470 -220 2470 -180 {lab=s1_s1ip}
N 2470 -280 2470 -310 {lab=VPWR}
N 2470 70 2470 110 {lab=s1_s1in}
N 2470 170 2470 310 {lab=VGND}
N 2470 -120 2470 10 {lab=s1}
N 2630 -180 2630 -310 {lab=VPWR}
N 2630 70 2630 310 {lab=VGND}
N 2630 -120 2630 10 {lab=q1}
N 2800 -180 2800 -310 {lab=VPWR}
N 2800 70 2800 310 {lab=VGND}
N 2800 -120 2800 10 {lab=q1}
N 2970 -180 2970 -310 {lab=VPWR}
N 2970 70 2970 310 {lab=VGND}
N 2970 -120 2970 10 {lab=q1}
N 3170 -220 3170 -210 {lab=s1_s1bp}
N 3370 -220 3370 -210 {lab=s1_s1bp}
N 3540 -220 3540 -210 {lab=s1_s1bp}
N 3720 -220 3720 -210 {lab=s1_s1bp}
N 3170 -210 3720 -210 {lab=s1_s1bp}
N 3170 -180 3170 -190 {lab=s1_s1bp}
N 3370 -180 3370 -190 {lab=s1_s1bp}
N 3170 -190 3370 -190 {lab=s1_s1bp}
N 3170 -210 3170 -190 {lab=s1_s1bp}
N 3170 -280 3170 -310 {lab=VPWR}
N 3370 -280 3370 -310 {lab=VPWR}
N 3540 -280 3540 -310 {lab=VPWR}
N 3720 -280 3720 -310 {lab=VPWR}
N 3170 -120 3170 -110 {lab=s1}
N 3370 -120 3370 -110 {lab=s1}
N 3170 -110 3370 -110 {lab=s1}
N 3170 70 3170 110 {lab=s1_s1bn}
N 3170 170 3170 210 {lab=s1_s1br}
N 3370 70 3370 110 {lab=s1_s1bn1}
N 3370 170 3370 210 {lab=s1_s1br1}
N 3170 270 3170 310 {lab=VGND}
N 3370 270 3370 310 {lab=VGND}
N 3170 10 3170 0 {lab=s1}
N 3370 10 3370 0 {lab=s1}
N 3170 0 3370 0 {lab=s1}
N 3170 -110 3170 0 {lab=s1}
N 3990 -220 3990 -180 {lab=m2_m2ip}
N 3990 -280 3990 -310 {lab=VPWR}
N 3990 70 3990 110 {lab=m2_m2in}
N 3990 170 3990 310 {lab=VGND}
N 3990 -120 3990 10 {lab=m2}
N 4160 -180 4160 -310 {lab=VPWR}
N 4160 70 4160 310 {lab=VGND}
N 4160 -120 4160 10 {lab=m2b}
N 4370 -220 4370 -210 {lab=m2_m2bp}
N 4550 -220 4550 -210 {lab=m2_m2bp}
N 4370 -210 4550 -210 {lab=m2_m2bp}
N 4370 -210 4370 -180 {lab=m2_m2bp}
N 4370 -280 4370 -310 {lab=VPWR}
N 4550 -280 4550 -310 {lab=VPWR}
N 4370 70 4370 110 {lab=m2_m2bn}
N 4370 170 4370 210 {lab=m2_m2br}
N 4370 270 4370 310 {lab=VGND}
N 4370 -120 4370 10 {lab=m2}
N 4830 -220 4830 -180 {lab=s2_s2ip}
N 4830 -280 4830 -310 {lab=VPWR}
N 4830 70 4830 110 {lab=s2_s2in}
N 4830 170 4830 310 {lab=VGND}
N 4830 -120 4830 10 {lab=s2}
N 5000 -180 5000 -310 {lab=VPWR}
N 5000 70 5000 310 {lab=VGND}
N 5000 -120 5000 10 {lab=q2}
N 5210 -220 5210 -210 {lab=s2_s2bp}
N 5390 -220 5390 -210 {lab=s2_s2bp}
N 5210 -210 5390 -210 {lab=s2_s2bp}
N 5210 -210 5210 -180 {lab=s2_s2bp}
N 5210 -280 5210 -310 {lab=VPWR}
N 5390 -280 5390 -310 {lab=VPWR}
N 5210 70 5210 110 {lab=s2_s2bn}
N 5210 170 5210 210 {lab=s2_s2br}
N 5210 270 5210 310 {lab=VGND}
N 5210 -120 5210 10 {lab=s2}
N 5630 -180 5630 -310 {lab=VPWR}
N 5630 70 5630 310 {lab=VGND}
N 5630 -120 5630 10 {lab=qb}
N 5790 -180 5790 -310 {lab=VPWR}
N 5790 70 5790 310 {lab=VGND}
N 5790 -120 5790 10 {lab=Q}
N 5950 -180 5950 -310 {lab=VPWR}
N 5950 70 5950 310 {lab=VGND}
N 5950 -120 5950 10 {lab=Q}
N -20 -150 -40 -150 {lab=CLK}
N -20 40 -40 40 {lab=CLK}
N -40 -150 -40 -80 {lab=CLK}
N -40 -80 -40 40 {lab=CLK}
N 140 -150 120 -150 {lab=CLK}
N 140 40 120 40 {lab=CLK}
N 120 -150 120 -80 {lab=CLK}
N 120 -80 120 40 {lab=CLK}
N 300 -150 280 -150 {lab=clkn}
N 300 40 280 40 {lab=clkn}
N 280 -150 280 -20 {lab=clkn}
N 280 -20 280 40 {lab=clkn}
N 460 -150 440 -150 {lab=clkn}
N 460 40 440 40 {lab=clkn}
N 440 -150 440 -20 {lab=clkn}
N 440 -20 440 40 {lab=clkn}
N 740 -250 690 -250 {lab=D}
N 740 140 690 140 {lab=D}
N 690 -250 690 -50 {lab=D}
N 690 -50 690 140 {lab=D}
N 740 240 680 240 {lab=RESET_B}
N 680 240 680 390 {lab=RESET_B}
N 910 -250 880 -250 {lab=RESET_B}
N 880 -390 880 -250 {lab=RESET_B}
N 1070 -150 1050 -150 {lab=m1}
N 1070 40 1050 40 {lab=m1}
N 1050 -150 1050 -80 {lab=m1}
N 1050 -80 1050 40 {lab=m1}
N 1240 -150 1210 -150 {lab=m1}
N 1240 40 1210 40 {lab=m1}
N 1210 -150 1210 -80 {lab=m1}
N 1210 -80 1210 40 {lab=m1}
N 1410 -150 1380 -150 {lab=m1}
N 1410 40 1380 40 {lab=m1}
N 1380 -150 1380 -80 {lab=m1}
N 1380 -80 1380 40 {lab=m1}
N 1610 -250 1560 -250 {lab=m1b}
N 1610 140 1560 140 {lab=m1b}
N 1560 -250 1560 -50 {lab=m1b}
N 1560 -50 1560 140 {lab=m1b}
N 1610 240 1550 240 {lab=RESET_B}
N 1550 240 1550 390 {lab=RESET_B}
N 1810 -250 1760 -250 {lab=m1b}
N 1810 140 1760 140 {lab=m1b}
N 1760 -250 1760 -50 {lab=m1b}
N 1760 -50 1760 140 {lab=m1b}
N 1810 240 1750 240 {lab=RESET_B}
N 1750 240 1750 390 {lab=RESET_B}
N 1980 -250 1950 -250 {lab=RESET_B}
N 1950 -390 1950 -250 {lab=RESET_B}
N 2160 -250 2120 -250 {lab=RESET_B}
N 2120 -390 2120 -250 {lab=RESET_B}
N 2430 -250 2380 -250 {lab=m1b}
N 2430 140 2380 140 {lab=m1b}
N 2380 -250 2380 -50 {lab=m1b}
N 2380 -50 2380 140 {lab=m1b}
N 2590 -150 2570 -150 {lab=s1}
N 2590 40 2570 40 {lab=s1}
N 2570 -150 2570 -80 {lab=s1}
N 2570 -80 2570 40 {lab=s1}
N 2760 -150 2730 -150 {lab=s1}
N 2760 40 2730 40 {lab=s1}
N 2730 -150 2730 -80 {lab=s1}
N 2730 -80 2730 40 {lab=s1}
N 2930 -150 2900 -150 {lab=s1}
N 2930 40 2900 40 {lab=s1}
N 2900 -150 2900 -80 {lab=s1}
N 2900 -80 2900 40 {lab=s1}
N 3130 -250 3080 -250 {lab=q1}
N 3130 140 3080 140 {lab=q1}
N 3080 -250 3080 -50 {lab=q1}
N 3080 -50 3080 140 {lab=q1}
N 3130 240 3070 240 {lab=RESET_B}
N 3070 240 3070 390 {lab=RESET_B}
N 3330 -250 3280 -250 {lab=q1}
N 3330 140 3280 140 {lab=q1}
N 3280 -250 3280 -50 {lab=q1}
N 3280 -50 3280 140 {lab=q1}
N 3330 240 3270 240 {lab=RESET_B}
N 3270 240 3270 390 {lab=RESET_B}
N 3500 -250 3470 -250 {lab=RESET_B}
N 3470 -390 3470 -250 {lab=RESET_B}
N 3680 -250 3640 -250 {lab=RESET_B}
N 3640 -390 3640 -250 {lab=RESET_B}
N 3950 -250 3900 -250 {lab=q1}
N 3950 140 3900 140 {lab=q1}
N 3900 -250 3900 -50 {lab=q1}
N 3900 -50 3900 140 {lab=q1}
N 4120 -150 4100 -150 {lab=m2}
N 4120 40 4100 40 {lab=m2}
N 4100 -150 4100 -80 {lab=m2}
N 4100 -80 4100 40 {lab=m2}
N 4330 -250 4280 -250 {lab=m2b}
N 4330 140 4280 140 {lab=m2b}
N 4280 -250 4280 -50 {lab=m2b}
N 4280 -50 4280 140 {lab=m2b}
N 4330 240 4270 240 {lab=RESET_B}
N 4270 240 4270 390 {lab=RESET_B}
N 4510 -250 4480 -250 {lab=RESET_B}
N 4480 -390 4480 -250 {lab=RESET_B}
N 4790 -250 4740 -250 {lab=m2b}
N 4790 140 4740 140 {lab=m2b}
N 4740 -250 4740 -50 {lab=m2b}
N 4740 -50 4740 140 {lab=m2b}
N 4960 -150 4940 -150 {lab=s2}
N 4960 40 4940 40 {lab=s2}
N 4940 -150 4940 -80 {lab=s2}
N 4940 -80 4940 40 {lab=s2}
N 5170 -250 5120 -250 {lab=q2}
N 5170 140 5120 140 {lab=q2}
N 5120 -250 5120 -50 {lab=q2}
N 5120 -50 5120 140 {lab=q2}
N 5170 240 5110 240 {lab=RESET_B}
N 5110 240 5110 390 {lab=RESET_B}
N 5350 -250 5320 -250 {lab=RESET_B}
N 5320 -390 5320 -250 {lab=RESET_B}
N 5590 -150 5580 -150 {lab=q2}
N 5590 40 5580 40 {lab=q2}
N 5580 -150 5580 -50 {lab=q2}
N 5580 -50 5580 40 {lab=q2}
N 5750 -150 5740 -150 {lab=qb}
N 5750 40 5740 40 {lab=qb}
N 5740 -150 5740 -80 {lab=qb}
N 5740 -80 5740 40 {lab=qb}
N 5910 -150 5900 -150 {lab=qb}
N 5910 40 5900 40 {lab=qb}
N 5900 -150 5900 -80 {lab=qb}
N 5900 -80 5900 40 {lab=qb}
N -40 -80 120 -80 {lab=CLK}
N 20 -20 180 -20 {lab=clkn}
N 180 -20 280 -20 {lab=clkn}
N 280 -20 440 -20 {lab=clkn}
N 340 -80 500 -80 {lab=clkp}
N 780 -80 1050 -80 {lab=m1}
N 1050 -80 1210 -80 {lab=m1}
N 1210 -80 1380 -80 {lab=m1}
N 1380 -80 1650 -80 {lab=m1}
N 1110 -50 1280 -50 {lab=m1b}
N 1280 -50 1450 -50 {lab=m1b}
N 1450 -50 1560 -50 {lab=m1b}
N 1560 -50 1760 -50 {lab=m1b}
N 1760 -50 2380 -50 {lab=m1b}
N 2470 -80 2570 -80 {lab=s1}
N 2570 -80 2730 -80 {lab=s1}
N 2730 -80 2900 -80 {lab=s1}
N 2900 -80 3170 -80 {lab=s1}
N 2630 -50 2800 -50 {lab=q1}
N 2800 -50 2970 -50 {lab=q1}
N 2970 -50 3080 -50 {lab=q1}
N 3080 -50 3280 -50 {lab=q1}
N 3280 -50 3900 -50 {lab=q1}
N 3990 -80 4100 -80 {lab=m2}
N 4100 -80 4370 -80 {lab=m2}
N 4160 -50 4280 -50 {lab=m2b}
N 4280 -50 4740 -50 {lab=m2b}
N 4830 -80 4940 -80 {lab=s2}
N 4940 -80 5210 -80 {lab=s2}
N 5000 -50 5120 -50 {lab=q2}
N 5120 -50 5580 -50 {lab=q2}
N 5630 -80 5740 -80 {lab=qb}
N 5740 -80 5900 -80 {lab=qb}
N 5790 -50 5950 -50 {lab=Q}
N 6090 390 6090 -390 {lab=RESET_B}
N 6090 -390 880 -390 {lab=RESET_B}
C {devices/lab_pin.sym} 60 -150 0 1 {name=l1 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 60 40 0 1 {name=l2 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l3 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 220 40 0 1 {name=l4 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 380 -150 0 1 {name=l5 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 380 40 0 1 {name=l6 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 540 -150 0 1 {name=l7 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 540 40 0 1 {name=l8 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l9 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 990 -250 0 1 {name=l10 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l11 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 820 40 0 1 {name=l12 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 820 140 0 1 {name=l13 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 820 240 0 1 {name=l14 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1150 -150 0 1 {name=l15 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1150 40 0 1 {name=l16 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=l17 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1320 40 0 1 {name=l18 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1490 -150 0 1 {name=l19 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1490 40 0 1 {name=l20 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1690 -250 0 1 {name=l21 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2060 -250 0 1 {name=l22 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1690 -150 0 1 {name=l23 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1690 40 0 1 {name=l24 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1690 140 0 1 {name=l25 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1690 240 0 1 {name=l26 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1890 -250 0 1 {name=l27 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2240 -250 0 1 {name=l28 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1890 -150 0 1 {name=l29 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1890 40 0 1 {name=l30 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1890 140 0 1 {name=l31 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1890 240 0 1 {name=l32 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2510 -250 0 1 {name=l33 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2510 -150 0 1 {name=l34 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2510 40 0 1 {name=l35 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2510 140 0 1 {name=l36 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2670 -150 0 1 {name=l37 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2670 40 0 1 {name=l38 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2840 -150 0 1 {name=l39 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2840 40 0 1 {name=l40 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 3010 -150 0 1 {name=l41 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 3010 40 0 1 {name=l42 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 3210 -250 0 1 {name=l43 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 3580 -250 0 1 {name=l44 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 3210 -150 0 1 {name=l45 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 3210 40 0 1 {name=l46 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 3210 140 0 1 {name=l47 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 3210 240 0 1 {name=l48 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 3410 -250 0 1 {name=l49 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 3760 -250 0 1 {name=l50 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 3410 -150 0 1 {name=l51 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 3410 40 0 1 {name=l52 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 3410 140 0 1 {name=l53 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 3410 240 0 1 {name=l54 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 4030 -250 0 1 {name=l55 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 4030 -150 0 1 {name=l56 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 4030 40 0 1 {name=l57 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 4030 140 0 1 {name=l58 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 4200 -150 0 1 {name=l59 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 4200 40 0 1 {name=l60 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 4410 -250 0 1 {name=l61 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 4590 -250 0 1 {name=l62 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 4410 -150 0 1 {name=l63 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 4410 40 0 1 {name=l64 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 4410 140 0 1 {name=l65 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 4410 240 0 1 {name=l66 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 4870 -250 0 1 {name=l67 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 4870 -150 0 1 {name=l68 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 4870 40 0 1 {name=l69 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 4870 140 0 1 {name=l70 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 5040 -150 0 1 {name=l71 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 5040 40 0 1 {name=l72 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 5250 -250 0 1 {name=l73 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 5430 -250 0 1 {name=l74 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 5250 -150 0 1 {name=l75 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 5250 40 0 1 {name=l76 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 5250 140 0 1 {name=l77 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 5250 240 0 1 {name=l78 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 5670 -150 0 1 {name=l79 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 5670 40 0 1 {name=l80 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 5830 -150 0 1 {name=l81 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 5830 40 0 1 {name=l82 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 5990 -150 0 1 {name=l83 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 5990 40 0 1 {name=l84 sig_type=std_logic lab=VNB}
C {devices/lab_wire.sym} 740 -150 0 0 {name=l85 sig_type=std_logic lab=clkp}
C {devices/lab_wire.sym} 740 40 0 0 {name=l86 sig_type=std_logic lab=clkn}
C {devices/lab_wire.sym} 1610 -150 0 0 {name=l87 sig_type=std_logic lab=clkn}
C {devices/lab_wire.sym} 1610 40 0 0 {name=l88 sig_type=std_logic lab=clkp}
C {devices/lab_wire.sym} 1810 -150 0 0 {name=l89 sig_type=std_logic lab=clkn}
C {devices/lab_wire.sym} 1810 40 0 0 {name=l90 sig_type=std_logic lab=clkp}
C {devices/lab_wire.sym} 2430 -150 0 0 {name=l91 sig_type=std_logic lab=clkn}
C {devices/lab_wire.sym} 2430 40 0 0 {name=l92 sig_type=std_logic lab=clkp}
C {devices/lab_wire.sym} 3130 -150 0 0 {name=l93 sig_type=std_logic lab=clkp}
C {devices/lab_wire.sym} 3130 40 0 0 {name=l94 sig_type=std_logic lab=clkn}
C {devices/lab_wire.sym} 3330 -150 0 0 {name=l95 sig_type=std_logic lab=clkp}
C {devices/lab_wire.sym} 3330 40 0 0 {name=l96 sig_type=std_logic lab=clkn}
C {devices/lab_wire.sym} 3950 -150 0 0 {name=l97 sig_type=std_logic lab=clkp}
C {devices/lab_wire.sym} 3950 40 0 0 {name=l98 sig_type=std_logic lab=clkn}
C {devices/lab_wire.sym} 4330 -150 0 0 {name=l99 sig_type=std_logic lab=clkn}
C {devices/lab_wire.sym} 4330 40 0 0 {name=l100 sig_type=std_logic lab=clkp}
C {devices/lab_wire.sym} 4790 -150 0 0 {name=l101 sig_type=std_logic lab=clkn}
C {devices/lab_wire.sym} 4790 40 0 0 {name=l102 sig_type=std_logic lab=clkp}
C {devices/lab_wire.sym} 5170 -150 0 0 {name=l103 sig_type=std_logic lab=clkp}
C {devices/lab_wire.sym} 5170 40 0 0 {name=l104 sig_type=std_logic lab=clkn}
C {devices/lab_wire.sym} 20 -20 0 1 {name=l105 sig_type=std_logic lab=clkn}
C {devices/lab_wire.sym} 340 -80 0 1 {name=l106 sig_type=std_logic lab=clkp}
C {devices/lab_wire.sym} 780 -210 0 0 {name=l107 sig_type=std_logic lab=m1_m1ip}
C {devices/lab_wire.sym} 780 100 0 0 {name=l108 sig_type=std_logic lab=m1_m1in}
C {devices/lab_wire.sym} 780 200 0 0 {name=l109 sig_type=std_logic lab=m1_m1ir}
C {devices/lab_wire.sym} 780 -80 0 1 {name=l110 sig_type=std_logic lab=m1}
C {devices/lab_wire.sym} 1110 -50 0 1 {name=l111 sig_type=std_logic lab=m1b}
C {devices/lab_wire.sym} 1650 -190 0 0 {name=l112 sig_type=std_logic lab=m1_m1bp}
C {devices/lab_wire.sym} 1650 100 0 0 {name=l113 sig_type=std_logic lab=m1_m1bn}
C {devices/lab_wire.sym} 1650 200 0 0 {name=l114 sig_type=std_logic lab=m1_m1br}
C {devices/lab_wire.sym} 1850 100 0 0 {name=l115 sig_type=std_logic lab=m1_m1bn1}
C {devices/lab_wire.sym} 1850 200 0 0 {name=l116 sig_type=std_logic lab=m1_m1br1}
C {devices/lab_wire.sym} 2470 -190 0 0 {name=l117 sig_type=std_logic lab=s1_s1ip}
C {devices/lab_wire.sym} 2470 100 0 0 {name=l118 sig_type=std_logic lab=s1_s1in}
C {devices/lab_wire.sym} 2470 -80 0 1 {name=l119 sig_type=std_logic lab=s1}
C {devices/lab_wire.sym} 2630 -50 0 1 {name=l120 sig_type=std_logic lab=q1}
C {devices/lab_wire.sym} 3170 -190 0 0 {name=l121 sig_type=std_logic lab=s1_s1bp}
C {devices/lab_wire.sym} 3170 100 0 0 {name=l122 sig_type=std_logic lab=s1_s1bn}
C {devices/lab_wire.sym} 3170 200 0 0 {name=l123 sig_type=std_logic lab=s1_s1br}
C {devices/lab_wire.sym} 3370 100 0 0 {name=l124 sig_type=std_logic lab=s1_s1bn1}
C {devices/lab_wire.sym} 3370 200 0 0 {name=l125 sig_type=std_logic lab=s1_s1br1}
C {devices/lab_wire.sym} 3990 -190 0 0 {name=l126 sig_type=std_logic lab=m2_m2ip}
C {devices/lab_wire.sym} 3990 100 0 0 {name=l127 sig_type=std_logic lab=m2_m2in}
C {devices/lab_wire.sym} 3990 -80 0 1 {name=l128 sig_type=std_logic lab=m2}
C {devices/lab_wire.sym} 4160 -50 0 1 {name=l129 sig_type=std_logic lab=m2b}
C {devices/lab_wire.sym} 4370 -210 0 0 {name=l130 sig_type=std_logic lab=m2_m2bp}
C {devices/lab_wire.sym} 4370 100 0 0 {name=l131 sig_type=std_logic lab=m2_m2bn}
C {devices/lab_wire.sym} 4370 200 0 0 {name=l132 sig_type=std_logic lab=m2_m2br}
C {devices/lab_wire.sym} 4830 -190 0 0 {name=l133 sig_type=std_logic lab=s2_s2ip}
C {devices/lab_wire.sym} 4830 100 0 0 {name=l134 sig_type=std_logic lab=s2_s2in}
C {devices/lab_wire.sym} 4830 -80 0 1 {name=l135 sig_type=std_logic lab=s2}
C {devices/lab_wire.sym} 5000 -50 0 1 {name=l136 sig_type=std_logic lab=q2}
C {devices/lab_wire.sym} 5210 -210 0 0 {name=l137 sig_type=std_logic lab=s2_s2bp}
C {devices/lab_wire.sym} 5210 100 0 0 {name=l138 sig_type=std_logic lab=s2_s2bn}
C {devices/lab_wire.sym} 5210 200 0 0 {name=l139 sig_type=std_logic lab=s2_s2br}
C {devices/lab_wire.sym} 5630 -80 0 1 {name=l140 sig_type=std_logic lab=qb}
