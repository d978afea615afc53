// sky130_ds_sc_7t__tie_2: written by python -m dimple_sync verilog from sky130_ds_sc_7t__tt_025C_1v80.lib; edits are lost on the next run.
`timescale 1ns / 1ps

`celldefine
module sky130_ds_sc_7t__tie_2 (HI, LO);
    output HI, LO;

    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
`endcelldefine
