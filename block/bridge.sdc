# ============================================================================
# bridge.sdc: port constraints of the handshake bridge
# ============================================================================
# The block has no clock until the synchroniser side is added. Each
# handshake path from a port to a port is held to one budget instead.
set budget_ns 3.0

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set_input_transition 0.10 [all_inputs]
set_load 0.005 [all_outputs]

# ----------------------------------------------------------------------------
# Handshake paths
# ----------------------------------------------------------------------------
set_max_delay $budget_ns -from [all_inputs] -to [all_outputs]
