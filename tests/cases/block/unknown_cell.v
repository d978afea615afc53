// ============================================================================
// unknown_cell.v: a block netlist naming a cell the library lacks
// ============================================================================
module unknown_cell (input wire a, input wire b, output wire y);
    sky130_ds_sc_7t__nand2_1 u_nand (.A(a), .B(b), .Y(y));
endmodule
