v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist sky130_ds_sc_7t__tie_@drive"
template="name=x1 drive=1"
}
V {}
S {}
E {}
L 4 -20 -30 20 -30 {}
L 4 20 -30 20 30 {}
L 4 20 30 -20 30 {}
L 4 -20 30 -20 -30 {}
L 4 20 -10 40 -10 {}
L 4 20 10 40 10 {}
L 4 0 30 0 50 {}
L 4 10 30 10 50 {}
L 4 10 -50 10 -30 {}
L 4 0 -50 0 -30 {}
B 5 37.5 -12.5 42.5 -7.5 {name=HI dir=out}
B 5 37.5 7.5 42.5 12.5 {name=LO dir=out}
B 5 -2.5 47.5 2.5 52.5 {name=VGND dir=inout}
B 5 7.5 47.5 12.5 52.5 {name=VNB dir=inout}
B 5 7.5 -52.5 12.5 -47.5 {name=VPB dir=inout}
B 5 -2.5 -52.5 2.5 -47.5 {name=VPWR dir=inout}
T {1} -12.5 -20 0 0 0.3 0.3 {}
T {0} -12.5 0 0 0 0.3 0.3 {}
T {HI} 17.5 -17.5 0 1 0.2 0.2 {}
T {LO} 17.5 2.5 0 1 0.2 0.2 {}
T {VGND} -2.5 55 0 1 0.12 0.12 {}
T {VNB} 12.5 55 0 0 0.12 0.12 {}
T {VPB} 12.5 -62 0 0 0.12 0.12 {}
T {VPWR} -2.5 -62 0 1 0.12 0.12 {}
T {@name} 22.5 12.5 0 0 0.2 0.2 {}
T {tie_@drive} 25 -45 0 0 0.2 0.2 {}
