# ============================================================================
# pre_cts.tcl: frees the clock sinks for the clock tree
# ============================================================================
# CTS moves each register's CLK pin onto a net of the tree, which OpenDB
# refuses on a dont_touch instance. Only the registers are released, and
# post_cts.tcl marks them again.
set registers [all_registers -cells]
unset_dont_touch $registers
puts "dont_touch released on [llength $registers] registers"
