sky130_ds_sc_7t fill bench
* ============================================================================
* fill.sp: rail to rail leakage of the fill cells
* ============================================================================

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
Vdd  vdd  0  {vdd}

* ----------------------------------------------------------------------------
* Fill cells
* ----------------------------------------------------------------------------
* Each cell has its own sense source. It feeds VPWR and VPB together, so
* current into the n-well is counted too.
Vfill_1  vdd  pwr_1  0
Vfill_2  vdd  pwr_2  0
Vfill_4  vdd  pwr_4  0
Vfill_8  vdd  pwr_8  0

Xfill_1  0 0 pwr_1 pwr_1  sky130_ds_sc_7t__fill_1
Xfill_2  0 0 pwr_2 pwr_2  sky130_ds_sc_7t__fill_2
Xfill_4  0 0 pwr_4 pwr_4  sky130_ds_sc_7t__fill_4
Xfill_8  0 0 pwr_8 pwr_8  sky130_ds_sc_7t__fill_8

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
.control
op
let fill_1_pa = abs(i(vfill_1)) * 1e12
let fill_2_pa = abs(i(vfill_2)) * 1e12
let fill_4_pa = abs(i(vfill_4)) * 1e12
let fill_8_pa = abs(i(vfill_8)) * 1e12
print fill_1_pa
print fill_2_pa
print fill_4_pa
print fill_8_pa
.endc

.end
