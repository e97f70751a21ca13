source [file join [file dirname [info script]] primitives.tcl]

# DEVICE SIZES
set unit_w 6;    set unit_l 12       ;# MT, M7A and M7B fingers, the mirror unit
set unit_nf 6                        ;# MT, and each half of M7
set pair_w 12;   set pair_l 6        ;# M1A..D, M2A..D, quarters of M1 and M2
set load_w 2;    set load_l 2        ;# M3A, M3B, M4A, M4B, halves of M3 and M4
set m6_w 2;      set m6_l 2;    set m6_nf 8    ;# M6 in fingers of the load halves
set sw_w 0.42;   set sw_l 0.5        ;# MSX, MSO
set fsw_w 2;     set fsw_l 0.35      ;# MFI, MFO
set seg_l 12.5                       ;# RS3 and RS4, eight res_high_po 0.35 segments each
set rz_l 9.5                         ;# RZ, two segments
set cc_side 37
set cf_side 55

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8_lvt

start_cell hueptat_buf_ptat

# DEFINITIONS
set unit_def [device $pfet w $unit_w l $unit_l nf $unit_nf guard 0]
set pair_def [device $pfet w $pair_w l $pair_l nf 1 guard 0]
set load_def [device $nfet w $load_w l $load_l nf 1 guard 0 topc 0]
set m6_def   [device $nfet w $m6_w l $m6_l nf $m6_nf guard 0 topc 0]
set sw_def   [device $nfet w $sw_w l $sw_l nf 1 guard 0 topc 0]
set fsw_def  [device $nfet w $fsw_w l $fsw_l nf 1 guard 0 topc 0]
set rs_def   [device sky130_fd_pr__res_high_po_0p35 l $seg_l nx 18 guard 0]
set rz_def   [device sky130_fd_pr__res_high_po_0p35 l $rz_l nx 2 guard 0]
set cc_def   [device sky130_fd_pr__cap_mim_m3_1 w $cc_side l $cc_side wmax 0 lmax 0]
set cf_def   [device sky130_fd_pr__cap_mim_m3_1 w $cf_side l $cf_side wmax 0 lmax 0]

proc stub {x ya yb} { vwire metal1 $x $ya $yb 0.23 }
proc label_on {name layer x y} {
    setbox [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name FreeSans 0.2um 0 0 0 center $layer
}

# PMOS ROWS
# M7 takes the rows above and below MT, so the two share one centroid. Every row has a vdd
# track over its sources and a drain track over its drains, and its gates are joined on a
# bar along the bottom contacts.
set y_m7a 0.0
set y_mt -10.0
set y_m7b -20.0
set y_pair -34.0
set x_pgate -38.5
set x_tail 38.5
set x_vdd 39.5
set x_out 43.0
set x_edge -43.5

foreach {name y drain} [list M7A $y_m7a out MT $y_mt tail M7B $y_m7b out] {
    put $unit_def $name 0 $y
    set yb [expr {$y - $unit_w / 2.0 - 0.32}]
    rect metal1 [expr {$x_pgate - 0.15}] [expr {$yb - 0.115}] [expr {[gate_x 0 $unit_l $unit_nf 5] + $unit_l / 2.0 - 0.02}] [expr {$yb + 0.115}]
    set y_vdd [expr {$y - 1.5}]
    set y_drain [expr {$y + 1.5}]
    for {set k 0} {$k <= $unit_nf} {incr k} {
        set xs [strip_x 0 $unit_l $unit_nf $k]
        if {$k % 2} { via1 $xs $y_drain } else { via1 $xs $y_vdd }
    }
    set x0 [expr {[strip_x 0 $unit_l $unit_nf 0] - 0.2}]
    hwire metal2 $y_vdd $x0 [expr {$x_vdd + 0.2}]
    via1 $x_vdd $y_vdd
    set x1 [expr {$drain eq "out" ? $x_out : $x_tail}]
    hwire metal2 $y_drain [expr {[strip_x 0 $unit_l $unit_nf 1] - 0.2}] [expr {$x1 + 0.2}]
    via1 $x1 $y_drain
}
set y_pgate_bar [expr {$y_m7b - $unit_w / 2.0 - 0.32}]
vwire metal1 $x_pgate [expr {$y_m7a - $unit_w / 2.0 - 0.32}] $y_pgate_bar
set y_pgate_port [expr {$y_mt - $unit_w / 2.0 - 0.32}]
via1 $x_pgate $y_pgate_port
hwire metal2 $y_pgate_port $x_edge $x_pgate

# INPUT PAIR
# Quarters of M1 (A) and M2 (B) in the order A B B A A B B A, so both share one centroid,
# with a dummy at each end. Sources on the left strips, drains on the right.
set pair_pitch 7.5
set pair_order {D A B B A A B B A D}
set pair_sd [expr {$pair_l / 2.0 + 0.145}]
set y_pvdd [expr {$y_pair - 4.5}]
set y_ptail [expr {$y_pair - 1.5}]
set y_pdl [expr {$y_pair + 1.5}]
set y_px [expr {$y_pair + 4.5}]
set y_fb [expr {$y_pair + $pair_w / 2.0 + 0.32}]
set y_in [expr {$y_pair - $pair_w / 2.0 - 0.32}]
set count_a 0
set count_b 0
set count_d 0
for {set k 0} {$k < 10} {incr k} {
    set x [expr {($k - 4.5) * $pair_pitch}]
    set kind [lindex $pair_order $k]
    set xs [expr {$x - $pair_sd}]
    set xd [expr {$x + $pair_sd}]
    switch $kind {
        A {
            put $pair_def M1[string index ABCD $count_a] $x $y_pair
            incr count_a
            via1 $xs $y_ptail
            via1 $xd $y_pdl
            via1 $x $y_fb
        }
        B {
            put $pair_def M2[string index ABCD $count_b] $x $y_pair
            incr count_b
            via1 $xs $y_ptail
            via1 $xd $y_px
            via1 $x $y_in
        }
        D {
            incr count_d
            put $pair_def MPD$count_d $x $y_pair
            via1 $xs $y_pvdd
            via1 $xd $y_pvdd
            rect metal1 [expr {$xs - 0.115}] [expr {$y_fb - 0.115}] [expr {$x + $pair_l / 2.0 - 0.02}] [expr {$y_fb + 0.115}]
            rect metal1 [expr {$xs - 0.115}] [expr {$y_pair + $pair_w / 2.0 - 0.1}] [expr {$xs + 0.115}] [expr {$y_fb}]
        }
    }
}
set x_pair0 [expr {-4.5 * $pair_pitch - $pair_sd - 0.2}]
set x_pair1 [expr {4.5 * $pair_pitch + $pair_sd + 0.2}]
set x_dl -38.5
set x_x -39.5
set x_in -40.5
hwire metal2 $y_pvdd $x_pair0 [expr {$x_vdd + 0.2}]
via1 $x_vdd $y_pvdd
hwire metal2 $y_ptail $x_pair0 [expr {$x_tail + 0.2}]
via1 $x_tail $y_ptail
hwire metal2 $y_pdl [expr {$x_dl - 0.2}] $x_pair1
via1 $x_dl $y_pdl
hwire metal2 $y_px [expr {$x_x - 0.2}] $x_pair1
via1 $x_x $y_px
hwire metal2 $y_fb $x_edge $x_pair1
hwire metal2 $y_in $x_edge $x_pair1
via1 $x_in $y_in

# risers on the right: tail from MT to the pair, vdd from the pair up to the ring
vwire metal1 $x_tail $y_ptail [expr {$y_mt + 1.5}]
set p_top [expr {$y_m7a + $unit_w / 2.0 + 2.0}]
vwire metal1 $x_vdd $y_pvdd $p_top

# PMOS WELL AND TAPS
set p_x0 -42.0
set p_x1 41.0
set p_bottom [expr {$y_in - 1.3}]
rect nwell [expr {$p_x0 - 0.5}] [expr {$p_bottom - 0.5}] [expr {$p_x1 + 0.5}] [expr {$p_top + 0.5}]
tap_ring $p_x0 $p_bottom $p_x1 $p_top nsc nsd top
foreach y [list [expr {$y_m7a - 5.0}] [expr {$y_mt - 5.0}] [expr {$y_m7b - 5.5}]] {
    tap_strip $p_x0 $y $p_x1 $y nsc nsd
}

# NMOS BLOCK
# One substrate ring holds the load resistors, the mirror load, the second-stage driver, the
# off switches, the filter switches and RZ. Strips rise on metal 1 to the upper tracks, and
# gates drop to the lower tracks.
set n_top [expr {$p_bottom - 1.8}]
set y_res [expr {$n_top - $seg_l / 2.0 - 2.05 - 2.0}]
set n_bottom [expr {$y_res - $seg_l / 2.0 - 2.05 - 2.0}]
set n_x0 $p_x0
set n_x1 46.0
set y_dev [expr {$y_res - 3.0}]

set upper {filter vss s3 s4 dl x out in}
set lower {dl x sleep charging filtering}
proc upper_y {net} { expr {$::y_dev + 2.5 + 0.75 * [lsearch $::upper $net]} }
proc lower_y {net} { expr {$::y_dev - 3.0 - 0.75 * [lsearch $::lower $net]} }
array set span {}
proc on_track {level net x} {
    global span
    set y [expr {$level eq "upper" ? [upper_y $net] : [lower_y $net]}]
    via1 $x $y
    set key $level,$net
    if {[info exists span($key)]} {
        lassign $span($key) a b
        set span($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
    return $y
}
proc rise {net x y0} { stub $x $y0 [on_track upper $net $x] }
proc drop {net x y0} { stub $x [on_track lower $net $x] $y0 }

# Strip tops and gate contacts of the topc 0 devices
proc top_of {y w} { expr {$y + $w / 2.0 + 0.155} }
proc gate_of {y w} { expr {$y - $w / 2.0 - 0.12} }

# RS3 AND RS4
# Segments A (RS3) and B (RS4) in the order A B B A A B B A ... between two dummies, so both
# share one centroid. Joined on metal 1: A across the top above the contacts where a B pair
# lies between, B across the bottom below them, and neighbours pad to pad. s3 and s4 leave
# from the bottoms of the first A and B segments and rise over the bodies to their tracks.
set rs_pitch 0.83
set rs_x0 -35.5
set rs_order {D A B B A A B B A A B B A A B B A D}
proc rs_x {p} { expr {$::rs_x0 + $p * $::rs_pitch} }
put $rs_def RS [rs_x 8.5] $y_res
set pad [expr {$seg_l / 2.0 + 1.0}]
set pad_out [expr {$seg_l / 2.0 + 2.05}]
set y_rtop [expr {$y_res + $pad}]
set y_rbot [expr {$y_res - $pad}]
set y_high [expr {$y_res + $pad_out + 0.5}]
set y_low [expr {$y_res - $pad_out - 0.5}]
foreach kind {A B} {
    set segments {}
    for {set p 0} {$p < 18} {incr p} { if {[lindex $rs_order $p] eq $kind} { lappend segments $p } }
    set top 1
    for {set k 0} {$k < [llength $segments] - 1} {incr k} {
        set a [lindex $segments $k]
        set b [lindex $segments [expr {$k + 1}]]
        set y [expr {$top ? $y_rtop : $y_rbot}]
        if {$b == $a + 1} {
            hwire metal1 $y [expr {[rs_x $a] - 0.125}] [expr {[rs_x $b] + 0.125}] 0.23
        } else {
            set yo [expr {$top ? $y_high : $y_low}]
            stub [rs_x $a] $y $yo
            stub [rs_x $b] $y $yo
            hwire metal1 $yo [expr {[rs_x $a] - 0.115}] [expr {[rs_x $b] + 0.115}] 0.23
        }
        set top [expr {!$top}]
    }
    set last($kind) [lindex $segments end]
}
rise s3 [rs_x 1] $y_rbot
rise s4 [rs_x 2] $y_rbot
foreach p {0 17} {
    rect metal1 [expr {[rs_x $p] - 0.125}] $n_bottom [expr {[rs_x $p] + 0.125}] [expr {$y_res + $pad_out}]
}
foreach p [list $last(A) $last(B)] { rect metal1 [expr {[rs_x $p] - 0.125}] $n_bottom [expr {[rs_x $p] + 0.125}] $y_rbot }
on_track upper vss [rs_x 17]

# FILTER SWITCHES
# MFI and MFO sit side by side, and the capacitor lands on the filter track between them.
set x_mfi -18.5
set x_mfo -16.0
set fsw_sd [expr {$fsw_l / 2.0 + 0.145}]
put $fsw_def MFI $x_mfi $y_dev
put $fsw_def MFO $x_mfo $y_dev
set top [top_of $y_dev $fsw_w]
set g [gate_of $y_dev $fsw_w]
rise in [expr {$x_mfi - $fsw_sd}] $top
rise filter [expr {$x_mfi + $fsw_sd}] $top
rise filter [expr {$x_mfo - $fsw_sd}] $top
rise out [expr {$x_mfo + $fsw_sd}] $top
drop filtering $x_mfi $g
drop charging $x_mfo $g

# MIRROR LOAD
# Halves of M3 (A) and M4 (B) in the order A B B A between two dummies, with every gate on
# one bar. Sources on the left strips, drains on the right.
set load_pitch 3.2
set load_sd [expr {$load_l / 2.0 + 0.145}]
set load_x0 -11.0
set top [top_of $y_dev $load_w]
set g [gate_of $y_dev $load_w]
set names {MLD1 M3A M4A M4B M3B MLD2}
for {set k 0} {$k < 6} {incr k} {
    set x [expr {$load_x0 + $k * $load_pitch}]
    set name [lindex $names $k]
    put $load_def $name $x $y_dev
    set xs [expr {$x - $load_sd}]
    set xd [expr {$x + $load_sd}]
    switch -glob $name {
        MLD* {
            rise vss $xs $top
            rise vss $xd $top
            rect metal1 [expr {$xs - 0.115}] [expr {$g - 0.115}] [expr {$x + $load_l / 2.0 - 0.02}] [expr {$g + 0.115}]
            rect metal1 [expr {$xs - 0.115}] $g [expr {$xs + 0.115}] [expr {$y_dev - $load_w / 2.0 + 0.3}]
        }
        M3* { rise s3 $xs $top; rise dl $xd $top }
        M4* { rise s4 $xs $top; rise x $xd $top }
    }
}
set xa [expr {$load_x0 + $load_pitch - $load_l / 2.0 + 0.02}]
set xb [expr {$load_x0 + 4 * $load_pitch + $load_l / 2.0 - 0.02}]
rect metal1 $xa [expr {$g - 0.115}] $xb [expr {$g + 0.115}]
drop dl [expr {$load_x0 + 2.5 * $load_pitch}] $g

# SECOND STAGE, OFF SWITCHES AND RZ
# Under the Miller capacitor: M6, MSX and MSO, and RZ between x and the capacitor's top plate.
set x_m6 22.0
put $m6_def M6 $x_m6 $y_dev
set top [top_of $y_dev $m6_w]
set g [gate_of $y_dev $m6_w]
for {set k 0} {$k <= $m6_nf} {incr k} {
    set xs [strip_x $x_m6 $m6_l $m6_nf $k]
    if {$k % 2} { rise out $xs $top } else { rise vss $xs $top }
}
rect metal1 [expr {[gate_x $x_m6 $m6_l $m6_nf 0] - $m6_l / 2.0 + 0.02}] [expr {$g - 0.115}] \
    [expr {[gate_x $x_m6 $m6_l $m6_nf [expr {$m6_nf - 1}]] + $m6_l / 2.0 - 0.02}] [expr {$g + 0.115}]
drop x $x_m6 $g

set sw_sd [expr {$sw_l / 2.0 + 0.145}]
set top [top_of $y_dev $sw_w]
set g [gate_of $y_dev $sw_w]
foreach {name x drain} {MSX 35.0 x MSO 37.5 out} {
    put $sw_def $name $x $y_dev
    rise $drain [expr {$x - $sw_sd}] $top
    rise vss [expr {$x + $sw_sd}] $top
    drop sleep $x $g
}

# RZ in two segments joined at the bottom, x on the top of the first and the capacitor
# on the top of the second
set x_rz 40.5
set y_rz $y_res
put $rz_def RZ $x_rz $y_rz
set rz_pad [expr {$rz_l / 2.0 + 1.0}]
set x_rz0 [expr {$x_rz - 0.415}]
set x_rz1 [expr {$x_rz + 0.415}]
hwire metal1 [expr {$y_rz - $rz_pad}] [expr {$x_rz0 - 0.125}] [expr {$x_rz1 + 0.125}] 0.23
rise x $x_rz0 [expr {$y_rz + $rz_pad}]

# out riser from the M7 drain tracks down to its track
vwire metal1 $x_out [upper_y out] [expr {$y_m7a + 1.5}]
on_track upper out $x_out
via1 $x_out [expr {$y_m7b + 1.5}]

# dl, x and in risers from the pair down to their tracks
vwire metal1 $x_dl [lower_y dl] $y_pdl
vwire metal1 $x_x [lower_y x] $y_px
vwire metal1 $x_in [upper_y in] $y_in
on_track upper dl $x_dl
on_track lower dl $x_dl
on_track upper x $x_x
on_track lower x $x_x
on_track upper in $x_in

# NMOS RING
tap_ring $n_x0 $n_bottom $n_x1 $n_top psc psd bottom

# CAPACITORS
# CF over the input side and CC over the output side, both flush with the top of the PMOS
# ring. The generator puts capm 0.73 um left of the origin, and each bottom plate reaches
# 0.2 um past capm on three sides and 1.66 um on the right. capm keeps 1.34 um from the
# other capacitor's plate.
set cf_x [expr {$p_x0 + 0.2 + 0.73 + $cf_side / 2.0}]
set cf_y [expr {$p_top - 0.2 - $cf_side / 2.0}]
put $cf_def CF $cf_x $cf_y
set cc_x [expr {$cf_x + $cf_side / 2.0 + 1.66 + 1.4 + $cc_side / 2.0}]
set cc_y [expr {$p_top - 0.2 - $cc_side / 2.0}]
put $cc_def CC $cc_x $cc_y
set cf_bottom [expr {$cf_y - $cf_side / 2.0}]
set cc_bottom [expr {$cc_y - $cc_side / 2.0}]

# CF top plate (filter) down to the filter track, which is the lowest so that its landing
# keeps 1.34 um from capm, and bottom plate (vss) down to its track
set x_fstack [expr {$x_mfi + $fsw_sd + 1.2}]
set y_fstack [upper_y filter]
rect metal4 [expr {$x_fstack - 0.5}] [expr {$y_fstack - 0.3}] [expr {$x_fstack + 0.5}] [expr {$cf_bottom + 0.5}]
via3 $x_fstack $y_fstack
rect metal3 [expr {$x_fstack - 0.3}] [expr {$y_fstack - 0.3}] [expr {$x_fstack + 0.3}] [expr {$y_fstack + 0.3}]
via2 $x_fstack $y_fstack
set x_cfvss -31.0
rect metal3 [expr {$x_cfvss - 0.5}] [expr {[upper_y vss] - 0.3}] [expr {$x_cfvss + 0.5}] [expr {$cf_bottom - 0.1}]
via2 $x_cfvss [upper_y vss]
set span(upper,vss) [list [expr {min($x_cfvss, [lindex $span(upper,vss) 0])}] [lindex $span(upper,vss) 1]]

# CC bottom plate (out) down to the out riser, top plate (cz) down to RZ
set y_ostack [expr {$cc_bottom - 3.0}]
rect metal3 [expr {$x_out - 0.5}] [expr {$y_ostack - 0.3}] [expr {$x_out + 0.5}] [expr {$cc_bottom - 0.1}]
via2 $x_out $y_ostack
via1 $x_out $y_ostack
set y_zstack [expr {$y_rz + $rz_pad}]
rect metal4 [expr {$x_rz1 - 0.5}] [expr {$y_zstack - 0.3}] [expr {$x_rz1 + 0.5}] [expr {$cc_bottom + 0.5}]
via3 $x_rz1 $y_zstack
rect metal3 [expr {$x_rz1 - 0.3}] [expr {$y_zstack - 0.3}] [expr {$x_rz1 + 0.3}] [expr {$y_zstack + 0.3}]
via2 $x_rz1 $y_zstack
via1 $x_rz1 $y_zstack

# TRACKS
foreach net {sleep charging filtering} { set span(lower,$net) [list $x_edge [lindex $span(lower,$net) 1]] }
foreach key [array names span] {
    lassign [split $key ,] level net
    lassign $span($key) xa xb
    set y [expr {$level eq "upper" ? [upper_y $net] : [lower_y $net]}]
    hwire metal2 $y [expr {$xa - 0.2}] [expr {$xb + 0.2}]
}

# out leaves at the right edge
set y_out_port [expr {$y_mt + 4.5}]
set x_right [expr {$cc_x - 0.73 + $cc_side / 2.0 + 1.66}]
via1 $x_out $y_out_port
hwire metal2 $y_out_port $x_out $x_right

# NET NAMES
label_on tail metal1 $x_tail [expr {$y_mt - 5.0}]
label_on dl metal1 $x_dl [expr {$y_pair - 6.0}]
label_on x metal1 $x_x [expr {$y_pair - 6.0}]
label_on filter metal2 [expr {$x_fstack + 0.6}] $y_fstack
label_on cz metal1 $x_rz1 [expr {$y_zstack - 1.0}]
label_on s3 metal1 [rs_x 1] [expr {$y_rbot + 2.0}]
label_on s4 metal1 [rs_x 2] [expr {$y_rbot + 2.0}]

# PORTS
port_label vdd metal1 [expr {$p_x0 + 2.0}] $p_top 1
port_label vss metal1 [expr {$n_x0 + 2.0}] $n_bottom 2
port_label pgate metal2 [expr {$x_edge + 0.2}] $y_pgate_port 3
port_label in metal2 [expr {$x_edge + 0.2}] $y_in 4
port_label fb metal2 [expr {$x_edge + 0.2}] $y_fb 5
port_label out metal2 [expr {$x_right - 0.2}] $y_out_port 6
port_label sleep metal2 [expr {$x_edge + 0.2}] [lower_y sleep] 7
port_label charging metal2 [expr {$x_edge + 0.2}] [lower_y charging] 8
port_label filtering metal2 [expr {$x_edge + 0.2}] [lower_y filtering] 9

finish_cell hueptat_buf_ptat
