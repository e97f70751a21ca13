source [file join [file dirname [info script]] primitives.tcl]
source [file join [file dirname [info script]] branch.tcl]

# DEVICE SIZES
set r3_segments 54

start_cell hueptat_ptatbranch

# R3
# vp leaves from the top of segment 1, and the top of segment 54 is strapped to the dummy
# beside it, which is on vss.
draw_string R3 $r3_segments
hwire metal1 $y_top [expr {[seg_x $r3_segments] - 0.295}] [expr {[seg_x [expr {$seg_count - 1}]] + 0.295}]

# MSV AND RING
draw_switch_and_ring MSV vp [expr {[seg_x [expr {$seg_count - 1}]] + 2.0}]

finish_cell hueptat_ptatbranch
