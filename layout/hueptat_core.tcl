source [file join [file dirname [info script]] primitives.tcl]

# DEVICE SIZES
# Widths are totals, as in the schematic. The generators take the width of one finger.
set unit_w 96;   set unit_l 1;   set unit_nf 8     ;# MN0, MN1A..H, MNc1
set dummy_nf 2                                     ;# NMOS array dummies, unit finger
set nb_w 16;     set nb_l 1;     set nb_nf 2       ;# MNB
set pb_w 0.6;    set pb_l 5                        ;# MPB
set sw_w 0.42;   set sw_l 0.5                      ;# MSG, MSP, MSC, MSB
set seg_l 20                                       ;# every res_high_po 0.69 segment
set r1_segments 12
set rc_segments 20
set mim_side 44                                    ;# CPG1

# CHANNEL RUNS
# Vertical metal-1 runs that enter the channel, kept for the spacing check at the end.
set runs {}
proc channel_run {net x ya yb} {
    global runs
    vwire metal1 $x $ya $yb
    lappend runs [list $net $x [expr {min($ya,$yb)}] [expr {max($ya,$yb)}]]
}

start_cell hueptat_core

# DEFINITIONS
set unit_fw [expr {double($unit_w) / $unit_nf}]
set unit_def  [device sky130_fd_pr__nfet_01v8 w $unit_fw l $unit_l nf $unit_nf guard 0]
set ndum_def  [device sky130_fd_pr__nfet_01v8 w $unit_fw l $unit_l nf $dummy_nf guard 0]
set nb_fw [expr {double($nb_w) / $nb_nf}]
set nb_def    [device sky130_fd_pr__nfet_01v8 w $nb_fw l $nb_l nf $nb_nf guard 0]
set pb_def    [device sky130_fd_pr__pfet_01v8_lvt w $pb_w l $pb_l nf 1 guard 0]
set nsw_def   [device sky130_fd_pr__nfet_01v8 w $sw_w l $sw_l nf 1 guard 0]
set psw_def   [device sky130_fd_pr__pfet_01v8 w $sw_w l $sw_l nf 1 guard 0]
set seg_count [expr {$r1_segments + $rc_segments + 2}]
set res_def   [device sky130_fd_pr__res_high_po_0p69 l $seg_l nx $seg_count guard 0]
set mim_def   [device sky130_fd_pr__cap_mim_m3_1 w $mim_side l $mim_side wmax 0 lmax 0]

# NMOS ARRAY
# Rows 0 to 2 hold the 3 x 3 common-centroid array with MN0 in the middle, row 3 holds
# MNc1 and MNB. Every row ends in dummies. Metal-2 tracks run along each row over the
# devices, at fixed fractions of the finger width.
set gap 1.0
set unit_width  [expr {$unit_nf * ($unit_l + 0.29) + 0.29}]
set dummy_width [expr {$dummy_nf * ($unit_l + 0.29) + 0.29}]
set nb_width    [expr {$nb_nf * ($nb_l + 0.29) + 0.29}]
set row_pitch   [expr {$unit_fw + 2.5}]

set col0 0.0
set col1 [expr {$col0 + $dummy_width / 2 + $gap + $unit_width / 2}]
set col2 [expr {$col1 + $unit_width + $gap}]
set col3 [expr {$col2 + $unit_width + $gap}]
set col4 [expr {$col3 + $unit_width / 2 + $gap + $dummy_width / 2}]
set units_left  [expr {$col1 - $unit_width / 2}]
set units_right [expr {$col3 + $unit_width / 2}]
set row3_nb  $col2
set row3_dum [expr {$col2 + $nb_width / 2 + $gap + $dummy_width / 2}]

set left_edge  [expr {$col0 - $dummy_width / 2}]
set right_edge [expr {$col4 + $dummy_width / 2}]
set x_d1  [expr {$left_edge - 0.8}]
set x_vss [expr {$left_edge - 1.6}]
set x_b   [expr {$right_edge + 0.8}]
set x_a   [expr {$right_edge + 1.6}]
set x_pd  [expr {$right_edge + 2.4}]
set x_pc  [expr {$right_edge + 3.2}]

set fw $unit_fw
set L $unit_l
set units {{MN1A MN1B MN1C} {MN1D MN0 MN1E} {MN1F MN1G MN1H}}

foreach row {0 1 2} {
    set y [expr {$row * $row_pitch}]
    set y_b  [expr {$y + 0.25 * $fw}]
    set y_d1 $y
    set y_ss [expr {$y - 0.25 * $fw}]

    # dummies
    foreach {name x} [list ND${row}L $col0 ND${row}R $col4] {
        put $ndum_def $name $x $y
        gate_bar $x $y $fw $L $dummy_nf 1 0
        for {set k 0} {$k <= $dummy_nf} {incr k} { via1 [strip_x $x $L $dummy_nf $k] $y_ss }
    }

    # units
    foreach name [lindex $units $row] x [list $col1 $col2 $col3] {
        put $unit_def $name $x $y
        gate_bar $x $y $fw $L $unit_nf 1
        set xg [gate_x $x $L $unit_nf 0]
        set yg [bar_y $y $fw 1]
        via1 $xg $yg
        if {$name eq "MN0"} {
            set y_a [expr {$y + $fw / 2 + 1.3}]
            vwire metal2 $xg $yg $y_a
            via1 $xg $y_a
            hwire metal2 $y_a [expr {$xg - 0.15}] $x_a
            via1 $x_a $y_a
            set y_drain $y_b
        } else {
            vwire metal2 $xg $yg $y_b
            set y_drain $y_d1
        }
        for {set k 0} {$k <= $unit_nf} {incr k} {
            if {$k % 2} { via1 [strip_x $x $L $unit_nf $k] $y_drain } \
            else        { via1 [strip_x $x $L $unit_nf $k] $y_ss }
        }
    }

    # row tracks
    hwire metal2 $y_b  $units_left $x_b
    hwire metal2 $y_d1 $x_d1 $units_right
    hwire metal2 $y_ss $x_vss [expr {$col4 + 2}]
    via1 $x_b $y_b
    via1 $x_d1 $y_d1
    via1 $x_vss $y_ss
}

# row 3
set row 3
set y3 [expr {3 * $row_pitch}]
set y3_pd [expr {$y3 + 0.375 * $fw}]
set y3_pc [expr {$y3 + 0.125 * $fw}]
set y3_ss [expr {$y3 - 0.125 * $fw}]
set y3_d1 [expr {$y3 - 0.375 * $fw}]

foreach {name x} [list ND3L $col0 ND3R $row3_dum] {
    put $ndum_def $name $x $y3
    gate_bar $x $y3 $fw $L $dummy_nf 1 0
    for {set k 0} {$k <= $dummy_nf} {incr k} { via1 [strip_x $x $L $dummy_nf $k] $y3_ss }
}

put $unit_def MNC1 $col1 $y3
gate_bar $col1 $y3 $fw $L $unit_nf 1
for {set k 0} {$k <= $unit_nf} {incr k} {
    if {$k % 2} { via1 [strip_x $col1 $L $unit_nf $k] $y3_pd } \
    else        { via1 [strip_x $col1 $L $unit_nf $k] $y3_d1 }
}

put $nb_def MNB $row3_nb $y3
gate_bar $row3_nb $y3 $nb_fw $nb_l $nb_nf 1
for {set k 0} {$k <= $nb_nf} {incr k} {
    if {$k % 2} { via1 [strip_x $row3_nb $nb_l $nb_nf $k] $y3_pc } \
    else        { via1 [strip_x $row3_nb $nb_l $nb_nf $k] $y3_ss }
}

# MSC and MSB in the free end of row 3, sources on the vss track. Each drain is carried
# outwards to a channel run, and each gate rises on metal 1 to the sleep wire.
set x_msc [expr {$row3_dum + $dummy_width / 2 + 3.4}]
set x_msb [expr {$x_msc + 3.0}]
set y_sleep [expr {$y3 + $fw / 2 - 0.3}]
set y_awake [expr {$y_sleep + 0.9}]
foreach {name x} [list MSC $x_msc MSB $x_msb] {
    put $nsw_def $name $x $y3_ss
    via1 [strip_x $x $sw_l 1 0] $y3_ss
    set xd [strip_x $x $sw_l 1 1]
    rect metal1 [expr {$xd - 0.115}] [expr {$y3_ss - 0.115}] [expr {$xd + 0.65}] [expr {$y3_ss + 0.115}]
    set yg [bar_y $y3_ss $sw_w 1]
    rect metal1 [expr {$x - 0.115}] [expr {$yg - 0.1}] [expr {$x + 0.115}] $y_sleep
    via1 $x $y_sleep
}
set x_c_sw [expr {[strip_x $x_msc $sw_l 1 1] + 0.5}]
set x_b_sw [expr {[strip_x $x_msb $sw_l 1 1] + 0.5}]

hwire metal2 $y3_pd $units_left $x_pd
hwire metal2 $y3_pc [expr {$row3_nb - 1}] $x_pc
hwire metal2 $y3_ss $x_vss [expr {[strip_x $x_msb $sw_l 1 0] + 0.3}]
hwire metal2 $y3_d1 $x_d1 [expr {$col1 + $unit_width / 2}]
via1 $x_pd $y3_pd
via1 $x_pc $y3_pc
via1 $x_vss $y3_ss
via1 $x_d1 $y3_d1

# side runs
set n_bottom [expr {-$fw / 2 - 1.5}]
set n_top    [expr {$y3 + $fw / 2 + 1.5}]
vwire metal1 $x_vss $n_bottom $y3_ss
vwire metal1 $x_d1 0 $y3_d1

# guard ring, tied to vss along the bottom
set n_x0 [expr {$x_vss - 1.2}]
set n_x1 [expr {$x_pc + 1.2}]
tap_ring $n_x0 $n_bottom $n_x1 $n_top psc psd bottom

# Tap rows between the device rows keep every n-diffusion within the latch-up distance of a tap.
foreach row {0 1 2} {
    set y [expr {($row + 0.5) * $row_pitch}]
    tap_strip $n_x0 $y $n_x1 $y psc psd
}

# RESISTOR ARRAY
# Positions 1..32 interleave R1 (A) and Rc (C) symmetrically about the centre, with a
# dummy segment at positions 0 and 33. Rc straps are on metal 1 outside the contacts, R1
# straps on metal 2 over them, so that the two chains cross without touching.
set half {1 4 6 9 12 14}
set a_pos {}
foreach p $half { lappend a_pos [expr {$p + 1}] }
foreach p [lreverse $half] { lappend a_pos [expr {32 - $p}] }
set c_pos {}
for {set p 1} {$p <= 32} {incr p} { if {[lsearch $a_pos $p] < 0} { lappend c_pos $p } }

set seg_pitch 1.17
set res_x0 [expr {$n_x1 + 9.0}]
set res_xc [expr {$res_x0 + 2.0 + ($seg_count - 1) / 2.0 * $seg_pitch}]
set pad_mid [expr {$seg_l / 2.0 + 1.08}]
set pad_out [expr {$seg_l / 2.0 + 2.13}]
set res_yc [expr {$n_bottom + $pad_out + 3.0}]
put $res_def RARRAY $res_xc $res_yc
proc seg_x {p} { global res_xc seg_count seg_pitch; expr {$res_xc + ($p - ($seg_count - 1) / 2.0) * $seg_pitch} }

set y_top_a [expr {$res_yc + $pad_mid}]
set y_bot_a [expr {$res_yc - $pad_mid}]
set y_top_c [expr {$res_yc + $pad_out + 1.2}]
set y_bot_c [expr {$res_yc - $pad_out - 1.2}]
set r_bottom [expr {$res_yc - $pad_out - 3.0}]
set r_top    [expr {$res_yc + $pad_out + 3.0}]

proc strap_a {p q y} {
    via1 [seg_x $p] $y
    via1 [seg_x $q] $y
    hwire metal2 $y [seg_x $p] [seg_x $q]
}
proc strap_c {p q y} {
    global res_yc pad_mid
    set y_pad [expr {$y > $res_yc ? $res_yc + $pad_mid : $res_yc - $pad_mid}]
    foreach s [list $p $q] { rect metal1 [expr {[seg_x $s] - 0.295}] $y_pad [expr {[seg_x $s] + 0.295}] $y }
    hwire metal1 $y [expr {[seg_x $p] - 0.295}] [expr {[seg_x $q] + 0.295}]
}

# R1 runs from a at its last segment back to b at its first, Rc from c at its first to a at its last.
set a_desc [lreverse $a_pos]
for {set k 0} {$k < $r1_segments - 1} {incr k} {
    set y [expr {$k % 2 ? $y_top_a : $y_bot_a}]
    strap_a [lindex $a_desc $k] [lindex $a_desc [expr {$k + 1}]] $y
}
for {set k 0} {$k < $rc_segments - 1} {incr k} {
    if {$k % 2} { strap_c [lindex $c_pos $k] [lindex $c_pos [expr {$k + 1}]] $y_top_c } \
    else        { strap_c [lindex $c_pos $k] [lindex $c_pos [expr {$k + 1}]] $y_bot_c }
}
strap_a [lindex $a_desc 0] [lindex $c_pos end] $y_top_a

# dummies, both ends on the ring
foreach p [list 0 [expr {$seg_count - 1}]] {
    rect metal1 [expr {[seg_x $p] - 0.295}] $r_bottom [expr {[seg_x $p] + 0.295}] [expr {$res_yc + $pad_out}]
}

# exits, on metal 2 across the top straps
set y_exit [expr {$r_top + 1.0}]
set res_exits [list c [lindex $c_pos 0] b [lindex $a_pos 0] a [lindex $c_pos end]]
foreach {net p} $res_exits {
    set x [seg_x $p]
    if {$net ne "a"} { via1 $x $y_top_a }
    vwire metal2 $x $y_top_a $y_exit
    via1 $x $y_exit
}

set res_x1 [expr {[seg_x [expr {$seg_count - 1}]] + 2.0}]
tap_ring $res_x0 $r_bottom $res_x1 $r_top psc psd bottom
hwire metal1 $n_bottom $n_x1 $res_x0

# PMOS BLOCK
# MPB and the switches MSG and MSP in one n-well above the channel. MSG sits on the vdd
# line and drops its drain onto the pgate line, MSP sits beside MPB and drains onto the
# pcasc line. One metal-1 run joins their gates and goes on down through the channel as awake.
set channel_y [expr {$n_top + 1.5}]
set channel_tracks {pgate pdiode pcasc c b a}
set track_pitch 0.9
set channel_top [expr {$channel_y + [llength $channel_tracks] * $track_pitch + 0.6}]
set track_y {}
foreach net $channel_tracks {
    dict set track_y $net [expr {$channel_y + [lsearch $channel_tracks $net] * $track_pitch}]
}

set p_bottom [expr {$channel_top + 0.6}]
set y_pg [expr {$p_bottom + 1.2}]
set ym_vdd [expr {$y_pg + 0.8}]
set y_pcasc [expr {$ym_vdd + 1.2}]
set y_pb [expr {$y_pcasc + 1.2 + $pb_w / 2 + 0.435}]
set p_top [expr {$y_pb + $pb_w / 2 + 2.0}]

set p_right [expr {$col0 + 35.0}]
set xp_pg [expr {$p_right + 0.8}]
set xp_pc [expr {$p_right + 1.6}]
set x_sw  [expr {$xp_pc + 2.6}]
set x_pb  [expr {$p_right - 3.0}]
set xp_vdd [expr {$x_pb - $pb_l / 2.0 - 1.6}]
set p_ring_x1 [expr {$x_sw + 1.8}]

# MPB, diode connected
put $pb_def MPB $x_pb $y_pb
gate_bar $x_pb $y_pb $pb_w $pb_l 1 -1 1
set xg [gate_x $x_pb $pb_l 1 0]
via1 $xg [bar_y $y_pb $pb_w -1]
vwire metal2 $xg [bar_y $y_pb $pb_w -1] $y_pcasc
set x_pb_src [strip_x $x_pb $pb_l 1 0]
via1 $x_pb_src $y_pb
vwire metal2 $x_pb_src $y_pb $p_top
via1 $x_pb_src $p_top

# MSG and MSP
put $psw_def MSG $x_sw $ym_vdd
put $psw_def MSP $x_sw $y_pb
set xs_sw [strip_x $x_sw $sw_l 1 0]
set xd_sw [strip_x $x_sw $sw_l 1 1]
set x_pg_sw [expr {$xd_sw + 0.5}]
via1 $xs_sw $ym_vdd
rect metal1 [expr {$xd_sw - 0.115}] [expr {$ym_vdd - 0.115}] [expr {$x_pg_sw + 0.15}] [expr {$ym_vdd + 0.115}]
vwire metal1 $x_pg_sw $y_pg $ym_vdd
via1 $x_pg_sw $y_pg
via1 $xs_sw $y_pb
vwire metal2 $xs_sw $y_pb $p_top
via1 $xs_sw $p_top
via1 $xd_sw $y_pb
vwire metal2 $xd_sw $y_pcasc $y_pb
rect metal1 [expr {$x_sw - 0.115}] [bar_y $ym_vdd $sw_w 1] [expr {$x_sw + 0.115}] [bar_y $y_pb $sw_w -1]

# PMOS lines
hwire metal2 $y_pg [expr {$xp_pg - 0.2}] [expr {$x_pg_sw + 0.2}]
hwire metal2 $y_pcasc [expr {$xg - 0.15}] [expr {$xd_sw + 0.15}]
via1 $xp_pg $y_pg
via1 $xp_pc $y_pcasc

# well and tap ring, tied to vdd along the top
rect nwell [expr {$xp_vdd - 1.7}] [expr {$p_bottom - 0.5}] [expr {$p_ring_x1 + 0.5}] [expr {$p_top + 0.5}]
tap_ring [expr {$xp_vdd - 1.2}] $p_bottom $p_ring_x1 $p_top nsc nsd top
via1 $xp_vdd $p_top
via1 $xp_vdd $ym_vdd
vwire metal1 $xp_vdd $ym_vdd $p_top

# MIM CAPACITOR
# CPG1 lies over the resistor array, flush with its ring on the right and at the bottom.
# A metal-4 strap from the top plate meets the pgate channel track, and a metal-3 strap
# from the bottom plate meets the vdd line of the PMOS block. Both vias stay clear of capm.
# The bottom plate reaches 0.93 um past capm at the sides and 0.2 um at the top and bottom.
set mim_half [expr {$mim_side / 2.0 + 0.93}]
set x_mim [expr {$res_x1 - $mim_half}]
set y_mim [expr {$r_bottom + $mim_side / 2.0 + 0.2}]
put $mim_def CPG1 $x_mim $y_mim

set x_mim_pg [expr {$x_mim + 12.0}]
set y_track_pg [dict get $track_y pgate]
rect metal4 [expr {$x_mim_pg - 0.5}] [expr {$y_mim + $mim_side / 2.0 - 0.5}] [expr {$x_mim_pg + 0.5}] [expr {$y_track_pg + 0.3}]
via3 $x_mim_pg $y_track_pg
via2 $x_mim_pg $y_track_pg
rect metal3 [expr {$x_mim_pg - 0.5}] [expr {$y_track_pg - 0.3}] [expr {$x_mim_pg + 0.5}] [expr {$y_track_pg + 0.3}]

set x_mim_vdd [expr {$x_mim - 12.0}]
rect metal3 [expr {$x_mim_vdd - 0.5}] [expr {$y_mim + $mim_side / 2.0 - 0.2}] [expr {$x_mim_vdd + 0.5}] [expr {$ym_vdd + 0.3}]
via2 $x_mim_vdd $ym_vdd
hwire metal2 $ym_vdd [expr {$xp_vdd - 0.2}] [expr {$x_mim_vdd + 0.3}]

# CHANNEL
# Horizontal metal-2 tracks between the NMOS and resistor arrays below and the PMOS block
# above. Every connection arrives on a vertical metal-1 run and drops a via on its track.

# from below
channel_run b $x_b [expr {0.25 * $fw}] [dict get $track_y b]
channel_run a $x_a [expr {$row_pitch + $fw / 2 + 1.3}] [dict get $track_y a]
channel_run pdiode $x_pd $y3_pd [dict get $track_y pdiode]
channel_run pcasc $x_pc $y3_pc [dict get $track_y pcasc]
channel_run c [gate_x $col1 $L $unit_nf 0] [bar_y $y3 $fw 1] [dict get $track_y c]
channel_run a [gate_x $row3_nb $nb_l $nb_nf 0] [bar_y $y3 $nb_fw 1] [dict get $track_y a]
channel_run c $x_c_sw $y3_ss [dict get $track_y c]
channel_run b $x_b_sw $y3_ss [dict get $track_y b]
foreach {net p} $res_exits { channel_run $net [seg_x $p] $y_exit [dict get $track_y $net] }

# from above
channel_run pgate $xp_pg $y_pg [dict get $track_y pgate]
channel_run pcasc $xp_pc $y_pcasc [dict get $track_y pcasc]

# awake crosses the channel without a track, to the wire that leaves at the right edge.
set y_gate_sw [bar_y $ym_vdd $sw_w -1]
vwire metal1 $x_sw $y_awake $y_gate_sw
via1 $x_sw $y_awake
lappend runs [list awake $x_sw $y_awake $y_gate_sw]

set extent {}
foreach r $runs {
    lassign $r net x
    if {![dict exists $track_y $net]} continue
    set y [dict get $track_y $net]
    via1 $x $y
    if {[dict exists $extent $net]} {
        lassign [dict get $extent $net] xa xb
        dict set extent $net [list [expr {min($xa, $x)}] [expr {max($xb, $x)}]]
    } else {
        dict set extent $net [list $x $x]
    }
}

# The port tracks reach the left edge, and pgate also reaches the capacitor strap.
set x_port [expr {$n_x0 + 0.3}]
dict for {net span} $extent {
    lassign $span xa xb
    if {$net in {pgate pdiode pcasc c}} { set xa [expr {$x_port + 0.1}] }
    if {$net eq "pgate"} { set xb [expr {max($xb, $x_mim_pg)}] }
    hwire metal2 [dict get $track_y $net] [expr {$xa - 0.2}] [expr {$xb + 0.2}]
}

# Two runs closer than 0.7 um that share any height would short.
foreach r1 $runs {
    foreach r2 $runs {
        lassign $r1 n1 x1 lo1 hi1
        lassign $r2 n2 x2 lo2 hi2
        if {$n1 ne $n2 && abs($x1 - $x2) < 0.7 && $lo1 < $hi2 && $lo2 < $hi1} {
            error "runs $n1 at $x1 and $n2 at $x2 overlap"
        }
    }
}

# POWER-DOWN LINES
# awake and sleep leave on metal 2 at the right edge, between the resistor array and the channel.
hwire metal2 $y_sleep [expr {$x_msc - 0.15}] $res_x1
hwire metal2 $y_awake [expr {$x_sw - 0.15}] $res_x1

# PORTS
port_label vdd metal1 [expr {$xp_vdd - 0.6}] $p_top 1
port_label vss metal1 [expr {$n_x0 + 1.0}] $n_bottom 2
port_label pgate metal2 $x_port [dict get $track_y pgate] 3
port_label pcasc metal2 $x_port [dict get $track_y pcasc] 4
port_label pdiode metal2 $x_port [dict get $track_y pdiode] 5
port_label c metal2 $x_port [dict get $track_y c] 6
port_label awake metal2 [expr {$res_x1 - 0.3}] $y_awake 7
port_label sleep metal2 [expr {$res_x1 - 0.3}] $y_sleep 8

finish_cell hueptat_core
