source [file join [file dirname [info script]] primitives.tcl]

# DEVICE SIZES
set seg_l 20                       ;# res_high_po 0.69 segment, as R1 in the core
set r3_segments 54
set sw_w 0.42;   set sw_l 0.5      ;# MSV

start_cell hueptat_ptatbranch

# DEFINITIONS
set seg_count [expr {$r3_segments + 2}]
set res_def [device sky130_fd_pr__res_high_po_0p69 l $seg_l nx $seg_count guard 0]
set sw_def  [device sky130_fd_pr__nfet_01v8 w $sw_w l $sw_l nf 1 guard 0]

# R3
# Segments 1 to 54 in series, strapped on metal 1 at alternate ends, with a dummy at
# positions 0 and 55. vp leaves from the top of segment 1, and the top of segment 54 is
# strapped to the dummy beside it, which is on vss.
set seg_pitch 1.17
set pad_mid [expr {$seg_l / 2.0 + 1.08}]
set pad_out [expr {$seg_l / 2.0 + 2.13}]
set res_xc [expr {($seg_count - 1) / 2.0 * $seg_pitch}]
set res_yc 0.0
put $res_def R3 $res_xc $res_yc
proc seg_x {p} { global res_xc seg_count seg_pitch; expr {$res_xc + ($p - ($seg_count - 1) / 2.0) * $seg_pitch} }

set y_top [expr {$res_yc + $pad_mid}]
set y_bot [expr {$res_yc - $pad_mid}]
set r_bottom [expr {$res_yc - $pad_out - 2.0}]
set r_top    [expr {$res_yc + $pad_out + 2.0}]

for {set p 1} {$p < $r3_segments} {incr p} {
    set y [expr {$p % 2 ? $y_bot : $y_top}]
    hwire metal1 $y [expr {[seg_x $p] - 0.295}] [expr {[seg_x [expr {$p + 1}]] + 0.295}]
}

# dummies, both ends on the ring
foreach p [list 0 [expr {$seg_count - 1}]] {
    rect metal1 [expr {[seg_x $p] - 0.295}] $r_bottom [expr {[seg_x $p] + 0.295}] [expr {$res_yc + $pad_out}]
}

hwire metal1 $y_top [expr {[seg_x $r3_segments] - 0.295}] [expr {[seg_x [expr {$seg_count - 1}]] + 0.295}]

# MSV
# Left of the array, source carried out to a metal-1 run down to the ring, drain up on
# metal 2 to the vp wire, gate from its top contact on metal 1 to the left edge.
set x_sw [expr {[seg_x 0] - 3.0}]
set y_sw 0.0
put $sw_def MSV $x_sw $y_sw
set xs [strip_x $x_sw $sw_l 1 0]
set xd [strip_x $x_sw $sw_l 1 1]
set x_src [expr {$xs - 0.8}]
rect metal1 [expr {$x_src - 0.15}] [expr {$y_sw - 0.115}] [expr {$xs + 0.115}] [expr {$y_sw + 0.115}]
vwire metal1 $x_src $r_bottom [expr {$y_sw + 0.115}]

set y_vp [expr {$r_top + 1.0}]
via1 $xd $y_sw
vwire metal2 $xd $y_sw $y_vp
via1 [seg_x 1] $y_top
vwire metal2 [seg_x 1] $y_top $y_vp
hwire metal2 $y_vp [expr {$xd - 0.15}] [expr {[seg_x 1] + 0.15}]

set y_gate [bar_y $y_sw $sw_w 1]
rect metal1 [expr {$x_sw - $sw_l / 2.0 + 0.02}] [expr {$y_gate - 0.1375}] [expr {$x_sw + $sw_l / 2.0 - 0.02}] [expr {$y_gate + 0.1375}]
set y_sleep [expr {$y_gate + 1.0}]
vwire metal1 $x_sw $y_gate $y_sleep 0.23

# RING
# Substrate ring around the array and MSV, tied to vss along the bottom.
set x0 [expr {$x_src - 2.0}]
set x1 [expr {[seg_x [expr {$seg_count - 1}]] + 2.0}]
tap_ring $x0 $r_bottom $x1 $r_top psc psd bottom
hwire metal1 $y_sleep [expr {$x0 - 1.0}] [expr {$x_sw + 0.115}]

# PORTS
port_label vss metal1 [expr {$x0 + 1.0}] $r_bottom 1
port_label vp metal2 [expr {([seg_x 1] + $xd) / 2.0}] $y_vp 2
port_label sleep metal1 [expr {$x0 - 0.8}] $y_sleep 3

finish_cell hueptat_ptatbranch
