v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist sky130_ds_sc_7t__buf_@drive"
template="name=x1 drive=1"
}
V {}
S {}
E {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
L 4 20 0 40 0 {}
L 4 -40 0 -20 0 {}
L 4 0 -40 0 -10 {}
L 4 0 10 0 40 {}
L 4 10 -40 10 -5 {}
L 4 10 5 10 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=X dir=out}
B 5 -2.5 37.5 2.5 42.5 {name=VGND dir=inout}
B 5 7.5 37.5 12.5 42.5 {name=VNB dir=inout}
B 5 7.5 -42.5 12.5 -37.5 {name=VPB dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=VPWR dir=inout}
T {A} -35 -14 0 0 0.2 0.2 {}
T {X} 36.25 -14 0 1 0.2 0.2 {}
T {VGND} -2.5 45 0 1 0.12 0.12 {}
T {VNB} 12.5 45 0 0 0.12 0.12 {}
T {VPB} 12.5 -52 0 0 0.12 0.12 {}
T {VPWR} -2.5 -52 0 1 0.12 0.12 {}
T {@name} 22.5 12.5 0 0 0.2 0.2 {}
T {buf_@drive} -45 -30 0 1 0.2 0.2 {}
