// sky130_ds_sc_7t__inv_4: written by python -m dimple_sync verilog from sky130_ds_sc_7t__tt_025C_1v80.lib; edits are lost on the next run.
`timescale 1ns / 1ps

`celldefine
module sky130_ds_sc_7t__inv_4 (Y, A);
    output Y;
    input  A;

    not (Y, A);

    specify
        (A => Y) = (0.0832, 0.0454);
    endspecify
endmodule
`endcelldefine
