# ============================================================================
# dont_touch.tcl: keeps every instance of the netlist before floorplanning
# ============================================================================
# global_connect skips instances marked dont_touch, so the supplies are
# joined first.
source [file join [file dirname [info script]] global_connect.tcl]
set_dont_touch [get_cells *]
puts "dont_touch set on [llength [get_cells *]] instances"
