v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sky130_ds_sc_7t__sync2_2
Written by tools/draw_schematics.py} -140 -500 0 0 0.4 0.4 {}
C {devices/ipin.sym} -140 -40 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -140 460 0 0 {name=p2 lab=D}
C {devices/ipin.sym} -140 500 0 0 {name=p3 lab=RESET_B}
C {devices/opin.sym} 4870 20 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} -140 380 0 1 {name=p5 lab=VGND}
C {devices/iopin.sym} -140 420 0 1 {name=p6 lab=VNB}
C {devices/iopin.sym} -140 -420 0 1 {name=p7 lab=VPB}
C {devices/iopin.sym} -140 -380 0 1 {name=p8 lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 40 -220 0 0 {name=MPCN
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
C {sky130_fd_pr/nfet_01v8.sym} 40 120 0 0 {name=MNCN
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 250 -220 0 0 {name=MPCP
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
C {sky130_fd_pr/nfet_01v8.sym} 250 120 0 0 {name=MNCP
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
C {sky130_fd_pr/pfet_01v8.sym} 720 -320 0 0 {name=MPM1I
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
C {sky130_fd_pr/pfet_01v8.sym} 460 -320 0 0 {name=MPM1IR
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
C {sky130_fd_pr/pfet_01v8.sym} 720 -220 0 0 {name=MPM1IC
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
C {sky130_fd_pr/nfet_01v8.sym} 720 120 0 0 {name=MNM1IC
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
C {sky130_fd_pr/nfet_01v8.sym} 720 220 0 0 {name=MNM1I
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
C {sky130_fd_pr/nfet_01v8.sym} 720 320 0 0 {name=MNM1IR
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
C {sky130_fd_pr/pfet_01v8.sym} 930 -220 0 0 {name=MPM1F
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
C {sky130_fd_pr/nfet_01v8.sym} 930 120 0 0 {name=MNM1F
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
C {sky130_fd_pr/pfet_01v8.sym} 1450 -320 0 1 {name=MPM1B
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
C {sky130_fd_pr/pfet_01v8.sym} 1140 -320 0 0 {name=MPM1BR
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
C {sky130_fd_pr/pfet_01v8.sym} 1450 -220 0 1 {name=MPM1BC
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
C {sky130_fd_pr/nfet_01v8.sym} 1450 120 0 1 {name=MNM1BC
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
C {sky130_fd_pr/nfet_01v8.sym} 1450 220 0 1 {name=MNM1B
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
C {sky130_fd_pr/nfet_01v8.sym} 1450 320 0 1 {name=MNM1BR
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
C {sky130_fd_pr/pfet_01v8.sym} 1610 -320 0 0 {name=MPS1I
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
C {sky130_fd_pr/pfet_01v8.sym} 1610 -220 0 0 {name=MPS1IC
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
C {sky130_fd_pr/nfet_01v8.sym} 1610 120 0 0 {name=MNS1IC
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
C {sky130_fd_pr/nfet_01v8.sym} 1610 220 0 0 {name=MNS1I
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
C {sky130_fd_pr/pfet_01v8.sym} 1820 -220 0 0 {name=MPS1F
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
C {sky130_fd_pr/nfet_01v8.sym} 1820 120 0 0 {name=MNS1F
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
C {sky130_fd_pr/pfet_01v8.sym} 2340 -320 0 1 {name=MPS1B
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
C {sky130_fd_pr/pfet_01v8.sym} 2030 -320 0 0 {name=MPS1BR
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
C {sky130_fd_pr/pfet_01v8.sym} 2340 -220 0 1 {name=MPS1BC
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
C {sky130_fd_pr/nfet_01v8.sym} 2340 120 0 1 {name=MNS1BC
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
C {sky130_fd_pr/nfet_01v8.sym} 2340 220 0 1 {name=MNS1B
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
C {sky130_fd_pr/nfet_01v8.sym} 2340 320 0 1 {name=MNS1BR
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
C {sky130_fd_pr/pfet_01v8.sym} 2500 -320 0 0 {name=MPM2I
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
C {sky130_fd_pr/pfet_01v8.sym} 2500 -220 0 0 {name=MPM2IC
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
C {sky130_fd_pr/nfet_01v8.sym} 2500 120 0 0 {name=MNM2IC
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
C {sky130_fd_pr/nfet_01v8.sym} 2500 220 0 0 {name=MNM2I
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
C {sky130_fd_pr/pfet_01v8.sym} 2710 -220 0 0 {name=MPM2F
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
C {sky130_fd_pr/nfet_01v8.sym} 2710 120 0 0 {name=MNM2F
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
C {sky130_fd_pr/pfet_01v8.sym} 3230 -320 0 1 {name=MPM2B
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
C {sky130_fd_pr/pfet_01v8.sym} 2920 -320 0 0 {name=MPM2BR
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
C {sky130_fd_pr/pfet_01v8.sym} 3230 -220 0 1 {name=MPM2BC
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
C {sky130_fd_pr/nfet_01v8.sym} 3230 120 0 1 {name=MNM2BC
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
C {sky130_fd_pr/nfet_01v8.sym} 3230 220 0 1 {name=MNM2B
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
C {sky130_fd_pr/nfet_01v8.sym} 3230 320 0 1 {name=MNM2BR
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
C {sky130_fd_pr/pfet_01v8.sym} 3390 -320 0 0 {name=MPS2I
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
C {sky130_fd_pr/pfet_01v8.sym} 3390 -220 0 0 {name=MPS2IC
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
C {sky130_fd_pr/nfet_01v8.sym} 3390 120 0 0 {name=MNS2IC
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
C {sky130_fd_pr/nfet_01v8.sym} 3390 220 0 0 {name=MNS2I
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
C {sky130_fd_pr/pfet_01v8.sym} 3600 -220 0 0 {name=MPS2F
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
C {sky130_fd_pr/nfet_01v8.sym} 3600 120 0 0 {name=MNS2F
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
C {sky130_fd_pr/pfet_01v8.sym} 4120 -320 0 1 {name=MPS2B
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
C {sky130_fd_pr/pfet_01v8.sym} 3810 -320 0 0 {name=MPS2BR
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
C {sky130_fd_pr/pfet_01v8.sym} 4120 -220 0 1 {name=MPS2BC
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
C {sky130_fd_pr/nfet_01v8.sym} 4120 120 0 1 {name=MNS2BC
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
C {sky130_fd_pr/nfet_01v8.sym} 4120 220 0 1 {name=MNS2B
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
C {sky130_fd_pr/nfet_01v8.sym} 4120 320 0 1 {name=MNS2BR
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4280 -220 0 0 {name=MPX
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
C {sky130_fd_pr/nfet_01v8.sym} 4280 120 0 0 {name=MNX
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4490 -220 0 0 {name=MPO0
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
C {sky130_fd_pr/nfet_01v8.sym} 4490 120 0 0 {name=MNO0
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4650 -220 0 0 {name=MPO1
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
C {sky130_fd_pr/nfet_01v8.sym} 4650 120 0 0 {name=MNO1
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
N -140 -40 20 -40 {lab=CLK}
N -140 460 640 460 {lab=D}
N -140 500 4810 500 {lab=RESET_B}
N 4670 20 4870 20 {lab=Q}
N -140 -380 4710 -380 {lab=VPWR}
N -140 380 4710 380 {lab=VGND}
N 60 -220 100 -220 {lab=VPB}
N 60 120 100 120 {lab=VNB}
N 270 -220 310 -220 {lab=VPB}
N 270 120 310 120 {lab=VNB}
N 740 -320 780 -320 {lab=VPB}
N 480 -320 520 -320 {lab=VPB}
N 740 -220 780 -220 {lab=VPB}
N 740 120 780 120 {lab=VNB}
N 740 220 780 220 {lab=VNB}
N 740 320 780 320 {lab=VNB}
N 950 -220 990 -220 {lab=VPB}
N 950 120 990 120 {lab=VNB}
N 1430 -320 1390 -320 {lab=VPB}
N 1160 -320 1200 -320 {lab=VPB}
N 1430 -220 1390 -220 {lab=VPB}
N 1430 120 1390 120 {lab=VNB}
N 1430 220 1390 220 {lab=VNB}
N 1430 320 1390 320 {lab=VNB}
N 1630 -320 1670 -320 {lab=VPB}
N 1630 -220 1670 -220 {lab=VPB}
N 1630 120 1670 120 {lab=VNB}
N 1630 220 1670 220 {lab=VNB}
N 1840 -220 1880 -220 {lab=VPB}
N 1840 120 1880 120 {lab=VNB}
N 2320 -320 2280 -320 {lab=VPB}
N 2050 -320 2090 -320 {lab=VPB}
N 2320 -220 2280 -220 {lab=VPB}
N 2320 120 2280 120 {lab=VNB}
N 2320 220 2280 220 {lab=VNB}
N 2320 320 2280 320 {lab=VNB}
N 2520 -320 2560 -320 {lab=VPB}
N 2520 -220 2560 -220 {lab=VPB}
N 2520 120 2560 120 {lab=VNB}
N 2520 220 2560 220 {lab=VNB}
N 2730 -220 2770 -220 {lab=VPB}
N 2730 120 2770 120 {lab=VNB}
N 3210 -320 3170 -320 {lab=VPB}
N 2940 -320 2980 -320 {lab=VPB}
N 3210 -220 3170 -220 {lab=VPB}
N 3210 120 3170 120 {lab=VNB}
N 3210 220 3170 220 {lab=VNB}
N 3210 320 3170 320 {lab=VNB}
N 3410 -320 3450 -320 {lab=VPB}
N 3410 -220 3450 -220 {lab=VPB}
N 3410 120 3450 120 {lab=VNB}
N 3410 220 3450 220 {lab=VNB}
N 3620 -220 3660 -220 {lab=VPB}
N 3620 120 3660 120 {lab=VNB}
N 4100 -320 4060 -320 {lab=VPB}
N 3830 -320 3870 -320 {lab=VPB}
N 4100 -220 4060 -220 {lab=VPB}
N 4100 120 4060 120 {lab=VNB}
N 4100 220 4060 220 {lab=VNB}
N 4100 320 4060 320 {lab=VNB}
N 4300 -220 4340 -220 {lab=VPB}
N 4300 120 4340 120 {lab=VNB}
N 4510 -220 4550 -220 {lab=VPB}
N 4510 120 4550 120 {lab=VNB}
N 4670 -220 4710 -220 {lab=VPB}
N 4670 120 4710 120 {lab=VNB}
N 60 -250 60 -380 {lab=VPWR}
N 60 150 60 380 {lab=VGND}
N 20 -220 20 120 {lab=CLK}
N 60 -190 60 90 {lab=clkn}
N 270 -250 270 -380 {lab=VPWR}
N 270 150 270 380 {lab=VGND}
N 230 -220 230 120 {lab=clkn}
N 270 -190 270 90 {lab=clkp}
N 60 -40 230 -40 {lab=clkn}
N 270 -40 350 -40 {lab=clkp}
N 480 -350 480 -380 {lab=VPWR}
N 440 -320 440 -440 {lab=RESET_B}
N 740 -290 740 -250 {lab=m1_m1ip}
N 740 150 740 190 {lab=m1_m1in}
N 740 250 740 290 {lab=m1_m1ir}
N 740 -350 740 -380 {lab=VPWR}
N 740 350 740 380 {lab=VGND}
N 700 320 700 500 {lab=RESET_B}
N 480 -290 480 -270 {lab=m1_m1ip}
N 480 -270 740 -270 {lab=m1_m1ip}
N 700 -320 640 -320 {lab=D}
N 640 -320 640 220 {lab=D}
N 640 220 700 220 {lab=D}
N 740 -190 740 90 {lab=m1}
N 640 460 640 220 {lab=D}
N 950 -250 950 -380 {lab=VPWR}
N 950 150 950 380 {lab=VGND}
N 910 -220 910 120 {lab=m1}
N 740 -150 910 -150 {lab=m1}
N 950 -190 950 90 {lab=m1b}
N 1160 -350 1160 -380 {lab=VPWR}
N 1120 -320 1120 -440 {lab=RESET_B}
N 1430 -290 1430 -250 {lab=m1_m1bp}
N 1430 150 1430 190 {lab=m1_m1bn}
N 1430 250 1430 290 {lab=m1_m1br}
N 1430 -350 1430 -380 {lab=VPWR}
N 1430 350 1430 380 {lab=VGND}
N 1470 320 1470 500 {lab=RESET_B}
N 1470 -320 1530 -320 {lab=m1b}
N 1530 -320 1530 220 {lab=m1b}
N 1530 220 1470 220 {lab=m1b}
N 1160 -290 1160 -270 {lab=m1_m1bp}
N 1160 -270 1430 -270 {lab=m1_m1bp}
N 1430 -190 1430 90 {lab=m1}
N 910 -150 1430 -150 {lab=m1}
N 950 -40 1530 -40 {lab=m1b}
N 1630 -290 1630 -250 {lab=s1_s1ip}
N 1630 150 1630 190 {lab=s1_s1in}
N 1630 -350 1630 -380 {lab=VPWR}
N 1630 250 1630 380 {lab=VGND}
N 1590 -320 1530 -320 {lab=m1b}
N 1530 220 1590 220 {lab=m1b}
N 1630 -190 1630 90 {lab=s1}
N 1840 -250 1840 -380 {lab=VPWR}
N 1840 150 1840 380 {lab=VGND}
N 1800 -220 1800 120 {lab=s1}
N 1630 -150 1800 -150 {lab=s1}
N 1840 -190 1840 90 {lab=q1}
N 2050 -350 2050 -380 {lab=VPWR}
N 2010 -320 2010 -440 {lab=RESET_B}
N 2320 -290 2320 -250 {lab=s1_s1bp}
N 2320 150 2320 190 {lab=s1_s1bn}
N 2320 250 2320 290 {lab=s1_s1br}
N 2320 -350 2320 -380 {lab=VPWR}
N 2320 350 2320 380 {lab=VGND}
N 2360 320 2360 500 {lab=RESET_B}
N 2360 -320 2420 -320 {lab=q1}
N 2420 -320 2420 220 {lab=q1}
N 2420 220 2360 220 {lab=q1}
N 2050 -290 2050 -270 {lab=s1_s1bp}
N 2050 -270 2320 -270 {lab=s1_s1bp}
N 2320 -190 2320 90 {lab=s1}
N 1800 -150 2320 -150 {lab=s1}
N 1840 -40 2420 -40 {lab=q1}
N 2520 -290 2520 -250 {lab=m2_m2ip}
N 2520 150 2520 190 {lab=m2_m2in}
N 2520 -350 2520 -380 {lab=VPWR}
N 2520 250 2520 380 {lab=VGND}
N 2480 -320 2420 -320 {lab=q1}
N 2420 220 2480 220 {lab=q1}
N 2520 -190 2520 90 {lab=m2}
N 2730 -250 2730 -380 {lab=VPWR}
N 2730 150 2730 380 {lab=VGND}
N 2690 -220 2690 120 {lab=m2}
N 2520 -150 2690 -150 {lab=m2}
N 2730 -190 2730 90 {lab=m2b}
N 2940 -350 2940 -380 {lab=VPWR}
N 2900 -320 2900 -440 {lab=RESET_B}
N 3210 -290 3210 -250 {lab=m2_m2bp}
N 3210 150 3210 190 {lab=m2_m2bn}
N 3210 250 3210 290 {lab=m2_m2br}
N 3210 -350 3210 -380 {lab=VPWR}
N 3210 350 3210 380 {lab=VGND}
N 3250 320 3250 500 {lab=RESET_B}
N 3250 -320 3310 -320 {lab=m2b}
N 3310 -320 3310 220 {lab=m2b}
N 3310 220 3250 220 {lab=m2b}
N 2940 -290 2940 -270 {lab=m2_m2bp}
N 2940 -270 3210 -270 {lab=m2_m2bp}
N 3210 -190 3210 90 {lab=m2}
N 2690 -150 3210 -150 {lab=m2}
N 2730 -40 3310 -40 {lab=m2b}
N 3410 -290 3410 -250 {lab=s2_s2ip}
N 3410 150 3410 190 {lab=s2_s2in}
N 3410 -350 3410 -380 {lab=VPWR}
N 3410 250 3410 380 {lab=VGND}
N 3370 -320 3310 -320 {lab=m2b}
N 3310 220 3370 220 {lab=m2b}
N 3410 -190 3410 90 {lab=s2}
N 3620 -250 3620 -380 {lab=VPWR}
N 3620 150 3620 380 {lab=VGND}
N 3580 -220 3580 120 {lab=s2}
N 3410 -150 3580 -150 {lab=s2}
N 3620 -190 3620 90 {lab=q2}
N 3830 -350 3830 -380 {lab=VPWR}
N 3790 -320 3790 -440 {lab=RESET_B}
N 4100 -290 4100 -250 {lab=s2_s2bp}
N 4100 150 4100 190 {lab=s2_s2bn}
N 4100 250 4100 290 {lab=s2_s2br}
N 4100 -350 4100 -380 {lab=VPWR}
N 4100 350 4100 380 {lab=VGND}
N 4140 320 4140 500 {lab=RESET_B}
N 4140 -320 4200 -320 {lab=q2}
N 4200 -320 4200 220 {lab=q2}
N 4200 220 4140 220 {lab=q2}
N 3830 -290 3830 -270 {lab=s2_s2bp}
N 3830 -270 4100 -270 {lab=s2_s2bp}
N 4100 -190 4100 90 {lab=s2}
N 3580 -150 4100 -150 {lab=s2}
N 3620 -40 4200 -40 {lab=q2}
N 4300 -250 4300 -380 {lab=VPWR}
N 4300 150 4300 380 {lab=VGND}
N 4260 -220 4260 120 {lab=q2}
N 4300 -190 4300 90 {lab=qb}
N 4200 -40 4260 -40 {lab=q2}
N 4510 -250 4510 -380 {lab=VPWR}
N 4510 150 4510 380 {lab=VGND}
N 4470 -220 4470 120 {lab=qb}
N 4510 -190 4510 90 {lab=Q}
N 4670 -250 4670 -380 {lab=VPWR}
N 4670 150 4670 380 {lab=VGND}
N 4630 -220 4630 120 {lab=qb}
N 4670 -190 4670 90 {lab=Q}
N 4470 -40 4630 -40 {lab=qb}
N 4510 20 4670 20 {lab=Q}
N 4300 -40 4470 -40 {lab=qb}
N 4810 500 4810 -440 {lab=RESET_B}
N 4810 -440 440 -440 {lab=RESET_B}
C {devices/lab_pin.sym} 100 -220 0 1 {name=l1 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 100 120 0 1 {name=l2 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 310 -220 0 1 {name=l3 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 310 120 0 1 {name=l4 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 780 -320 0 1 {name=l5 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 520 -320 0 1 {name=l6 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 780 -220 0 1 {name=l7 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 780 120 0 1 {name=l8 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 780 220 0 1 {name=l9 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 780 320 0 1 {name=l10 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 990 -220 0 1 {name=l11 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 990 120 0 1 {name=l12 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1390 -320 0 0 {name=l13 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1200 -320 0 1 {name=l14 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1390 -220 0 0 {name=l15 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1390 120 0 0 {name=l16 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1390 220 0 0 {name=l17 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1390 320 0 0 {name=l18 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1670 -320 0 1 {name=l19 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1670 -220 0 1 {name=l20 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1670 120 0 1 {name=l21 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1670 220 0 1 {name=l22 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1880 -220 0 1 {name=l23 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1880 120 0 1 {name=l24 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2280 -320 0 0 {name=l25 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2090 -320 0 1 {name=l26 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2280 -220 0 0 {name=l27 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2280 120 0 0 {name=l28 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2280 220 0 0 {name=l29 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2280 320 0 0 {name=l30 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2560 -320 0 1 {name=l31 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2560 -220 0 1 {name=l32 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2560 120 0 1 {name=l33 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2560 220 0 1 {name=l34 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2770 -220 0 1 {name=l35 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2770 120 0 1 {name=l36 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 3170 -320 0 0 {name=l37 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2980 -320 0 1 {name=l38 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 3170 -220 0 0 {name=l39 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 3170 120 0 0 {name=l40 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 3170 220 0 0 {name=l41 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 3170 320 0 0 {name=l42 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 3450 -320 0 1 {name=l43 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 3450 -220 0 1 {name=l44 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 3450 120 0 1 {name=l45 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 3450 220 0 1 {name=l46 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 3660 -220 0 1 {name=l47 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 3660 120 0 1 {name=l48 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 4060 -320 0 0 {name=l49 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 3870 -320 0 1 {name=l50 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 4060 -220 0 0 {name=l51 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 4060 120 0 0 {name=l52 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 4060 220 0 0 {name=l53 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 4060 320 0 0 {name=l54 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 4340 -220 0 1 {name=l55 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 4340 120 0 1 {name=l56 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 4550 -220 0 1 {name=l57 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 4550 120 0 1 {name=l58 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 4710 -220 0 1 {name=l59 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 4710 120 0 1 {name=l60 sig_type=std_logic lab=VNB}
C {devices/lab_wire.sym} 110 -40 0 0 {name=l61 sig_type=std_logic lab=clkn}
C {devices/lab_wire.sym} 350 -40 0 0 {name=l62 sig_type=std_logic lab=clkp}
C {devices/lab_wire.sym} 700 -220 0 0 {name=l63 sig_type=std_logic lab=clkp}
C {devices/lab_wire.sym} 700 120 0 0 {name=l64 sig_type=std_logic lab=clkn}
C {devices/lab_wire.sym} 740 -270 0 0 {name=l65 sig_type=std_logic lab=m1_m1ip}
C {devices/lab_wire.sym} 740 170 0 0 {name=l66 sig_type=std_logic lab=m1_m1in}
C {devices/lab_wire.sym} 740 270 0 0 {name=l67 sig_type=std_logic lab=m1_m1ir}
C {devices/lab_wire.sym} 770 -150 0 0 {name=l68 sig_type=std_logic lab=m1}
C {devices/lab_wire.sym} 1470 -220 0 1 {name=l69 sig_type=std_logic lab=clkn}
C {devices/lab_wire.sym} 1470 120 0 1 {name=l70 sig_type=std_logic lab=clkp}
C {devices/lab_wire.sym} 1430 -270 0 1 {name=l71 sig_type=std_logic lab=m1_m1bp}
C {devices/lab_wire.sym} 1430 170 0 1 {name=l72 sig_type=std_logic lab=m1_m1bn}
C {devices/lab_wire.sym} 1430 270 0 1 {name=l73 sig_type=std_logic lab=m1_m1br}
C {devices/lab_wire.sym} 990 -40 0 0 {name=l74 sig_type=std_logic lab=m1b}
C {devices/lab_wire.sym} 1590 -220 0 0 {name=l75 sig_type=std_logic lab=clkn}
C {devices/lab_wire.sym} 1590 120 0 0 {name=l76 sig_type=std_logic lab=clkp}
C {devices/lab_wire.sym} 1630 -270 0 0 {name=l77 sig_type=std_logic lab=s1_s1ip}
C {devices/lab_wire.sym} 1630 170 0 0 {name=l78 sig_type=std_logic lab=s1_s1in}
C {devices/lab_wire.sym} 1660 -150 0 0 {name=l79 sig_type=std_logic lab=s1}
C {devices/lab_wire.sym} 2360 -220 0 1 {name=l80 sig_type=std_logic lab=clkp}
C {devices/lab_wire.sym} 2360 120 0 1 {name=l81 sig_type=std_logic lab=clkn}
C {devices/lab_wire.sym} 2320 -270 0 1 {name=l82 sig_type=std_logic lab=s1_s1bp}
C {devices/lab_wire.sym} 2320 170 0 1 {name=l83 sig_type=std_logic lab=s1_s1bn}
C {devices/lab_wire.sym} 2320 270 0 1 {name=l84 sig_type=std_logic lab=s1_s1br}
C {devices/lab_wire.sym} 1870 -40 0 0 {name=l85 sig_type=std_logic lab=q1}
C {devices/lab_wire.sym} 2480 -220 0 0 {name=l86 sig_type=std_logic lab=clkp}
C {devices/lab_wire.sym} 2480 120 0 0 {name=l87 sig_type=std_logic lab=clkn}
C {devices/lab_wire.sym} 2520 -270 0 0 {name=l88 sig_type=std_logic lab=m2_m2ip}
C {devices/lab_wire.sym} 2520 170 0 0 {name=l89 sig_type=std_logic lab=m2_m2in}
C {devices/lab_wire.sym} 2550 -150 0 0 {name=l90 sig_type=std_logic lab=m2}
C {devices/lab_wire.sym} 3250 -220 0 1 {name=l91 sig_type=std_logic lab=clkn}
C {devices/lab_wire.sym} 3250 120 0 1 {name=l92 sig_type=std_logic lab=clkp}
C {devices/lab_wire.sym} 3210 -270 0 1 {name=l93 sig_type=std_logic lab=m2_m2bp}
C {devices/lab_wire.sym} 3210 170 0 1 {name=l94 sig_type=std_logic lab=m2_m2bn}
C {devices/lab_wire.sym} 3210 270 0 1 {name=l95 sig_type=std_logic lab=m2_m2br}
C {devices/lab_wire.sym} 2770 -40 0 0 {name=l96 sig_type=std_logic lab=m2b}
C {devices/lab_wire.sym} 3370 -220 0 0 {name=l97 sig_type=std_logic lab=clkn}
C {devices/lab_wire.sym} 3370 120 0 0 {name=l98 sig_type=std_logic lab=clkp}
C {devices/lab_wire.sym} 3410 -270 0 0 {name=l99 sig_type=std_logic lab=s2_s2ip}
C {devices/lab_wire.sym} 3410 170 0 0 {name=l100 sig_type=std_logic lab=s2_s2in}
C {devices/lab_wire.sym} 3440 -150 0 0 {name=l101 sig_type=std_logic lab=s2}
C {devices/lab_wire.sym} 4140 -220 0 1 {name=l102 sig_type=std_logic lab=clkp}
C {devices/lab_wire.sym} 4140 120 0 1 {name=l103 sig_type=std_logic lab=clkn}
C {devices/lab_wire.sym} 4100 -270 0 1 {name=l104 sig_type=std_logic lab=s2_s2bp}
C {devices/lab_wire.sym} 4100 170 0 1 {name=l105 sig_type=std_logic lab=s2_s2bn}
C {devices/lab_wire.sym} 4100 270 0 1 {name=l106 sig_type=std_logic lab=s2_s2br}
C {devices/lab_wire.sym} 3650 -40 0 0 {name=l107 sig_type=std_logic lab=q2}
C {devices/lab_wire.sym} 4330 -40 0 0 {name=l108 sig_type=std_logic lab=qb}
