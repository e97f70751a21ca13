# RESISTOR STRING AND OFF SWITCH
# Both branches draw their string of res_high_po segments and their off switch alike, so
# that R2 and R3 see the same surroundings.
set seg_l 20                       ;# res_high_po 0.69 segment, as R1 in the core
set seg_pitch 1.17
set sw_w 0.42;   set sw_l 0.5      ;# off switch, as in the schematic

proc seg_x {p} { global res_xc seg_count seg_pitch; expr {$res_xc + ($p - ($seg_count - 1) / 2.0) * $seg_pitch} }

# Segments 1 to N in series, strapped on metal 1 at alternate ends, with a dummy at
# positions 0 and N + 1. The output leaves from the top of segment 1, and the far end is
# the top of segment N.
proc draw_string {name segments} {
    global seg_l seg_pitch seg_count res_xc res_yc pad_out y_top y_bot r_bottom r_top res_def sw_def
    set seg_count [expr {$segments + 2}]
    set res_def [device sky130_fd_pr__res_high_po_0p69 l $seg_l nx $seg_count guard 0]
    set sw_def  [device sky130_fd_pr__nfet_01v8 w $::sw_w l $::sw_l nf 1 guard 0]

    set pad_mid [expr {$seg_l / 2.0 + 1.08}]
    set pad_out [expr {$seg_l / 2.0 + 2.13}]
    set res_xc [expr {($seg_count - 1) / 2.0 * $seg_pitch}]
    set res_yc 0.0
    put $res_def $name $res_xc $res_yc

    set y_top [expr {$res_yc + $pad_mid}]
    set y_bot [expr {$res_yc - $pad_mid}]
    set r_bottom [expr {$res_yc - $pad_out - 2.0}]
    set r_top    [expr {$res_yc + $pad_out + 2.0}]

    for {set p 1} {$p < $segments} {incr p} {
        set y [expr {$p % 2 ? $y_bot : $y_top}]
        hwire metal1 $y [expr {[seg_x $p] - 0.295}] [expr {[seg_x [expr {$p + 1}]] + 0.295}]
    }

    # dummies, both ends on the ring
    foreach p [list 0 [expr {$seg_count - 1}]] {
        rect metal1 [expr {[seg_x $p] - 0.295}] $r_bottom [expr {[seg_x $p] + 0.295}] [expr {$res_yc + $pad_out}]
    }
}

# Left of the string, source carried out to a metal-1 run down to the ring, drain up on
# metal 2 to the output wire, gate from its top contact on metal 1 to the left edge. The
# ring goes round the string, the switch and whatever ends at x1.
proc draw_switch_and_ring {name output x1} {
    global sw_def sw_w sw_l y_top r_bottom r_top
    set x_sw [expr {[seg_x 0] - 3.0}]
    set y_sw 0.0
    put $sw_def $name $x_sw $y_sw
    set xs [strip_x $x_sw $sw_l 1 0]
    set xd [strip_x $x_sw $sw_l 1 1]
    set x_src [expr {$xs - 0.8}]
    rect metal1 [expr {$x_src - 0.15}] [expr {$y_sw - 0.115}] [expr {$xs + 0.115}] [expr {$y_sw + 0.115}]
    vwire metal1 $x_src $r_bottom [expr {$y_sw + 0.115}]

    set y_out [expr {$r_top + 1.0}]
    via1 $xd $y_sw
    vwire metal2 $xd $y_sw $y_out
    via1 [seg_x 1] $y_top
    vwire metal2 [seg_x 1] $y_top $y_out
    hwire metal2 $y_out [expr {$xd - 0.15}] [expr {[seg_x 1] + 0.15}]

    set y_gate [bar_y $y_sw $sw_w 1]
    rect metal1 [expr {$x_sw - $sw_l / 2.0 + 0.02}] [expr {$y_gate - 0.1375}] [expr {$x_sw + $sw_l / 2.0 - 0.02}] [expr {$y_gate + 0.1375}]
    set y_sleep [expr {$y_gate + 1.0}]
    vwire metal1 $x_sw $y_gate $y_sleep 0.23

    # ring, tied to vss along the bottom
    set x0 [expr {$x_src - 2.0}]
    tap_ring $x0 $r_bottom $x1 $r_top psc psd bottom
    hwire metal1 $y_sleep [expr {$x0 - 1.0}] [expr {$x_sw + 0.115}]

    # ports
    port_label vss metal1 [expr {$x0 + 1.0}] $r_bottom 1
    port_label $output metal2 [expr {([seg_x 1] + $xd) / 2.0}] $y_out 2
    port_label sleep metal1 [expr {$x0 - 0.8}] $y_sleep 3
}
