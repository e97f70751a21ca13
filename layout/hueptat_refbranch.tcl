source [file join [file dirname [info script]] primitives.tcl]
source [file join [file dirname [info script]] branch.tcl]

# DEVICE SIZES
set r2_segments 54

start_cell hueptat_refbranch

# R2
# vbg leaves from the top of segment 1 and the emitter end is the top of segment 54.
draw_string R2 $r2_segments

# Q1
# The base ring is tied to the collector ring on local interconnect, and the collector
# ring is a substrate tap, so both sit on vss. The emitter rises on metal 2 and meets
# the end of R2 above the top straps.
set pnp_def [device sky130_fd_pr__pnp_05v5_W3p40L3p40]
set pnp_side 6.7
set x_q [expr {[seg_x [expr {$seg_count - 1}]] + 3.0}]
set y_q [expr {$res_yc - $pnp_side / 2.0}]
put $pnp_def Q1 $x_q $y_q
set x_e [expr {$x_q + $pnp_side / 2.0}]
set y_e [expr {$y_q + $pnp_side / 2.0}]
rect locali [expr {$x_e - 0.2}] [expr {$y_q + 0.3}] [expr {$x_e + 0.2}] [expr {$y_q + 1.2}]

set y_emitter [expr {$y_top + 1.5}]
via1 [seg_x $r2_segments] $y_top
vwire metal2 [seg_x $r2_segments] $y_top $y_emitter
via1 $x_e $y_e
vwire metal2 $x_e $y_e $y_emitter
hwire metal2 $y_emitter [expr {[seg_x $r2_segments] - 0.15}] [expr {$x_e + 0.15}]

# MSR AND RING
draw_switch_and_ring MSR vbg [expr {$x_q + $pnp_side + 1.5}]

finish_cell hueptat_refbranch
