// sky130_ds_sc_7t__sync2_4: written by python -m dimple_sync verilog from sky130_ds_sc_7t__tt_025C_1v80.lib; edits are lost on the next run.
`timescale 1ns / 1ps

`celldefine
module sky130_ds_sc_7t__sync2_4 (Q, CLK, D, RESET_B);
    output Q;
    input  CLK, D, RESET_B;

    reg    IQ1, IQ2;
    wire   CLK_delayed, D_delayed;
    wire   clear_released;
    reg    notifier, data_notifier;

    assign clear_released = (RESET_B === 1'b1);

    always @(posedge CLK_delayed or negedge RESET_B)
        if (RESET_B === 1'b0) begin
            IQ1 <= 1'b0;
            IQ2 <= 1'b0;
        end else if (RESET_B === 1'b1 && CLK_delayed === 1'b1) begin
            IQ1 <= D_delayed;
            IQ2 <= IQ1;
        end else begin
            IQ1 <= 1'bx;
            IQ2 <= 1'bx;
        end

    initial
        if (RESET_B === 1'b0) begin
            IQ1 <= 1'b0;
            IQ2 <= 1'b0;
        end

    always @(data_notifier) begin
        IQ1 <= 1'bx;
    end

    always @(notifier) begin
        IQ1 <= 1'bx;
        IQ2 <= 1'bx;
    end

    buf (Q, IQ2);

    specify
        (posedge CLK => (Q : CLK)) = (0.5732, 0.6126);
        (negedge RESET_B => (Q +: RESET_B)) = 0.9500;
        $setuphold (posedge CLK, posedge D, 0.1380, -0.1218, data_notifier, clear_released, clear_released, CLK_delayed, D_delayed);
        $setuphold (posedge CLK, negedge D, 0.3238, -0.1651, data_notifier, clear_released, clear_released, CLK_delayed, D_delayed);
        $recrem (posedge RESET_B, posedge CLK, 0.1396, -0.1357, notifier);
        $width (posedge CLK &&& clear_released, 0.1936, 0, notifier);
        $width (negedge CLK &&& clear_released, 0.3384, 0, notifier);
        $width (negedge RESET_B, 0.3171, 0, notifier);
    endspecify
endmodule
`endcelldefine
