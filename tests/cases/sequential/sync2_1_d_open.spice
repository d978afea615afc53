* sky130_ds_sc_7t__sync2_1 (schematic netlist) whose D input reaches no gate: the first
* master's driver sees VGND, so the cell never stores a 1
.subckt sky130_ds_sc_7t__sync2_1 CLK D RESET_B Q VGND VNB VPB VPWR
XMPCN clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.6 nf=1 m=1
XMNCN clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPCP clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.6 nf=1 m=1
XMNCP clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPM1I m1_m1ip VGND VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPM1IR m1_m1ip RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPM1IC m1 clkp m1_m1ip VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNM1IC m1 clkn m1_m1in VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNM1I m1_m1in VGND m1_m1ir VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNM1IR m1_m1ir RESET_B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPM1F m1b m1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNM1F m1b m1 VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPM1B m1_m1bp m1b VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPM1BR m1_m1bp RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPM1BC m1 clkn m1_m1bp VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNM1BC m1 clkp m1_m1bn VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNM1B m1_m1bn m1b m1_m1br VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNM1BR m1_m1br RESET_B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPS1I s1_s1ip m1b VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPS1IC s1 clkn s1_s1ip VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNS1IC s1 clkp s1_s1in VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNS1I s1_s1in m1b VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPS1F q1 s1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNS1F q1 s1 VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPS1B s1_s1bp q1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPS1BR s1_s1bp RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPS1BC s1 clkp s1_s1bp VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNS1BC s1 clkn s1_s1bn VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNS1B s1_s1bn q1 s1_s1br VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNS1BR s1_s1br RESET_B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPM2I m2_m2ip q1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPM2IC m2 clkp m2_m2ip VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNM2IC m2 clkn m2_m2in VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNM2I m2_m2in q1 VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPM2F m2b m2 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNM2F m2b m2 VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPM2B m2_m2bp m2b VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPM2BR m2_m2bp RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPM2BC m2 clkn m2_m2bp VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNM2BC m2 clkp m2_m2bn VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNM2B m2_m2bn m2b m2_m2br VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNM2BR m2_m2br RESET_B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPS2I s2_s2ip m2b VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPS2IC s2 clkn s2_s2ip VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNS2IC s2 clkp s2_s2in VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNS2I s2_s2in m2b VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPS2F q2 s2 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNS2F q2 s2 VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPS2B s2_s2bp q2 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPS2BR s2_s2bp RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPS2BC s2 clkp s2_s2bp VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNS2BC s2 clkn s2_s2bn VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNS2B s2_s2bn q2 s2_s2br VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNS2BR s2_s2br RESET_B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPX qb q2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMNX qb q2 VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPO0 Q qb VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.79 nf=1 m=1
XMNO0 Q qb VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.52 nf=1 m=1
.ends
