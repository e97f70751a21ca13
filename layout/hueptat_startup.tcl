source [file join [file dirname [info script]] primitives.tcl]

# DEVICE SIZES
set mps_w 2;     set mps_l 4       ;# sense copy, one core mirror unit
set mcs_w 28;    set mcs_l 4       ;# sense cascode
set mnpd_w 1;    set mnpd_l 20     ;# sense pull-down
set mnpo_w 4;    set mnpo_l 20     ;# ok pull-down, four times the sense pull-down
set mco_w 2;     set mco_l 4       ;# ok copy and its cascode
set mnrd_w 8;    set mnrd_l 20     ;# pull-down diode
set mnr_w 0.6;   set mnr_l 20      ;# reference chain segment
set inv_pw 1;    set inv_nw 0.42;  set inv_l 0.35   ;# also MR2P, MR1N and MR2N
set kick_w 0.42; set kick_l 1
set mr1p_w 0.42; set mr1p_l 1      ;# en receiver input pfet
set sw_w 0.42;   set sw_l 0.5      ;# MSS, MSO
set mek_w 0.42;  set mek_l 2       ;# en keeper
set mel_w 1;     set mel_l 0.5     ;# en leakage device
set msk_w 1;     set msk_l 0.35    ;# MSK
set cap_w 10;    set cap_l 10

set gap 0.6       ;# between neighbouring guard rings
set pitch 3.0     ;# logic rows

start_cell hueptat_startup

# square via pads
via_pads 1 0.32 0.32
via_pads 2 0.4 0.5
via_pads 3 0.5 0.4

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt

# REFERENCE CHAIN AND PULL-DOWN
set sx [sd $mnr_l]
set jx1 [expr {$sx - 0.015}]   ;# jumpers keep 0.15 um from the gate contact ends
set jx2 [expr {$sx + 0.265}]
set chain_pitch [expr {2*[ring_n $mnr_w] + $gap}]
for {set k 1} {$k <= 10} {incr k} {
    set yc($k) [expr {($k-1) * $chain_pitch}]
    place MNR$k $nfet 0 $yc($k) w $mnr_w l $mnr_l viagl 100
}
for {set k 1} {$k < 10} {incr k} {
    set n [expr {$k+1}]
    if {$k % 2} {
        rect m1 $jx1 $yc($k) $jx2 $yc($n)
    } else {
        rect m1 -$jx1 $yc($k) -$jx2 $yc($n)
    }
}

# en keeper and leakage device below the chain, drains on the right, sources and rings on
# the vss spine
set y_ek [expr {-$chain_pitch}]
set y_el [expr {-2 * $chain_pitch}]
place MEK $nfet 0 $y_ek w $mek_w l $mek_l viagl 100
place MEL $nfet 0 $y_el w $mel_w l $mel_l viagl 100
tie_left 0 $y_ek $mek_l
tie_left 0 $y_el $mel_l
foreach {y l} [list $y_ek $mek_l $y_el $mel_l] {
    rect m1 [expr {-[ring_x $mnr_l]-0.03}] [expr {$y-0.115}] [expr {-[ring_x $l]+0.2}] [expr {$y+0.115}]
}

# MEL's gate to its source, on its bottom contact
set g [expr {$y_el - [gate_n $mel_w]}]
rect m1 [expr {-[ring_x $mel_l]-0.03}] [expr {$g-0.115}] [expr {$mel_l/2.0-0.02}] [expr {$g+0.115}]

set y_rd [expr {$yc(10) + [ring_n $mnr_w] + $gap + [ring_n $mnrd_w]}]
set y_pd [expr {$y_rd + [ring_n $mnrd_w] + $gap + [ring_n $mnpd_w]}]
place MNRD $nfet 0 $y_rd w $mnrd_w l $mnrd_l viagl 100 viagr 100
place MNPD $nfet 0 $y_pd w $mnpd_w l $mnpd_l viagl 100
set y_po [expr {$y_pd + [ring_n $mnpd_w] + $gap + [ring_n $mnpo_w]}]
place MNPO $nfet 0 $y_po w $mnpo_w l $mnpo_l viagl 100

# gates of the chain on awake
set gy [gate_n $mnr_w]
rect m1 -0.2 [expr {$yc(1)-$gy-0.115}] 0.2 [expr {$yc(10)+$gy+0.115}]

# pbias: chain end to diode drain, diode gate to drain, diode gate to pull-down gate
rect m1 -$jx1 $yc(10) -$jx2 [expr {$y_rd - $mnrd_w/2.0 + 0.5}]
set gy [gate_n $mnrd_w]
rect m1 -[expr {$sx+0.115}] [expr {$y_rd-$gy-0.115}] [expr {-$mnrd_l/2.0+0.1}] [expr {$y_rd-$mnrd_w/2.0+0.1}]
rect m1 -1 [expr {$y_rd+$gy}] 1 [expr {$y_pd-[gate_n $mnpd_w]}]

# sources to the ring
rect m1 [expr {$sx-0.115}] [expr {$y_rd-0.5}] [expr {[ring_x $mnrd_l]+0.03}] [expr {$y_rd+0.5}]
tie_left 0 $y_pd $mnpd_l
tie_left 0 $y_po $mnpo_l

# pbias to the ok pull-down on metal 2, from the diode's own gate contact, beside the sense
# pull-down rather than through its gate
set pbias_x -6.0
set pbias_y1 [expr {$y_rd + [gate_n $mnrd_w]}]
set pbias_y2 [expr {$y_po - [gate_n $mnpo_w]}]
via1 $pbias_x $pbias_y1
via1 $pbias_x $pbias_y2
wire m2 0.3 $pbias_x $pbias_y1 $pbias_x $pbias_y2

# vss spine on the left ring sides
set rx [ring_x $mnr_l]
set rail_y [expr {-8.0 - [ring_n $sw_w] - 0.65}]   ;# below MSO, the lowest row at y = -8
set rail_bottom [expr {$rail_y - 0.25}]
rect m1 [expr {-$rx-0.03}] $rail_bottom [expr {-$rx+0.2}] [expr {$y_po + [ring_n $mnpo_w] - 0.11}]

# PMOS COLUMN
set px 15.0
set y_cs [expr {$y_pd + 1.0 - ($mcs_w/2.0 - 0.5)}]
set y_ps [expr {$y_cs - [ring_p $mcs_w] - 1.5 - [ring_p $mps_w]}]
place MCS $pfet_lvt $px $y_cs w $mcs_w l $mcs_l viagr 100
place MPS $pfet_lvt $px $y_ps w $mps_w l $mps_l viagl 100
rect nwell [expr {$px-[ring_x $mcs_l]-0.18}] [expr {$y_ps-[ring_p $mps_w]-0.18}] \
    [expr {$px+[ring_x $mcs_l]+0.18}] [expr {$y_cs+[ring_p $mcs_w]+0.18}]
tie_left $px $y_ps $mps_l

# smid: sense copy drain up to the cascode source, clear of the cascode gate contact
set smid_x1 [expr {$px + $mcs_l/2.0 + 0.13}]
rect m1 [expr {$px+[sd $mps_l]-0.115}] [expr {$y_ps-0.14}] [expr {$smid_x1+0.28}] [expr {$y_ps+0.14}]
rect m1 $smid_x1 [expr {$y_ps-0.14}] [expr {$smid_x1+0.28}] [expr {$y_cs-$mcs_w/2.0+0.5}]

# sense: pull-down drain to cascode drain
set sense_y [expr {$y_pd + 0.26}]
set sense_x [expr {([ring_x $mnpd_l] + $px - [ring_x $mcs_l]) / 2.0}]   ;# between the two columns
rect m1 $sx [expr {$y_pd-0.115}] [expr {$px-[sd $mcs_l]}] [expr {$y_pd+0.115}]
rect m1 [expr {$sense_x-0.2}] [expr {$y_pd-0.115}] [expr {$sense_x+0.2}] $sense_y
via1 $sense_x $sense_y

# OK COPY
# A row above the sense cascode. MCO takes pcasc from the top gate contact of MCS.
set y_ok [expr {$y_cs + [ring_p $mcs_w] + 1.5 + [ring_p $mco_w]}]
set px2 [expr {$px + 2*[ring_x $mco_l] + 1.5}]
place MCO $pfet_lvt $px $y_ok w $mco_w l $mco_l
place MPO $pfet_lvt $px2 $y_ok w $mco_w l $mco_l viagl 100
rect nwell [expr {$px-[ring_x $mcs_l]-0.18}] [expr {$y_cs+[ring_p $mcs_w]}] \
    [expr {$px2+[ring_x $mco_l]+0.18}] [expr {$y_ok+[ring_p $mco_w]+0.18}]
tie_left $px2 $y_ok $mco_l
rect m1 [expr {$px-1}] [expr {$y_cs+[gate_p $mcs_w]}] [expr {$px+1}] [expr {$y_ok-[gate_p $mco_w]}]

# okmid: cascode source to copy drain, over the copy's source strip
set okmid_y [expr {$y_ok - 0.5}]
via1 [expr {$px+[sd $mco_l]}] $okmid_y
via1 [expr {$px2+[sd $mco_l]}] $okmid_y
wire m2 0.3 [expr {$px+[sd $mco_l]}] $okmid_y [expr {$px2+[sd $mco_l]}] $okmid_y

# oksense: ok pull-down drain to cascode drain
rect m1 $sx [expr {$y_ok-0.115}] [expr {$px-[sd $mco_l]}] [expr {$y_ok+0.115}]
set oksense_y [expr {$y_ok + 0.6}]
via1 [expr {$px-[sd $mco_l]}] $oksense_y

# LOGIC COLUMN
set lx0 20.5
proc lx {l} { expr {$::lx0 + [ring_x $l]} }
set y_kc 13.0
set y_kg [expr {$y_kc + $pitch}]
set y_i2n [expr {$y_kg + $pitch}]
set y_i1n [expr {$y_i2n + $pitch}]
set y_i2p [expr {$y_i1n + 5.5}]
set y_i1p [expr {$y_i2p + 4.0}]
set y_i3n 4.0
set y_i3p [expr {$y_i1p + 4.0}]
set y_msk [expr {$y_kc - $pitch}]
set y_r1 [expr {$y_i3n - $pitch}]     ;# MR1N, and MR1P beside the column
set y_r2 [expr {$y_r1 - $pitch}]      ;# MR2N and MR2P
set y_mss [expr {$y_r2 - $pitch}]
set y_mso [expr {$y_mss - $pitch}]
place MKC $nfet [lx $kick_l] $y_kc w $kick_w l $kick_l viagl 100
place MKG $nfet [lx $kick_l] $y_kg w $kick_w l $kick_l viagl 100
place MI2N $nfet [lx $inv_l] $y_i2n w $inv_nw l $inv_l viagl 100
place MI1N $nfet [lx $inv_l] $y_i1n w $inv_nw l $inv_l viagl 100
place MI2P $pfet [lx $inv_l] $y_i2p w $inv_pw l $inv_l viagl 100
place MI1P $pfet [lx $inv_l] $y_i1p w $inv_pw l $inv_l viagl 100
place MI3N $nfet [lx $inv_l] $y_i3n w $inv_nw l $inv_l viagl 100
place MI3P $pfet [lx $inv_l] $y_i3p w $inv_pw l $inv_l viagl 100
place MSK $nfet [lx $msk_l] $y_msk w $msk_w l $msk_l viagl 100 viagr 100
place MR1N $nfet [lx $inv_l] $y_r1 w $inv_nw l $inv_l viagl 100
place MR2N $nfet [lx $inv_l] $y_r2 w $inv_nw l $inv_l viagl 100
place MSS $nfet [lx $sw_l] $y_mss w $sw_w l $sw_l viagl 100
place MSO $nfet [lx $sw_l] $y_mso w $sw_w l $sw_l viagl 100
rect nwell [expr {$lx0-0.18}] [expr {$y_i2p-[ring_p $inv_pw]-0.18}] \
    [expr {$lx0+2*[ring_x $inv_l]+0.18}] [expr {$y_i3p+[ring_p $inv_pw]+0.18}]
foreach {y l} [list $y_i2n $inv_l $y_i1n $inv_l $y_i2p $inv_l $y_i1p $inv_l $y_i3n $inv_l $y_i3p $inv_l \
        $y_r1 $inv_l $y_r2 $inv_l $y_mss $sw_l $y_mso $sw_l] {
    tie_left [lx $l] $y $l
}

# MSK has its source on the right ring side and its drain on the left, where one jumper
# joins it to the sources of both kick devices (kicksrc), clear of their gate contacts.
set kx_src [expr {[lx $kick_l] - [sd $kick_l]}]
rect m1 [expr {[lx $msk_l]+[sd $msk_l]-0.115}] [expr {$y_msk-0.115}] [expr {[lx $msk_l]+[ring_x $msk_l]+0.03}] [expr {$y_msk+0.115}]
rect m1 [expr {$kx_src-0.265}] $y_msk [expr {$kx_src+0.015}] $y_kg

# EN RECEIVER PFETS
# Beside the column at the heights of MR1N and MR2N, so that each pair shares its gate and
# drain wires to the trunks.
set lxp 16.0
set xr1p [expr {$lxp + [ring_x $mr1p_l]}]
set xr2p [expr {$lxp + [ring_x $inv_l]}]
place MR1P $pfet $xr1p $y_r1 w $mr1p_w l $mr1p_l viagl 100
place MR2P $pfet $xr2p $y_r2 w $inv_pw l $inv_l viagl 100
rect nwell [expr {$lxp-0.18}] [expr {$y_r2-[ring_p $inv_pw]-0.18}] \
    [expr {$lxp+2*[ring_x $mr1p_l]+0.18}] [expr {$y_r1+[ring_p $mr1p_w]+0.18}]
tie_left $xr1p $y_r1 $mr1p_l
tie_left $xr2p $y_r2 $inv_l
set rcv_vdd_y [expr {$y_i3n - 0.2}]
rect m1 [expr {$lxp-0.03}] [expr {$y_r2-[ring_p $inv_pw]+0.11}] [expr {$lxp+0.2}] $rcv_vdd_y
via1 [expr {$lxp+0.085}] $rcv_vdd_y

# ring spines: vss below, vdd above
rect m1 [expr {$lx0-0.03}] $rail_bottom [expr {$lx0+0.2}] [expr {$y_i1n+[ring_n $inv_nw]-0.11}]
rect m1 [expr {$lx0-0.03}] [expr {$y_i2p-[ring_p $inv_pw]+0.11}] [expr {$lx0+0.2}] [expr {$y_i3p+[ring_p $inv_pw]-0.11}]
via1 [expr {$lx0+0.085}] [expr {$y_i1p-0.5}]

# gate contacts lifted above each ring to a via
set kx [lx $kick_l]
set ix [lx $inv_l]
gate_via $kx $y_kc [expr {$y_kc+[gate_n $kick_w]}] [expr {$y_kc+1.5}]
gate_via $kx $y_kg [expr {$y_kg+[gate_n $kick_w]}] [expr {$y_kg+1.5}]
gate_via $ix $y_i2n [expr {$y_i2n+[gate_n $inv_nw]}] [expr {$y_i2n+1.5}]
gate_via $ix $y_i1n [expr {$y_i1n+[gate_n $inv_nw]}] [expr {$y_i1n+1.5}]
gate_via $ix $y_i2p [expr {$y_i2p+[gate_p $inv_pw]}] [expr {$y_i2p+2.0}]
gate_via $ix $y_i1p [expr {$y_i1p+[gate_p $inv_pw]}] [expr {$y_i1p+1.9}]
gate_via $ix $y_i3n [expr {$y_i3n+[gate_n $inv_nw]}] [expr {$y_i3n+1.5}]
gate_via $ix $y_i3p [expr {$y_i3p+[gate_p $inv_pw]}] [expr {$y_i3p+1.9}]
set swx [lx $sw_l]
gate_via $ix $y_r1 [expr {$y_r1+[gate_n $inv_nw]}] [expr {$y_r1+1.5}]
gate_via $ix $y_r2 [expr {$y_r2+[gate_n $inv_nw]}] [expr {$y_r2+1.5}]
gate_via $swx $y_mss [expr {$y_mss+[gate_n $sw_w]}] [expr {$y_mss+1.5}]
gate_via $swx $y_mso [expr {$y_mso+[gate_n $sw_w]}] [expr {$y_mso+1.5}]
gate_via $xr1p $y_r1 [expr {$y_r1+[gate_p $mr1p_w]}] [expr {$y_r1+1.5}]
gate_via $xr2p $y_r2 [expr {$y_r2+[gate_p $inv_pw]}] [expr {$y_r2+1.5}]

# The unused bottom gate contacts of the short devices are below the metal1 minimum
# area, so each is extended outwards.
foreach {y w} [list $y_i2n $inv_nw $y_i1n $inv_nw $y_i3n $inv_nw $y_r1 $inv_nw $y_r2 $inv_nw] {
    set g [expr {$y - [gate_n $w]}]
    rect m1 [expr {$ix-0.155}] [expr {$g-0.27}] [expr {$ix+0.155}] [expr {$g+0.115}]
}
foreach {x y w} [list $ix $y_i2p $inv_pw $ix $y_i1p $inv_pw $ix $y_i3p $inv_pw $xr2p $y_r2 $inv_pw] {
    set g [expr {$y - [gate_p $w]}]
    rect m1 [expr {$x-0.155}] [expr {$g-0.27}] [expr {$x+0.155}] [expr {$g+0.115}]
}
# MSK uses its bottom contact, so the top one is extended instead.
set skx [lx $msk_l]
set g [expr {$y_msk + [gate_n $msk_w]}]
rect m1 [expr {$skx-0.155}] [expr {$g-0.115}] [expr {$skx+0.155}] [expr {$g+0.27}]

# drain vias
set kd [expr {$kx + [sd $kick_l]}]
set id [expr {$ix + [sd $inv_l]}]
set sd_sw [expr {$swx + [sd $sw_l]}]
set r1p_d [expr {$xr1p + [sd $mr1p_l]}]
set r2p_d [expr {$xr2p + [sd $inv_l]}]
foreach {x y} [list $kd $y_kc $kd $y_kg $id $y_i2n $id $y_i1n $id $y_i2p $id $y_i1p $id $y_i3n $id $y_i3p \
        $id $y_r1 $id $y_r2 $sd_sw $y_mss $sd_sw $y_mso $r1p_d $y_r1 $r2p_d $y_r2] {
    via1 $x $y
}

# TRUNKS
set kick_x 24.0
set ok_x 25.0
set sense_trunk 26.0
set pgate_x 23.2
set vdd_x 19.5
set okb_x 27.0
set oksense_x 28.0
set en_x 23.2      ;# below the pgate trunk
set sleep_x 24.0   ;# below the kick trunk
set awake_x 25.0   ;# below the ok trunk

foreach {x y} [list $kx [expr {$y_kc+1.5}] $kx [expr {$y_kg+1.5}] $id $y_i1n $id $y_i1p] {
    wire m2 0.3 $x $y $kick_x $y
    via2 $kick_x $y
}
wire m3 0.3 $kick_x [expr {$y_kc+1.5}] $kick_x $y_i1p

foreach y [list $y_i2n $y_i2p] {
    wire m2 0.3 $id $y $ok_x $y
    via2 $ok_x $y
}
wire m3 0.3 $ok_x $y_i2n $ok_x $y_i2p

foreach {x y} [list $ix [expr {$y_i2n+1.5}] $ix [expr {$y_i2p+2.0}] $id $y_i3n $id $y_i3p] {
    wire m2 0.3 $x $y $okb_x $y
    via2 $okb_x $y
}
wire m3 0.3 $okb_x $y_i3n $okb_x $y_i3p

foreach {x y} [list $ix [expr {$y_i3n+1.5}] $ix [expr {$y_i3p+1.9}] [expr {$px-[sd $mco_l]}] $oksense_y] {
    wire m2 0.3 $x $y $oksense_x $y
    via2 $oksense_x $y
}
wire m2 0.3 $sd_sw $y_mso $oksense_x $y_mso
via2 $oksense_x $y_mso
wire m3 0.3 $oksense_x $y_mso $oksense_x $oksense_y

foreach {x y} [list $ix [expr {$y_i1n+1.5}] $ix [expr {$y_i1p+1.9}]] {
    wire m2 0.3 $x $y $sense_trunk $y
    via2 $sense_trunk $y
}
wire m2 0.3 $sense_x $sense_y $sense_trunk $sense_y
via2 $sense_trunk $sense_y
wire m2 0.3 $sd_sw $y_mss $sense_trunk $y_mss
via2 $sense_trunk $y_mss
wire m3 0.3 $sense_trunk $y_mss $sense_trunk $sense_y

# en, sleep and awake run down to the bottom edge, where they are labelled. The receiver
# pfets share the wires of MR1N and MR2N.
wire m2 0.3 $xr1p [expr {$y_r1+1.5}] $en_x [expr {$y_r1+1.5}]
via2 $en_x [expr {$y_r1+1.5}]
foreach {y l} [list $y_ek $mek_l $y_el $mel_l] {
    via1 [sd $l] $y
    wire m2 0.3 [sd $l] $y $en_x $y
    via2 $en_x $y
}
wire m3 0.3 $en_x $rail_bottom $en_x [expr {$y_r1+1.5}]

# keeper gate on sleep
set ek_gate [expr {$y_ek + 1.5}]
rect m1 -0.15 [expr {$y_ek+[gate_n $mek_w]}] 0.15 $ek_gate
via1 0 $ek_gate
wire m2 0.3 0 $ek_gate $sleep_x $ek_gate
via2 $sleep_x $ek_gate

foreach {x y} [list $r1p_d $y_r1 $xr2p [expr {$y_r2+1.5}] $swx [expr {$y_mss+1.5}] $swx [expr {$y_mso+1.5}]] {
    wire m2 0.3 $x $y $sleep_x $y
    via2 $sleep_x $y
}
wire m3 0.3 $sleep_x $rail_bottom $sleep_x $y_r1

# awake also reaches the chain gates and MSK's gate on a wire in the chain gap above the
# third segment.
set awake_y [expr {2.5 * $chain_pitch}]
wire m2 0.3 $r2p_d $y_r2 $awake_x $y_r2
via2 $awake_x $y_r2
via1 0 $awake_y
wire m2 0.3 0 $awake_y $awake_x $awake_y
via2 $awake_x $awake_y
gate_via $skx $y_msk [expr {$y_msk-[gate_n $msk_w]}] $awake_y
wire m3 0.3 $awake_x $rail_bottom $awake_x $awake_y

# pgate: kick drain to the bottom gate contact of the sense copy
set gb [expr {$y_ps - [gate_p $mps_w]}]
set pgate_y [expr {$y_ps - [ring_p $mps_w] - 0.6}]
gate_via $px $gb $gb $pgate_y
wire m2 0.3 $px $pgate_y $pgate_x $pgate_y
via2 $pgate_x $pgate_y
wire m3 0.3 $pgate_x $pgate_y $pgate_x $y_kg
via2 $pgate_x $y_kg
wire m2 0.3 $kd $y_kg $pgate_x $y_kg

# pgate on to the ok copy's bottom gate contact
set gb [expr {$y_ok - [gate_p $mco_w]}]
set pgate_top [expr {$y_ok - [ring_p $mco_w] - 0.6}]
gate_via $px2 $gb $gb $pgate_top
wire m2 0.3 $px2 $pgate_top $pgate_x $pgate_top
via2 $pgate_x $pgate_top
wire m3 0.3 $pgate_x $y_kg $pgate_x $pgate_top

# pcasc: kick drain to the bottom gate contact of the cascode
set gb [expr {$y_cs - [gate_p $mcs_w]}]
set pcasc_y [expr {$y_cs - [ring_p $mcs_w] - 0.75}]
gate_via $px $gb $gb $pcasc_y
wire m2 0.3 $px $pcasc_y $kd $pcasc_y
wire m2 0.3 $kd $pcasc_y $kd $y_kc

# vdd: sense copy source and the logic wells
set vdd_y [expr {(round($y_ps / $chain_pitch - 0.5) + 0.5) * $chain_pitch}]   ;# chain gap nearest the sense copy
set vdd_source [expr {$px - [sd $mps_l]}]
via1 $vdd_source $y_ps
wire m2 0.3 $vdd_source $vdd_y $vdd_source $y_ps
wire m2 0.3 -$sx $vdd_y $vdd_x $vdd_y
via2 $vdd_x $vdd_y
wire m3 0.3 $vdd_x $vdd_y $vdd_x [expr {$y_i1p-0.5}]
via2 $vdd_x [expr {$y_i1p-0.5}]
wire m2 0.3 $vdd_x [expr {$y_i1p-0.5}] [expr {$lx0+0.085}] [expr {$y_i1p-0.5}]

# vdd down the left strips to the drain of the first chain segment, and down to the receiver
via1 -$sx $yc(1)
wire m2 0.3 -$sx $yc(1) -$sx $vdd_y
wire m3 0.3 $vdd_x $rcv_vdd_y $vdd_x $vdd_y
via2 $vdd_x $rcv_vdd_y
wire m2 0.3 [expr {$lxp+0.085}] $rcv_vdd_y $vdd_x $rcv_vdd_y

# vdd on up to the ring of the ok copy, whose source is tied to it
set ok_ring_y [expr {$y_ok - 1.3}]
wire m3 0.3 $vdd_x [expr {$y_i1p-0.5}] $vdd_x $ok_ring_y
via2 $vdd_x $ok_ring_y
via1 [expr {$px2-[ring_x $mco_l]+0.085}] $ok_ring_y

# vss rail
rect m1 [expr {-$rx-0.03}] $rail_bottom [expr {$lx0+0.2}] [expr {$rail_y+0.25}]

# SENSE CAPACITOR
set y_cap $y_rd
place CSENSE sky130_fd_pr__cap_mim_m3_1 0 $y_cap w $cap_w l $cap_l
# top plate out past the bottom plate, down to the sense wire
rect m4 -0.3 [expr {$y_cap+4.0}] 0.3 [expr {$sense_y+0.2}]
via3 0 $sense_y
via2 0 $sense_y
wire m2 0.3 0 $sense_y $sense_x $sense_y
# bottom plate to the vss spine
rect m3 [expr {-$rx-0.2}] [expr {$y_cap-0.3}] [expr {-$cap_w/2.0}] [expr {$y_cap+0.3}]
via2 [expr {-$rx+0.085}] $y_cap
via1 [expr {-$rx+0.085}] $y_cap

# PORTS
port_label vdd metal2 5.0 $vdd_y 1
port_label vss metal1 5.0 $rail_y 2
port_label pgate metal2 [expr {$px+2}] $pgate_y 3
port_label pcasc metal2 [expr {$px+2}] $pcasc_y 4
port_label ok metal3 $ok_x [expr {($y_i2n+$y_i2p)/2.0}] 5
port_label en metal3 $en_x [expr {$rail_bottom+0.3}] 6
port_label awake metal3 $awake_x [expr {$rail_bottom+0.3}] 7
port_label sleep metal3 $sleep_x [expr {$rail_bottom+0.3}] 8

finish_cell hueptat_startup
