// ============================================================================
// assign.v: a block netlist with a statement that is not a cell instance
// ============================================================================
module assign_case (input wire a, output wire y, output wire z);
    sky130_ds_sc_7t__inv_1 u_inv (.A(a), .Y(y));
    assign z = a;
endmodule
