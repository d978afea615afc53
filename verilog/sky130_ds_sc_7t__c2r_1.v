// sky130_ds_sc_7t__c2r_1: written by python -m dimple_sync verilog from sky130_ds_sc_7t__tt_025C_1v80.lib; edits are lost on the next run.
`timescale 1ns / 1ps

`ifndef SKY130_DS_SC_7T__UDP_C2R
`define SKY130_DS_SC_7T__UDP_C2R
primitive sky130_ds_sc_7t__udp_c2r (Q, A, B, RESET_B);
    output Q;
    input  A, B, RESET_B;
    reg    Q;
    table
    //  A  B  RESET_B  :  Q  :  Q+
        ?  ?  0        :  ?  :  0 ;
        0  0  1        :  ?  :  0 ;
        1  1  1        :  ?  :  1 ;
        0  1  1        :  ?  :  - ;
        1  0  1        :  ?  :  - ;
        x  0  1        :  0  :  0 ;
        0  x  1        :  0  :  0 ;
        x  1  1        :  1  :  1 ;
        1  x  1        :  1  :  1 ;
        0  ?  x        :  0  :  0 ;
        ?  0  x        :  0  :  0 ;
    endtable
endprimitive
`endif

`celldefine
module sky130_ds_sc_7t__c2r_1 (Q, A, B, RESET_B);
    output Q;
    input  A, B, RESET_B;

    sky130_ds_sc_7t__udp_c2r state (Q, A, B, RESET_B);

    specify
        if (!B && RESET_B) (A => Q) = 0.4150;
        if (B && RESET_B) (A => Q) = 0.2265;
        if (!A && RESET_B) (B => Q) = 0.4232;
        if (A && RESET_B) (B => Q) = 0.2324;
        if (!A && B) (RESET_B => Q) = 0.1816;
        if (A && !B) (RESET_B => Q) = 0.1875;
        if (A && B) (RESET_B => Q) = (0.2120, 0.1803);
    endspecify
endmodule
`endcelldefine
