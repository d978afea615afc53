// ============================================================================
// bridge.v: handshake bridge between a Muller pipeline and a clocked domain
// ============================================================================
// Three requests (a, b, c) are joined by a tree of C-elements into a
// three-stage Muller pipeline. Its output is forked to two sinks (x, y) and
// to the clocked domain of clk, and the three acknowledges are joined again.
// Every stage and synchroniser is reset low by reset_b. The joins see only
// stage outputs, synchroniser outputs and ports, which the environment must
// hold low during reset, so the whole block starts from one known state.
//
// The pipeline's request enters the clocked domain through u_sync_req. The
// clocked side acknowledges two cycles later through u_ack_clk, whose two
// flops take their input from the clock domain and so act as a plain delay.
// That acknowledge returns to the pipeline through a C-element, which accepts
// a clocked input as it accepts any other. The joined acknowledge re-enters
// the clocked domain through u_sync_taken as the flag taken.
//
// done is a sticky flag set by the first token out of the pipeline. rev is a
// constant revision code. Both exist so that the tie cells hold real
// constant inputs and outputs.
module bridge (
    input  wire       clk,
    input  wire       reset_b,
    input  wire       req_a,
    input  wire       req_b,
    input  wire       req_c,
    output wire       ack_a,
    output wire       ack_b,
    output wire       ack_c,
    output wire       req_x,
    output wire       req_y,
    input  wire       ack_x,
    input  wire       ack_y,
    output wire       taken,
    output wire       done,
    output wire [1:0] rev
);

    wire join_ab, join_in, join_xy, join_out;
    wire stage1, stage2, stage3;
    wire ack1_n, ack2_n, ack3_n;
    wire req_clk, ack_clk;
    wire high, low_unused;

    // input join
    sky130_ds_sc_7t__c2_1 u_join_ab (.A(req_a), .B(req_b), .Q(join_ab));
    sky130_ds_sc_7t__c2_2 u_join_in (.A(join_ab), .B(req_c), .Q(join_in));

    // pipeline
    sky130_ds_sc_7t__c2r_1 u_stage1 (.A(join_in), .B(ack1_n), .RESET_B(reset_b), .Q(stage1));
    sky130_ds_sc_7t__inv_1 u_ack1   (.A(stage2), .Y(ack1_n));
    sky130_ds_sc_7t__c2r_2 u_stage2 (.A(stage1), .B(ack2_n), .RESET_B(reset_b), .Q(stage2));
    sky130_ds_sc_7t__inv_2 u_ack2   (.A(stage3), .Y(ack2_n));
    sky130_ds_sc_7t__c2r_4 u_stage3 (.A(stage2), .B(ack3_n), .RESET_B(reset_b), .Q(stage3));
    sky130_ds_sc_7t__inv_4 u_ack3   (.A(join_out), .Y(ack3_n));

    // clocked side
    sky130_ds_sc_7t__sync2_1 u_sync_req   (.CLK(clk), .D(stage3), .RESET_B(reset_b), .Q(req_clk));
    sky130_ds_sc_7t__sync2_2 u_ack_clk    (.CLK(clk), .D(req_clk), .RESET_B(reset_b), .Q(ack_clk));
    sky130_ds_sc_7t__sync2_4 u_sync_taken (.CLK(clk), .D(join_out), .RESET_B(reset_b), .Q(taken));

    // output acknowledge join
    sky130_ds_sc_7t__c2_4 u_join_xy  (.A(ack_x), .B(ack_y), .Q(join_xy));
    sky130_ds_sc_7t__c2_1 u_join_out (.A(join_xy), .B(ack_clk), .Q(join_out));

    // port drivers
    sky130_ds_sc_7t__buf_1 u_ack_a (.A(stage1), .X(ack_a));
    sky130_ds_sc_7t__buf_1 u_ack_b (.A(stage1), .X(ack_b));
    sky130_ds_sc_7t__buf_1 u_ack_c (.A(stage1), .X(ack_c));
    sky130_ds_sc_7t__buf_2 u_req_x (.A(stage3), .X(req_x));
    sky130_ds_sc_7t__buf_4 u_req_y (.A(stage3), .X(req_y));

    // first-token flag, a C-element with one input held high
    sky130_ds_sc_7t__tie_1 u_high (.HI(high), .LO(low_unused));
    sky130_ds_sc_7t__c2r_1 u_done (.A(stage3), .B(high), .RESET_B(reset_b), .Q(done));

    // revision code
    sky130_ds_sc_7t__tie_2 u_rev0 (.HI(rev[0]), .LO());
    sky130_ds_sc_7t__tie_4 u_rev1 (.HI(), .LO(rev[1]));

endmodule
