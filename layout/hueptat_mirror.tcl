source [file join [file dirname [info script]] primitives.tcl]

# DEVICE SIZES
set unit_w 6;    set unit_l 12       ;# MP0A..C, MP1, MP2A..C, MP3A..C and the unit dummies
set casc_w 28;   set casc_l 4        ;# MC0A..C, MC1, MC2A..C, MC3A..C and the cascode dummies

# COLUMNS
# Each column holds a unit with its cascode straight above it. MP1 sits in the centre column,
# and MP0 and MP2 take mirrored places about it, so that all three share one centroid and one
# second moment. Three units in ten columns cannot all be centred, so MP3, whose ratio error
# the one-point trim takes out as an offset, is the group left a third of a column off centre.
# The spare column and both end columns hold dummies.
set columns {
    {}   {}
    MP2A MC2A
    MP3A MC3A
    MP0A MC0A
    MP0B MC0B
    {}   {}
    MP1  MC1
    MP3B MC3B
    MP2B MC2B
    MP2C MC2C
    MP3C MC3C
    MP0C MC0C
    {}   {}
}

start_cell hueptat_mirror

# DEFINITIONS
set unit_def [device sky130_fd_pr__pfet_01v8_lvt w $unit_w l $unit_l nf 1 guard 0]
set casc_def [device sky130_fd_pr__pfet_01v8_lvt w $casc_w l $casc_l nf 1 guard 0]

# ROWS
# The pgate track runs under the units' bottom gate contacts, vdd and the unit drains take
# the lower and upper quarters of each unit, and the drains jog over to the cascode sources
# in the gap between the rows. The cascode row carries the vdd and output tracks across its
# strips, and pcasc runs over the cascodes' top gate contacts.
set pitch 14.0
set yu 0.0
set y_pg [bar_y $yu $unit_w -1]
set yu_vdd [expr {$yu - $unit_w / 4.0}]
set yu_mid [expr {$yu + $unit_w / 4.0}]
set y_jog [expr {$yu + $unit_w / 2.0 + 1.4}]
set yc [expr {$y_jog + 1.4 + $casc_w / 2.0}]
set yc_src [expr {$yc - $casc_w / 2.0 + 1.0}]
set y_pcasc [bar_y $yc $casc_w 1]

set cascode_tracks {vdd c pdiode vbg vp}
set track_y {}
foreach net $cascode_tracks {
    dict set track_y $net [expr {$yc + ([lsearch $cascode_tracks $net] - 2) * 2.0}]
}

set count [expr {[llength $columns] / 2}]
set first [expr {-($count - 1) / 2.0 * $pitch}]
set last  [expr {-$first}]
set x_left  [expr {$first - $pitch / 2.0}]
set x_right [expr {$last + $pitch / 2.0}]
set x_vdd [expr {$x_left - 0.8}]
set ring_x0 [expr {$x_vdd - 1.2}]
set ring_x1 [expr {-$ring_x0}]
set p_bottom [expr {$y_pg - 1.2}]
set p_top [expr {$y_pcasc + 1.5}]

# UNITS AND CASCODES
# A cascode's right strip is its source, next to the unit drain that feeds it.
set unit_sd [expr {($unit_l + 0.29) / 2.0}]
set casc_sd [expr {($casc_l + 0.29) / 2.0}]
set column_x {}
set k 0
foreach {unit casc} $columns {
    set x [expr {$first + $k * $pitch}]
    incr k
    if {$unit eq ""} {
        put $unit_def MPD$k $x $yu
        gate_bar $x $yu $unit_w $unit_l 1 -1 0
        via1 [expr {$x - $unit_sd}] $yu_vdd
        via1 [expr {$x + $unit_sd}] $yu_vdd
        put $casc_def MCD$k $x $yc
        gate_bar $x $yc $casc_w $casc_l 1 1 0
        via1 [expr {$x - $casc_sd}] [dict get $track_y vdd]
        via1 [expr {$x + $casc_sd}] [dict get $track_y vdd]
        continue
    }
    dict set column_x $casc $x

    put $unit_def $unit $x $yu
    gate_bar $x $yu $unit_w $unit_l 1 -1
    via1 $x $y_pg
    via1 [expr {$x - $unit_sd}] $yu_vdd
    via1 [expr {$x + $unit_sd}] $yu_mid

    put $casc_def $casc $x $yc
    gate_bar $x $yc $casc_w $casc_l 1 1
    via1 $x $y_pcasc

    # unit drain to cascode source
    set xd [expr {$x + $unit_sd}]
    set xs [expr {$x + $casc_sd}]
    vwire metal2 $xd $yu_mid $y_jog
    hwire metal2 $y_jog [expr {$xs - 0.15}] [expr {$xd + 0.15}]
    vwire metal2 $xs $y_jog $yc_src
    via1 $xs $yc_src
    setbox [expr {($xs + $xd) / 2.0 - 0.1}] [expr {$y_jog - 0.1}] [expr {($xs + $xd) / 2.0 + 0.1}] [expr {$y_jog + 0.1}]
    label [string tolower [string replace $unit 0 1 mid]] FreeSans 0.2um 0 0 0 center metal2
}

# OUTPUTS
foreach {net cascodes} {
    c      {MC0A MC0B MC0C}
    pdiode {MC1}
    vbg    {MC2A MC2B MC2C}
    vp     {MC3A MC3B MC3C}
} {
    foreach casc $cascodes {
        via1 [expr {[dict get $column_x $casc] - $casc_sd}] [dict get $track_y $net]
    }
}

# TRACKS
hwire metal2 $y_pg $x_left $x_right
hwire metal2 $y_pcasc $x_left $x_right
hwire metal2 $yu_vdd [expr {$x_vdd - 0.2}] [expr {$last + $unit_sd + 0.2}]
dict for {net y} $track_y {
    if {$net eq "vdd"} {
        hwire metal2 $y [expr {$x_vdd - 0.2}] [expr {$last + $casc_sd + 0.2}]
    } else {
        hwire metal2 $y $x_left $x_right
    }
}

# WELL AND TAPS
# The ring is tied to vdd along the top, and a riser at the left joins both vdd tracks to it.
# Tap columns between the device columns keep every diffusion within the latch-up distance.
rect nwell [expr {$ring_x0 - 0.5}] [expr {$p_bottom - 0.5}] [expr {$ring_x1 + 0.5}] [expr {$p_top + 0.5}]
tap_ring $ring_x0 $p_bottom $ring_x1 $p_top nsc nsd top
for {set k 1} {$k < $count} {incr k} {
    set x [expr {$first + ($k - 0.5) * $pitch}]
    tap_strip $x $p_bottom $x $p_top nsc nsd
}
vwire metal1 $x_vdd $yu_vdd $p_top
via1 $x_vdd $yu_vdd
via1 $x_vdd [dict get $track_y vdd]

# PORTS
port_label vdd metal1 [expr {$ring_x0 + 1.0}] $p_top 1
port_label pgate metal2 $x_right $y_pg 2
port_label pcasc metal2 $x_right $y_pcasc 3
port_label c metal2 $x_right [dict get $track_y c] 4
port_label pdiode metal2 $x_right [dict get $track_y pdiode] 5
port_label vbg metal2 $x_right [dict get $track_y vbg] 6
port_label vp metal2 $x_right [dict get $track_y vp] 7

finish_cell hueptat_mirror
