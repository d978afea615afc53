# ============================================================================
# post_cts.tcl: keeps every instance, the clock tree's included
# ============================================================================
# The tree's buffers have no supplies yet, and global_connect skips
# dont_touch instances, so the supplies are joined first.
source [file join [file dirname [info script]] global_connect.tcl]
set_dont_touch [get_cells *]
puts "dont_touch set on [llength [get_cells *]] instances"
