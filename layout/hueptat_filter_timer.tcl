source [file join [file dirname [info script]] primitives.tcl]

# DEVICE SIZES
set seg_l 20;        set seg_pitch 1.17    ;# res_high_po 0.69 segment, as in the branches
set row_segments 100                       ;# RT is two rows of 100 in series
set row_pitch 29.5                         ;# rows sit under the MIM, which sets the height
set cap_side 56                            ;# CT
set hold_w 0.42;     set hold_l 1          ;# MH1N, MH1P
set mwp_w 1;         set mwp_l 0.5
set mwr_w 2;         set mwr_l 0.5
set mi1p_w 1;        set mi1p_l 1
set mi1n_w 0.42;     set mi1n_l 4
set mwf_w 0.42;      set mwf_l 4
set inv2_w 0.42;     set inv2_l 1          ;# MI2P, MI2N

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt

start_cell hueptat_filter_timer

# square via pads
via_pads 1 0.32 0.32
via_pads 2 0.4 0.5
via_pads 3 0.5 0.4

# LOGIC
# The PMOS column sits at the left edge on its vdd spine, the NMOS column beside it on its
# vss spine. Each row pairs the devices that share a gate net.
set px0 0.0
set nx0 7.2
proc px {l} { expr {$::px0 + [ring_x $l]} }
proc nx {l} { expr {$::nx0 + [ring_x $l]} }

set r_bottom [expr {-$seg_l / 2.0 - 2.13 - 2.0}]
set y1 -11.0
set y2 -6.5
set y3 -1.5
set y4 2.5
set y5 6.0

place MH1P $pfet [px $hold_l] $y1 w $hold_w l $hold_l viagl 100
place MH1N $nfet [nx $hold_l] $y1 w $hold_w l $hold_l viagl 100
place MWP $pfet [px $mwp_l] $y2 w $mwp_w l $mwp_l viagl 100
place MWR $nfet [nx $mwr_l] $y2 w $mwr_w l $mwr_l viagl 100
place MI1P $pfet_lvt [px $mi1p_l] $y3 w $mi1p_w l $mi1p_l viagl 100
place MI1N $nfet [nx $mi1n_l] $y3 w $mi1n_w l $mi1n_l viagl 100
place MI2P $pfet [px $inv2_l] $y4 w $inv2_w l $inv2_l viagl 100
place MI2N $nfet [nx $inv2_l] $y4 w $inv2_w l $inv2_l viagl 100
place MWF $pfet [px $mwf_l] $y5 w $mwf_w l $mwf_l viagl 100

set pmos [list $y1 $hold_w $hold_l $y2 $mwp_w $mwp_l $y3 $mi1p_w $mi1p_l $y4 $inv2_w $inv2_l $y5 $mwf_w $mwf_l]
set nmos [list $y1 $hold_w $hold_l $y2 $mwr_w $mwr_l $y3 $mi1n_w $mi1n_l $y4 $inv2_w $inv2_l]
foreach {y w l} $pmos { tie_left [px $l] $y $l }
foreach {y w l} $nmos { tie_left [nx $l] $y $l }

rect nwell [expr {$px0-0.18}] [expr {$y1-[ring_p $hold_w]-0.18}] \
    [expr {$px0+2*[ring_x $mwf_l]+0.18}] [expr {$y5+[ring_p $mwf_w]+0.18}]

# ring spines: vdd on the left edge, vss down to the rail
rect m1 [expr {$px0-0.03}] [expr {$y1-[ring_p $hold_w]+0.11}] [expr {$px0+0.2}] [expr {$y5+[ring_p $mwf_w]-0.11}]
rect m1 [expr {$nx0-0.03}] [expr {$r_bottom-0.15}] [expr {$nx0+0.2}] [expr {$y4+[ring_n $inv2_w]-0.11}]

# gate wires above the rings
foreach {y w l} $pmos { set gp($y) [expr {$y + [ring_p $w] + 0.45}] }
set gp($y2) [expr {$y2 + [ring_n $mwr_w] + 0.45}]
foreach {y w l} $pmos { gate_via [px $l] $y [expr {$y+[gate_p $w]}] $gp($y) }
foreach {y w l} $nmos { gate_via [nx $l] $y [expr {$y+[gate_n $w]}] $gp($y) }

# drain vias. MWP's rt_0 and MWR's timer leave row 2 at different heights.
set rt0_y [expr {$y2 + 0.2}]
set mwr_y [expr {$y2 - 0.6}]
foreach {y w l} $pmos {
    set dy [expr {$y == $y2 ? $rt0_y : $y}]
    via1 [expr {[px $l]+[sd $l]}] $dy
}
foreach {y w l} $nmos {
    set dy [expr {$y == $y2 ? $mwr_y : $y}]
    via1 [expr {[nx $l]+[sd $l]}] $dy
}

# TRUNKS
# Metal-3 trunks right of the NMOS column. ok, charging and filtering run down to the
# bottom edge, where they are labelled.
set t_ok 14.0
set t_hold 15.0
set t_charging 16.0
set t_filtering 17.0
set t_timer 18.0
set t_rt0 19.0
set y_edge [expr {$r_bottom - 0.5}]

proc to_trunk {xa y trunk} {
    wire m2 0.3 $xa $y $trunk $y
    via2 $trunk $y
}

set pd [list]
foreach {y w l} $pmos { lappend pd [expr {[px $l]+[sd $l]}] }
lassign $pd pd1 pd2 pd3 pd4 pd5

to_trunk [px $hold_l] $gp($y1) $t_ok
to_trunk $pd1 $y1 $t_hold
to_trunk [px $mwp_l] $gp($y2) $t_hold
to_trunk [expr {[nx $mwr_l]+[sd $mwr_l]}] $mwr_y $t_timer
to_trunk $pd2 $rt0_y $t_rt0
to_trunk [px $mi1p_l] $gp($y3) $t_timer
to_trunk $pd3 $y3 $t_charging
to_trunk [px $inv2_l] $gp($y4) $t_charging
to_trunk $pd4 $y4 $t_filtering
to_trunk [px $mwf_l] $gp($y5) $t_charging
to_trunk $pd5 $y5 $t_timer

# RESISTOR STRING
# Row A holds segments 1 to 100 from left to right, row B segments 101 to 200 from right
# to left, so rt_0 and timer both leave at the left end of the gap between the rows.
set ring_x0 21.0
set res_count [expr {$row_segments + 2}]
set res_def [device sky130_fd_pr__res_high_po_0p69 l $seg_l nx $res_count guard 0]
set seg_x0 [expr {$ring_x0 + 2.0}]
proc seg_x {p} { expr {$::seg_x0 + $p * $::seg_pitch} }
set res_xc [expr {[seg_x 0] + ($res_count - 1) / 2.0 * $seg_pitch}]
put $res_def RTA $res_xc 0.0
put $res_def RTB $res_xc $row_pitch

set pad_mid [expr {$seg_l / 2.0 + 1.08}]
set pad_out [expr {$seg_l / 2.0 + 2.13}]
set a_top $pad_mid
set a_bot [expr {-$pad_mid}]
set b_top [expr {$row_pitch + $pad_mid}]
set b_bot [expr {$row_pitch - $pad_mid}]
set r_top [expr {$row_pitch + $pad_out + 2.0}]

proc strap {p y} {
    hwire metal1 $y [expr {[seg_x $p] - 0.295}] [expr {[seg_x [expr {$p + 1}]] + 0.295}]
}
for {set p 1} {$p < $row_segments} {incr p} {
    strap $p [expr {$p % 2 ? $a_bot : $a_top}]
    set k [expr {$row_segments + 1 - $p}]
    strap $p [expr {$k % 2 ? $b_bot : $b_top}]
}

# row A's last segment up to row B's first
vwire metal1 [seg_x $row_segments] $a_top $b_bot 0.59

# dummies, all four ends on the ring
foreach p [list 0 [expr {$res_count - 1}]] {
    vwire metal1 [seg_x $p] $r_bottom [expr {$row_pitch + $pad_out}] 0.59
}

# rt_0 and timer from the trunks to segment 1 of each row
via1 [seg_x 1] $a_top
via2 $t_rt0 $a_top
wire m2 0.3 $t_rt0 $a_top [seg_x 1] $a_top
wire m3 0.3 $t_rt0 $rt0_y $t_rt0 $a_top
via1 [seg_x 1] $b_bot
via2 $t_timer $b_bot
wire m2 0.3 $t_timer $b_bot [seg_x 1] $b_bot

# ring, tied to vss along the bottom, and the rail from the NMOS spine
set ring_x1 [expr {[seg_x [expr {$res_count - 1}]] + 2.0}]
tap_ring $ring_x0 $r_bottom $ring_x1 $r_top psc psd bottom
hwire metal1 $r_bottom [expr {$nx0 - 0.03}] $ring_x0

# TIMING CAPACITOR
# CT lies over the left part of the string. A metal-4 strap from its top plate meets the
# timer trunk, and a metal-3 tab from its bottom plate drops onto the ring's vss wire. Both
# vias stay clear of capm.
set cap_def [device sky130_fd_pr__cap_mim_m3_1 w $cap_side l $cap_side wmax 0 lmax 0]
set cap_x0 [expr {$ring_x0 + 1.5}]
set cap_y0 [expr {$r_bottom + 1.6}]
set x_cap [expr {$cap_x0 + $cap_side / 2.0}]
set y_cap [expr {$cap_y0 + $cap_side / 2.0}]
put $cap_def CT $x_cap $y_cap

set y_strap [expr {$b_bot + 1.5}]
rect metal4 [expr {$t_timer - 0.3}] [expr {$y_strap - 0.5}] [expr {$cap_x0 + 1.0}] [expr {$y_strap + 0.5}]
via3 $t_timer $y_strap
wire m3 0.3 $t_timer $mwr_y $t_timer $y_strap

set x_tab $x_cap
rect metal3 [expr {$x_tab - 0.5}] [expr {$r_bottom - 0.3}] [expr {$x_tab + 0.5}] [expr {$cap_y0 + 0.2}]
via2 $x_tab $r_bottom
via1 $x_tab $r_bottom

# port trunks and the inner ones
wire m3 0.3 $t_ok $y_edge $t_ok $gp($y1)
wire m3 0.3 $t_hold $y1 $t_hold $gp($y2)
wire m3 0.3 $t_charging $y_edge $t_charging $gp($y5)
wire m3 0.3 $t_filtering $y_edge $t_filtering $y4

# PORTS
port_label vdd metal1 [expr {$px0 + 0.085}] $y3 1
port_label vss metal1 [expr {$ring_x0 + 1.0}] $r_bottom 2
port_label ok metal3 $t_ok [expr {$y_edge + 0.3}] 3
port_label charging metal3 $t_charging [expr {$y_edge + 0.3}] 4
port_label filtering metal3 $t_filtering [expr {$y_edge + 0.3}] 5

finish_cell hueptat_filter_timer
