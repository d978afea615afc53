// sky130_ds_sc_7t__c2_2: written by python -m dimple_sync verilog from sky130_ds_sc_7t__tt_025C_1v80.lib; edits are lost on the next run.
`timescale 1ns / 1ps

`ifndef SKY130_DS_SC_7T__UDP_C2
`define SKY130_DS_SC_7T__UDP_C2
primitive sky130_ds_sc_7t__udp_c2 (Q, A, B);
    output Q;
    input  A, B;
    reg    Q;
    table
    //  A  B  :  Q  :  Q+
        0  0  :  ?  :  0 ;
        1  1  :  ?  :  1 ;
        0  1  :  ?  :  - ;
        1  0  :  ?  :  - ;
        x  0  :  0  :  0 ;
        0  x  :  0  :  0 ;
        x  1  :  1  :  1 ;
        1  x  :  1  :  1 ;
    endtable
endprimitive
`endif

`celldefine
module sky130_ds_sc_7t__c2_2 (Q, A, B);
    output Q;
    input  A, B;

    sky130_ds_sc_7t__udp_c2 state (Q, A, B);

    specify
        if (!B) (A => Q) = 0.3169;
        if (B) (A => Q) = 0.1944;
        if (!A) (B => Q) = 0.3198;
        if (A) (B => Q) = 0.2005;
    endspecify
endmodule
`endcelldefine
