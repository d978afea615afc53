v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist sky130_ds_sc_7t__sync2_@drive"
template="name=x1 drive=1"
}
V {}
S {}
E {}
L 4 -20 -30 20 -30 {}
L 4 20 -30 20 30 {}
L 4 20 30 -20 30 {}
L 4 -20 30 -20 -30 {}
L 4 -40 -20 -20 -20 {}
L 4 -40 0 -20 0 {}
L 4 -20 -5 -12.5 0 {}
L 4 -12.5 0 -20 5 {}
L 4 -40 20 -30 20 {}
L 4 20 0 40 0 {}
L 4 0 30 0 50 {}
L 4 10 30 10 50 {}
L 4 10 -50 10 -30 {}
L 4 0 -50 0 -30 {}
A 4 -25 20 5 180 360 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=CLK dir=in}
B 5 -42.5 -22.5 -37.5 -17.5 {name=D dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=RESET_B dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Q dir=out}
B 5 -2.5 47.5 2.5 52.5 {name=VGND dir=inout}
B 5 7.5 47.5 12.5 52.5 {name=VNB dir=inout}
B 5 7.5 -52.5 12.5 -47.5 {name=VPB dir=inout}
B 5 -2.5 -52.5 2.5 -47.5 {name=VPWR dir=inout}
T {2FF} -5 15 0 0 0.15 0.15 {}
T {D} -17.5 -27.5 0 0 0.2 0.2 {}
T {R} -17.5 12.5 0 0 0.2 0.2 {}
T {Q} 17.5 -7.5 0 1 0.2 0.2 {}
T {VGND} -2.5 55 0 1 0.12 0.12 {}
T {VNB} 12.5 55 0 0 0.12 0.12 {}
T {VPB} 12.5 -62 0 0 0.12 0.12 {}
T {VPWR} -2.5 -62 0 1 0.12 0.12 {}
T {@name} 22.5 12.5 0 0 0.2 0.2 {}
T {sync2_@drive} 25 -45 0 0 0.2 0.2 {}
