sky130_ds_sc_7t reset bench
* ============================================================================
* reset.sp: supply current of the reset C-elements held in reset
* ============================================================================
* RESET_B is low and A, B sit in each of their four states on a copy of the
* cell of its own. Every copy draws VPWR and VPB through one sense source,
* whose current must stay at leakage level: RESET_B cuts the NMOS network
* from zb, so no path from VPWR to VGND conducts.

* gmin would add about 1 pA a node, as large as the leakage itself
.option gmin=1e-15

* ----------------------------------------------------------------------------
* Cells in reset
* ----------------------------------------------------------------------------
Vdd  vdd  0  {vdd}

Vp_c2r_1_00  vdd  p_c2r_1_00  0
Xc2r_1_00     0 0 0 q_c2r_1_00 0 0 p_c2r_1_00 p_c2r_1_00  sky130_ds_sc_7t__c2r_1
Vp_c2r_1_01  vdd  p_c2r_1_01  0
Xc2r_1_01     0 vdd 0 q_c2r_1_01 0 0 p_c2r_1_01 p_c2r_1_01  sky130_ds_sc_7t__c2r_1
Vp_c2r_1_10  vdd  p_c2r_1_10  0
Xc2r_1_10     vdd 0 0 q_c2r_1_10 0 0 p_c2r_1_10 p_c2r_1_10  sky130_ds_sc_7t__c2r_1
Vp_c2r_1_11  vdd  p_c2r_1_11  0
Xc2r_1_11     vdd vdd 0 q_c2r_1_11 0 0 p_c2r_1_11 p_c2r_1_11  sky130_ds_sc_7t__c2r_1

Vp_c2r_2_00  vdd  p_c2r_2_00  0
Xc2r_2_00     0 0 0 q_c2r_2_00 0 0 p_c2r_2_00 p_c2r_2_00  sky130_ds_sc_7t__c2r_2
Vp_c2r_2_01  vdd  p_c2r_2_01  0
Xc2r_2_01     0 vdd 0 q_c2r_2_01 0 0 p_c2r_2_01 p_c2r_2_01  sky130_ds_sc_7t__c2r_2
Vp_c2r_2_10  vdd  p_c2r_2_10  0
Xc2r_2_10     vdd 0 0 q_c2r_2_10 0 0 p_c2r_2_10 p_c2r_2_10  sky130_ds_sc_7t__c2r_2
Vp_c2r_2_11  vdd  p_c2r_2_11  0
Xc2r_2_11     vdd vdd 0 q_c2r_2_11 0 0 p_c2r_2_11 p_c2r_2_11  sky130_ds_sc_7t__c2r_2

Vp_c2r_4_00  vdd  p_c2r_4_00  0
Xc2r_4_00     0 0 0 q_c2r_4_00 0 0 p_c2r_4_00 p_c2r_4_00  sky130_ds_sc_7t__c2r_4
Vp_c2r_4_01  vdd  p_c2r_4_01  0
Xc2r_4_01     0 vdd 0 q_c2r_4_01 0 0 p_c2r_4_01 p_c2r_4_01  sky130_ds_sc_7t__c2r_4
Vp_c2r_4_10  vdd  p_c2r_4_10  0
Xc2r_4_10     vdd 0 0 q_c2r_4_10 0 0 p_c2r_4_10 p_c2r_4_10  sky130_ds_sc_7t__c2r_4
Vp_c2r_4_11  vdd  p_c2r_4_11  0
Xc2r_4_11     vdd vdd 0 q_c2r_4_11 0 0 p_c2r_4_11 p_c2r_4_11  sky130_ds_sc_7t__c2r_4

.tran 10p 4n 0 10p

* ----------------------------------------------------------------------------
* Figures, pA: each state and the largest
* ----------------------------------------------------------------------------
.meas tran  c2r_1_reset_00_pa  avg  par('abs(i(vp_c2r_1_00))*1e12')  from=2n  to=4n
.meas tran  c2r_1_reset_01_pa  avg  par('abs(i(vp_c2r_1_01))*1e12')  from=2n  to=4n
.meas tran  c2r_1_reset_10_pa  avg  par('abs(i(vp_c2r_1_10))*1e12')  from=2n  to=4n
.meas tran  c2r_1_reset_11_pa  avg  par('abs(i(vp_c2r_1_11))*1e12')  from=2n  to=4n
.meas tran  c2r_1_reset_pa  param='max(max(c2r_1_reset_00_pa, c2r_1_reset_01_pa), max(c2r_1_reset_10_pa, c2r_1_reset_11_pa))'
.meas tran  c2r_2_reset_00_pa  avg  par('abs(i(vp_c2r_2_00))*1e12')  from=2n  to=4n
.meas tran  c2r_2_reset_01_pa  avg  par('abs(i(vp_c2r_2_01))*1e12')  from=2n  to=4n
.meas tran  c2r_2_reset_10_pa  avg  par('abs(i(vp_c2r_2_10))*1e12')  from=2n  to=4n
.meas tran  c2r_2_reset_11_pa  avg  par('abs(i(vp_c2r_2_11))*1e12')  from=2n  to=4n
.meas tran  c2r_2_reset_pa  param='max(max(c2r_2_reset_00_pa, c2r_2_reset_01_pa), max(c2r_2_reset_10_pa, c2r_2_reset_11_pa))'
.meas tran  c2r_4_reset_00_pa  avg  par('abs(i(vp_c2r_4_00))*1e12')  from=2n  to=4n
.meas tran  c2r_4_reset_01_pa  avg  par('abs(i(vp_c2r_4_01))*1e12')  from=2n  to=4n
.meas tran  c2r_4_reset_10_pa  avg  par('abs(i(vp_c2r_4_10))*1e12')  from=2n  to=4n
.meas tran  c2r_4_reset_11_pa  avg  par('abs(i(vp_c2r_4_11))*1e12')  from=2n  to=4n
.meas tran  c2r_4_reset_pa  param='max(max(c2r_4_reset_00_pa, c2r_4_reset_01_pa), max(c2r_4_reset_10_pa, c2r_4_reset_11_pa))'

.end
