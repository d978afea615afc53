# ============================================================================
# bridge.sdc: clock and handshake constraints of the bridge
# ============================================================================
set period_ns 5.0
set budget_ns 3.0

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
create_clock -name clk -period $period_ns [get_ports clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set_input_transition 0.10 [all_inputs]
set_load 0.005 [all_outputs]

# taken is sampled by a register of the clocked domain outside the block,
# which is given 1.0 ns of the period for its wire and setup.
set_output_delay 1.0 -clock clk [get_ports taken]

# ----------------------------------------------------------------------------
# Handshake paths
# ----------------------------------------------------------------------------
# The pipeline has no clock, so each path from a port to a port is held to
# one budget instead. The clocked acknowledge enters the handshake at the
# clock pin of u_ack_clk and is held to the same budget from there.
set_max_delay $budget_ns -from [all_inputs -no_clocks] -to [all_outputs]
set_max_delay $budget_ns -from [get_pins u_ack_clk/CLK] -to [all_outputs]

# ----------------------------------------------------------------------------
# Synchroniser inputs
# ----------------------------------------------------------------------------
# D of u_sync_req and u_sync_taken is driven by C-elements of the pipeline,
# which may switch at any time relative to clk. The two flops of each cell
# resolve the sample, so the paths into those pins are false paths.
set_false_path -to [get_pins {u_sync_req/D u_sync_taken/D}]
