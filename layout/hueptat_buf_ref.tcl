source [file join [file dirname [info script]] primitives.tcl]

# DEVICE SIZES
set pair_w 8;    set pair_l 2        ;# M1, M2 each drawn as two W = 8 halves
set load_w 16;   set load_l 4        ;# M3, M4 each drawn as two W = 16 halves
set bias_w 2;    set bias_l 4        ;# MN, MT and M7 fingers, one W = 2 L = 4 unit each
set drv_w 4;     set drv_l 2;   set drv_nf 16    ;# M6
set mb_w 6;      set mb_l 12         ;# MB, one mirror unit
set sw_w 0.42;   set sw_l 0.5        ;# MSX, MSN, MSO
set tgp_w 4;     set tgn_w 2;   set tg_l 0.35    ;# filter transmission gates
set rz_l 55                          ;# RZ, res_high_po 0.35
set cc_side 30;  set cf_side 45

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt

start_cell hueptat_buf_ref

# HELPERS
# A ring side carried on metal 1, for rings whose tap_ring wire is on another side.
proc ring_side {x y0 y1} {
    setbox [expr {$x - 0.085}] [expr {$y0 + 0.3}] [expr {$x + 0.085}] [expr {$y1 - 0.3}]
    sky130::mcon_draw
    vwire metal1 $x [expr {$y0 - 0.085}] [expr {$y1 + 0.085}]
}

proc stack {x y} { via1 $x $y; via2 $x $y }

# Unused gate contacts of the L = 0.35 devices are below the metal-1 minimum area, so each
# is extended away from its channel.
proc widen_contact {x y side} {
    if {$side > 0} {
        rect metal1 [expr {$x - 0.155}] [expr {$y - 0.115}] [expr {$x + 0.155}] [expr {$y + 0.27}]
    } else {
        rect metal1 [expr {$x - 0.155}] [expr {$y - 0.27}] [expr {$x + 0.155}] [expr {$y + 0.115}]
    }
}

# FLOORPLAN
set x_ring1 91.5
set n_top 23.8
set p_bot 25.3
set p_top 52.3

# channel tracks on metal 3, between the two capacitors
set ch_dl 55.2
set ch_nb 56.0
set ch_cz 56.8
set ch_x 58.4
set ch_out 59.2

# left channel on metal 3, clear of the filter capacitor
set lc_in 2.0
set lc_filtering 3.4
set lc_charging 4.2
set lc_filter 5.5

# INPUT PAIR
# One row M2A M1A M1B M2B with a dummy at each end. The tail sits on the outer strips of
# the M1 halves and the inner strips of the M2 halves, so both sides see the same strips.
set yp 10.0
set pair_pitch 3.6
set pair_def [device $nfet w $pair_w l $pair_l nf 1 guard 0]
set pair_sd [expr {($pair_l + 0.29) / 2.0}]
set y_in  [bar_y $yp $pair_w -1]
set y_fb  [bar_y $yp $pair_w 1]
set y_pvss 7.0
set y_tail 8.5
set y_x 10.0
set y_dl 10.9
set pair_nets {
    MPD1 vss  vss
    M2A  dl   tail
    M1A  tail x
    M1B  x    tail
    M2B  tail dl
    MPD2 vss  vss
}
set track_of [dict create vss $y_pvss tail $y_tail x $y_x dl $y_dl]
set k 0
foreach {name left right} $pair_nets {
    set x [expr {11.0 + $k * $pair_pitch}]
    set pair_x($name) $x
    incr k
    put $pair_def $name $x $yp
    via1 [expr {$x - $pair_sd}] [dict get $track_of $left]
    via1 [expr {$x + $pair_sd}] [dict get $track_of $right]
    switch -glob $name {
        MPD* { gate_bar $x $yp $pair_w $pair_l 1 -1 0 }
        M1*  { gate_bar $x $yp $pair_w $pair_l 1 -1; via1 $x $y_in }
        M2*  { gate_bar $x $yp $pair_w $pair_l 1 1;  via1 $x $y_fb }
    }
}
hwire metal2 $y_in 0.3 $pair_x(M1B)
hwire metal2 $y_fb 0.3 $pair_x(M2B)
hwire metal2 $y_pvss -0.15 [expr {$pair_x(MPD2) + $pair_sd + 0.15}]
hwire metal2 $y_x [expr {$pair_x(M1A) + $pair_sd - 0.15}] [expr {$ch_x + 0.15}]
hwire metal2 $y_dl [expr {$pair_x(M2A) - $pair_sd - 0.15}] [expr {$ch_dl + 0.15}]
via2 $ch_x $y_x
via2 $ch_dl $y_dl

# BIAS ROWS
# M7 in two rows of eleven fingers around the tail's row, and MN with the off switches in
# a fourth row. Every row ends in a one-finger dummy on vss.
set bias_pitch [expr {$bias_l + 0.29}]
set row_x 61.0
set dummy_off [expr {11 / 2.0 * $bias_pitch + $bias_pitch / 2.0 + 1.0}]
set bias_def [device $nfet w $bias_w l $bias_l nf 11 guard 0]
set bias_dummy [device $nfet w $bias_w l $bias_l nf 1 guard 0]
set mn_def [device $nfet w $bias_w l $bias_l nf 2 guard 0]

proc bias_dummy {name x y} {
    global bias_dummy bias_w bias_l
    put $bias_dummy $name $x $y
    gate_bar $x $y $bias_w $bias_l 1 -1 0
    via1 [strip_x $x $bias_l 1 0] [expr {$y - 0.5}]
    via1 [strip_x $x $bias_l 1 1] [expr {$y - 0.5}]
}

set rows {M7A 3.0 out MT 8.0 tail M7B 13.0 out}
foreach {name yr net} $rows {
    put $bias_def $name $row_x $yr
    gate_bar $row_x $yr $bias_w $bias_l 11 -1
    for {set s 0} {$s <= 11} {incr s} {
        set y [expr {$s % 2 ? $yr + 0.5 : $yr - 0.5}]
        via1 [strip_x $row_x $bias_l 11 $s] $y
    }
    bias_dummy ${name}D1 [expr {$row_x - $dummy_off}] $yr
    bias_dummy ${name}D2 [expr {$row_x + $dummy_off}] $yr
    hwire metal2 [expr {$yr - 0.5}] [expr {$row_x - $dummy_off - 2.3}] $x_ring1
    set yb [bar_y $yr $bias_w -1]
    set xg [gate_x $row_x $bias_l 11 4]
    via1 $xg $yb
    hwire metal2 $yb [expr {$ch_nb - 0.15}] [expr {$xg + 0.15}]
    via2 $ch_nb $yb
    set xa [strip_x $row_x $bias_l 11 1]
    set xb [strip_x $row_x $bias_l 11 11]
    if {$net eq "out"} {
        hwire metal2 [expr {$yr + 0.5}] [expr {$xa - 0.15}] [expr {$xb + 0.15}] 0.42
        via2 $ch_out [expr {$yr + 0.5}]
    } else {
        hwire metal2 $y_tail [expr {$pair_x(M2A) + $pair_sd - 0.15}] [expr {$xb + 0.15}]
    }
}

# MN, diode connected, and the off switches MSN and MSO
set y4 18.0
set mn_x 42.0
put $mn_def MN $mn_x $y4
gate_bar $mn_x $y4 $bias_w $bias_l 2 -1 1
foreach s {0 2} { via1 [strip_x $mn_x $bias_l 2 $s] [expr {$y4 - 0.5}] }
set yb [bar_y $y4 $bias_w -1]
via1 $mn_x $yb
hwire metal2 $yb [expr {$mn_x - 0.15}] [expr {$ch_nb + 0.15}]
via2 $ch_nb $yb
set mn_dummy [expr {2 * $bias_pitch / 2.0 + $bias_pitch / 2.0 + 1.0}]
bias_dummy MND1 [expr {$mn_x - $mn_dummy}] $y4
bias_dummy MND2 [expr {$mn_x + $mn_dummy}] $y4
hwire metal2 [expr {$y4 - 0.5}] [expr {$mn_x - $mn_dummy - 2.3}] $x_ring1

set sw_def [device $nfet w $sw_w l $sw_l nf 1 guard 0]
set sw_sd [expr {$sw_l / 2.0 + 0.145}]
set y_sleep 19.2
foreach {name x net y_net ch} [list MSN 64.0 nb 18.9 $ch_nb MSO 68.0 out 19.7 $ch_out] {
    put $sw_def $name $x $y4
    via1 [expr {$x - $sw_sd}] $y4
    vwire metal2 [expr {$x - $sw_sd}] [expr {$y4 - 0.5}] $y4
    via1 [expr {$x + $sw_sd}] $y4
    vwire metal2 [expr {$x + $sw_sd}] $y4 $y_net
    hwire metal2 $y_net [expr {$ch - 0.15}] [expr {$x + $sw_sd + 0.15}]
    via2 $ch $y_net
    vwire metal1 $x [bar_y $y4 $sw_w 1] $y_sleep 0.23
}
hwire metal1 $y_sleep 63.885 89.2
via1 89.0 $y_sleep
hwire metal2 $y_sleep 89.0 $x_ring1

# ZERO RESISTOR
# One segment above the bias rows, turned to run along them. Its left end (cz) reaches the
# Miller capacitor's top plate through the channel, its right end goes to x.
set rz_def [device sky130_fd_pr__res_high_po_0p35 l $rz_l guard 0]
set y_rz 21.5
box position [on_grid $row_x]um [on_grid $y_rz]um
getcell $rz_def 90 child 0 0
identify RZ
select clear
set rz_end 28.485
set x_cz [expr {$row_x - $rz_end}]
set x_rx [expr {$row_x + $rz_end}]
via1 $x_cz $y_rz
via1 $x_rx $y_rz
hwire metal2 $y_rz [expr {$x_cz - 0.15}] [expr {$ch_cz + 0.15}]
hwire metal2 $y_rz [expr {$ch_x - 0.15}] [expr {$x_rx + 0.15}]
via2 $ch_x $y_rz
via2 $ch_cz $y_rz
rect metal3 [expr {$ch_cz - 0.25}] [expr {$y_rz - 0.3}] [expr {$ch_cz + 0.25}] [expr {$y_rz + 0.3}]
via3 $ch_cz $y_rz

# FILTER SWITCHES
# A column on each side of the filter strips: MFIN and MFI between in and filter, MFON and
# MFO between filter and out.
set tgn_def [device $nfet w $tgn_w l $tg_l nf 1 guard 0]
set tgp_def [device $pfet w $tgp_w l $tg_l nf 1 guard 0]
set tg_sd [expr {$tg_l / 2.0 + 0.145}]
set xa 10.0
set xb 14.0
set yn 19.5
set yq 29.0
put $tgn_def MFIN $xa $yn
put $tgn_def MFON $xb $yn
put $tgp_def MFI $xa $yq
put $tgp_def MFO $xb $yq
foreach x [list [expr {$xa - $tg_sd}] [expr {$xa + $tg_sd}] [expr {$xb - $tg_sd}] [expr {$xb + $tg_sd}]] {
    via1 $x $yn
    via1 $x $yq
    vwire metal2 $x $yn $yq
}
# filter strips joined, and up to the capacitor's top plate past its left edge
set y_filter 24.8
hwire metal2 $y_filter [expr {$xa + $tg_sd}] [expr {$xb - $tg_sd}]
via1 [expr {$xa + $tg_sd}] $y_filter
hwire metal1 $y_filter $lc_filter [expr {$xa + $tg_sd}]
stack $lc_filter $y_filter
rect metal3 [expr {$lc_filter - 0.25}] [expr {$y_filter - 0.3}] [expr {$lc_filter + 0.25}] [expr {$y_filter + 0.3}]
via3 $lc_filter $y_filter
# in to the left channel, out across to the channel
hwire metal2 24.0 $lc_in [expr {$xa - $tg_sd}]
via2 $lc_in 24.0
vwire metal3 $lc_in 5.7 24.0
via2 $lc_in 5.7
set y_tg_out 22.8
hwire metal2 $y_tg_out [expr {$xb + $tg_sd - 0.15}] [expr {$ch_out + 0.15}]
via2 $ch_out $y_tg_out

# gates: filtering on MFIN and MFO, charging on MFI and MFON, each by the left channel
set gn_bot [bar_y $yn $tgn_w -1]
set gn_top [bar_y $yn $tgn_w 1]
set gp_bot [bar_y $yq $tgp_w -1]
set gp_top [bar_y $yq $tgp_w 1]
foreach {x y0 y1 track} [list $xa $gn_bot 17.0 $lc_filtering $xb $gn_bot 17.8 $lc_charging \
        $xb $gp_top 31.8 $lc_filtering $xa $gp_top 32.6 $lc_charging] {
    vwire metal1 $x $y0 $y1 0.23
    via1 $x $y1
    hwire metal2 $y1 [expr {$track - 0.15}] [expr {$x + 0.15}]
    via2 $track $y1
}
widen_contact $xa $gn_top 1
widen_contact $xb $gn_top 1
widen_contact $xa $gp_bot -1
widen_contact $xb $gp_bot -1
vwire metal3 $lc_filtering 0.0 31.8
vwire metal3 $lc_charging 0.0 32.6

# DRIVER, BIAS UNIT AND PULL-UP
set y6 29.0
set drv_x 62.5
set drv_def [device $pfet_lvt w $drv_w l $drv_l nf $drv_nf guard 0]
put $drv_def M6 $drv_x $y6
gate_bar $drv_x $y6 $drv_w $drv_l $drv_nf -1
set y_vdd6 28.0
set y_out6 30.0
for {set s 0} {$s <= $drv_nf} {incr s} {
    via1 [strip_x $drv_x $drv_l $drv_nf $s] [expr {$s % 2 ? $y_out6 : $y_vdd6}]
}
hwire metal2 $y_out6 [expr {[strip_x $drv_x $drv_l $drv_nf 1] - 0.15}] [expr {[strip_x $drv_x $drv_l $drv_nf 15] + 0.15}]
via2 $ch_out $y_out6
set yb [bar_y $y6 $drv_w -1]
set xg [gate_x $drv_x $drv_l $drv_nf 6]
via1 $xg $yb
hwire metal2 $yb [expr {$ch_x - 0.15}] [expr {$xg + 0.15}]
via2 $ch_x $yb

# MB: source on the vdd track, drain on metal 2 to the nb track, gate to the pgate port
set mb_x 25.5
set mb_y 30.0
set mb_def [device $pfet_lvt w $mb_w l $mb_l nf 1 guard 0]
put $mb_def MB $mb_x $mb_y
set mb_sd [expr {($mb_l + 0.29) / 2.0}]
via1 [expr {$mb_x - $mb_sd}] $y_vdd6
set y_mbnb 31.5
via1 [expr {$mb_x + $mb_sd}] $y_mbnb
hwire metal2 $y_mbnb [expr {$mb_x + $mb_sd - 0.15}] [expr {$ch_nb + 0.15}]
via2 $ch_nb $y_mbnb
set y_pgate [bar_y $mb_y $mb_w 1]
gate_bar $mb_x $mb_y $mb_w $mb_l 1 1
via1 $mb_x $y_pgate
hwire metal2 $y_pgate 0.3 $mb_x
hwire metal2 $y_vdd6 [expr {$mb_x - $mb_sd - 0.15}] $x_ring1

# MSX pulls x to vdd
set msx_x 86.0
set msx_def [device $pfet w $sw_w l $sw_l nf 1 guard 0]
put $msx_def MSX $msx_x $y6
via1 [expr {$msx_x - $sw_sd}] $y6
vwire metal2 [expr {$msx_x - $sw_sd}] $y_vdd6 $y6
via1 [expr {$msx_x + $sw_sd}] $y6
set y_msx 30.8
vwire metal2 [expr {$msx_x + $sw_sd}] $y6 $y_msx
hwire metal2 $y_msx [expr {$ch_x - 0.15}] [expr {$msx_x + $sw_sd + 0.15}]
via2 $ch_x $y_msx
set y_awake 31.6
vwire metal1 $msx_x [bar_y $y6 $sw_w 1] $y_awake 0.23
via1 $msx_x $y_awake
hwire metal2 $y_awake $msx_x $x_ring1

# MIRROR LOAD
# One row M3A M4A M4B M3B with a dummy at each end. One gate bar runs under the four
# halves, and the M3 drains are tied to it.
set yl 42.5
set load_pitch 5.6
set load_def [device $pfet_lvt w $load_w l $load_l nf 1 guard 0]
set load_sd [expr {($load_l + 0.29) / 2.0}]
set y_lvdd [expr {$yl - 4.0}]
set y_lx [expr {$yl + 4.0}]
set y_ldl [bar_y $yl $load_w -1]
set load_nets {
    MLD1 vdd vdd
    M3A  vdd dl
    M4A  x   vdd
    M4B  vdd x
    M3B  dl  vdd
    MLD2 vdd vdd
}
set k 0
foreach {name left right} $load_nets {
    set x [expr {20.0 + $k * $load_pitch}]
    set load_x($name) $x
    incr k
    put $load_def $name $x $yl
    foreach side {-1 1} net [list $left $right] {
        set xs [expr {$x + $side * $load_sd}]
        if {$net eq "vdd"} { via1 $xs $y_lvdd }
        if {$net eq "x"} { via1 $xs $y_lx }
    }
    switch -glob $name {
        MLD* { gate_bar $x $yl $load_w $load_l 1 -1 0 }
        M3A  { gate_bar $x $yl $load_w $load_l 1 -1 1 }
        M3B  { gate_bar $x $yl $load_w $load_l 1 -1 0 }
        M4*  { gate_bar $x $yl $load_w $load_l 1 -1 }
    }
}
hwire metal1 $y_ldl $load_x(M3A) $load_x(M3B) 0.275
via1 $load_x(M3A) $y_ldl
hwire metal2 $y_ldl $load_x(M3A) [expr {$ch_dl + 0.15}]
via2 $ch_dl $y_ldl
hwire metal2 $y_lvdd [expr {$load_x(MLD1) - $load_sd - 0.15}] $x_ring1
hwire metal2 $y_lx [expr {$load_x(M4A) - $load_sd - 0.15}] [expr {$ch_x + 0.15}]
via2 $ch_x $y_lx

# CHANNEL
vwire metal3 $ch_dl $y_dl $y_ldl
vwire metal3 $ch_nb 1.5 $y_mbnb
vwire metal3 $ch_x $y_x $y_lx
vwire metal3 $ch_out 3.5 [expr {$p_top + 0.5}]

# WELL AND TAPS
# The substrate ring is tied to vss along the bottom and both sides, the n-well ring to vdd
# along the top and the right side.
tap_ring 0 0 $x_ring1 $n_top psc psd bottom
ring_side 0 0 $n_top
ring_side $x_ring1 0 $n_top
foreach y [list $y_pvss] { via1 0 $y }
foreach y {2.5 7.5 12.5 17.5} { via1 $x_ring1 $y }
rect nwell -0.5 [expr {$p_bot - 0.5}] [expr {$x_ring1 + 0.5}] [expr {$p_top + 0.5}]
tap_ring 0 $p_bot $x_ring1 $p_top nsc nsd top
ring_side $x_ring1 $p_bot $p_top
foreach y [list $y_vdd6 $y_lvdd] { via1 $x_ring1 $y }

# CAPACITORS
# CF over the input side with its bottom plate on vss, CC over the second stage with its
# bottom plate on out. Both top plates leave on metal 4 into a channel.
set cf_x [expr {8.5 + $cf_side / 2.0}]
set cf_y [expr {2.0 + $cf_side / 2.0}]
place CF sky130_fd_pr__cap_mim_m3_1 $cf_x $cf_y w $cf_side l $cf_side wmax 0 lmax 0
set cc_x [expr {61.5 + $cc_side / 2.0}]
set cc_y [expr {19.5 + $cc_side / 2.0}]
place CC sky130_fd_pr__cap_mim_m3_1 $cc_x $cc_y w $cc_side l $cc_side

rect metal4 [expr {$lc_filter - 0.3}] [expr {$y_filter - 0.3}] 10.0 [expr {$y_filter + 0.3}]
rect metal4 [expr {$ch_cz - 0.3}] [expr {$y_rz - 0.3}] 63.0 [expr {$y_rz + 0.3}]

# CF's bottom plate down to the vss ring, CC's across to the out track
rect metal3 29.7 -0.3 30.3 2.2
stack 30.0 0.0
rect metal3 [expr {$ch_out - 0.15}] 32.7 61.0 33.3

# PORTS
port_label vdd metal1 5.0 $p_top 1
port_label vss metal1 5.0 0 2
port_label pgate metal2 0.5 $y_pgate 3
port_label in metal2 0.5 $y_in 4
port_label fb metal2 0.5 $y_fb 5
port_label out metal3 $ch_out $p_top 6
port_label awake metal2 [expr {$x_ring1 - 0.5}] $y_awake 7
port_label sleep metal2 [expr {$x_ring1 - 0.5}] $y_sleep 8
port_label charging metal3 $lc_charging 0.3 9
port_label filtering metal3 $lc_filtering 0.3 10

finish_cell hueptat_buf_ref
