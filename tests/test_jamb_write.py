# ============================================================================
# test_jamb_write.py: the weakest jamb write at ss
# ============================================================================
from dimple_sync import sync2
from dimple_sync.characterise.corners import bench_header, corner
from dimple_sync.spice import parse_measures, run_text

CELL = "sky130_ds_sc_7t__sync2_1"

# CLK stays low, so the jamb master is written for 2.5 ns, half of the
# 200 MHz period; D then rises, and m1 must cross to the far rail within
# the same half period.
DECK = f"""\
* jamb master write at ss
Xcell CLK D RESET_B Q VGND VGND VPWR VPWR {CELL}
Vvdd VPWR 0 {{vdd}}
Vgnd VGND 0 0
Vclk CLK 0 0
Vrb RESET_B 0 PWL(0 0 1n 0 1.05n {{vdd}})
Vd D 0 PWL(0 0 3n 0 3.05n {{vdd}})
Cq Q 0 5f
.tran 2p 6n
.meas tran m1_before find v(Xcell.m1) at=3n
.meas tran m1_after find v(Xcell.m1) at=5.55n
.meas tran m1b_after find v(Xcell.m1b) at=5.55n
.end
"""


def test_weakest_jamb_write_reaches_the_far_rail_at_ss(tmp_path):
    # the study's narrowest jamb: write, clock and loop nfets 0.42 um
    weakest = sync2.Choice(style="jamb", reset="nand", loop_n=0.42, loop_p=0.42)
    ss = corner("ss")
    cells = sync2.subckt(CELL, sync2.circuit(weakest, 1), 1.0e-15)
    log = run_text(tmp_path, DECK, bench_header(ss), cells, "jamb write")
    figures = parse_measures(log, ["m1_before", "m1_after", "m1b_after"], "jamb write")
    assert figures["m1_before"] < 0.1 * ss.vdd
    assert figures["m1_after"] > 0.9 * ss.vdd
    assert figures["m1b_after"] < 0.1 * ss.vdd
