// ============================================================================
// sync2_bench.v: testbench of the sync2_1 model
// ============================================================================
`timescale 1ns / 1ps
module sync2_bench;
    reg  CLK = 0, D = 0, RESET_B = 0;
    wire Q;

    sky130_ds_sc_7t__sync2_1 dut (.Q(Q), .CLK(CLK), .D(D), .RESET_B(RESET_B));

    always #5 CLK = ~CLK;

    always @(Q)       $display("Q %0.3f %b", $realtime, Q);
    always @(dut.IQ1) $display("IQ1 %0.3f %b", $realtime, dut.IQ1);

    // Icarus runs no timing checks, so the bench moves the notifiers itself.
    initial begin
        #2   RESET_B = 1;
        #6   D = 1;
        #20  D = 0;
        #20  D = 1;
        #19  RESET_B = 0;
        #4   RESET_B = 1;
        #17  dut.data_notifier = 1'b0;
        #30  dut.notifier = 1'b0;
        #2   RESET_B = 0;
        #1   RESET_B = 1;
        #20  $finish;
    end
endmodule
