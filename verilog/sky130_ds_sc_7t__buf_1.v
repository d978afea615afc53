// sky130_ds_sc_7t__buf_1: written by python -m dimple_sync verilog from sky130_ds_sc_7t__tt_025C_1v80.lib; edits are lost on the next run.
`timescale 1ns / 1ps

`celldefine
module sky130_ds_sc_7t__buf_1 (X, A);
    output X;
    input  A;

    buf (X, A);

    specify
        (A => X) = (0.1157, 0.1244);
    endspecify
endmodule
`endcelldefine
