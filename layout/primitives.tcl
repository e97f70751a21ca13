# CELL
# A cell file left in the run folder would be loaded and drawn over, so it is deleted first.
proc start_cell {name} {
    file delete -force $name.mag
    load $name -silent
    box values 0 0 0 0
}

proc finish_cell {name} {
    select top cell
    drc catchup
    puts "DRC count: [drc list count total]"
    foreach {why boxes} [drc listall why] { puts "DRC: $why ([llength $boxes]) [lrange $boxes 0 2]" }
    gds write $name
    quit -noprompt
}

# BOXES
proc on_grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc setbox {x0 y0 x1 y1} {
    box values [on_grid [expr {min($x0,$x1)}]]um [on_grid [expr {min($y0,$y1)}]]um \
        [on_grid [expr {max($x0,$x1)}]]um [on_grid [expr {max($y0,$y1)}]]um
}

proc rect {layer x0 y0 x1 y1} { setbox $x0 $y0 $x1 $y1; paint $layer }

# WIRES
# hwire and vwire end flush with the given ends, wire reaches half its width past both.
proc hwire {layer y xa xb {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer $xa [expr {$y - $h}] $xb [expr {$y + $h}]
}

proc vwire {layer x ya yb {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $ya [expr {$x + $h}] $yb
}

proc wire {layer width x0 y0 x1 y1} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x0,$x1) - $h}] [expr {min($y0,$y1) - $h}] \
        [expr {max($x0,$x1) + $h}] [expr {max($y0,$y1) + $h}]
}

# VIAS
# By default a via gets the kit's enclosures, which are narrower on one axis than the other.
# via_pads gives later vias of one level square pads instead, sides in um below and above.
array set via_cut {1 0.26 2 0.28 3 0.32}
array set via_layers {1 {metal1 metal2} 2 {metal2 metal3} 3 {metal3 metal4}}
array set via_square {}

proc via_pads {level below above} {
    global via_square
    set via_square($level) [list $below $above]
}

proc via {level x y} {
    global via_cut via_layers via_square
    set c [expr {$via_cut($level) / 2.0}]
    if {![info exists via_square($level)]} {
        setbox [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
        sky130::via${level}_draw
        return
    }
    foreach layer $via_layers($level) side $via_square($level) {
        set h [expr {$side / 2.0}]
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    rect via$level [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
}

proc via1 {x y} { via 1 $x $y }
proc via2 {x y} { via 2 $x $y }
proc via3 {x y} { via 3 $x $y }

# GENERATED DEVICES
# device returns one cell definition for each kit device and parameter set, and put places
# an instance of it with its origin, which the generators put at the centre, at x y.
array set device_defs {}

proc device {type args} {
    global device_defs
    set key [list $type {*}$args]
    if {[info exists device_defs($key)]} { return $device_defs($key) }
    set p [sky130::${type}_defaults]
    foreach {name value} $args { dict set p $name $value }
    box values 0 0 0 0
    magic::gencell sky130::$type scratch {*}$p
    select cell scratch
    set def [instance list celldef scratch]
    delete
    set device_defs($key) $def
    return $def
}

proc put {def name x y {flip 0}} {
    box position [on_grid $x]um [on_grid $y]um
    getcell $def child 0 0
    identify $name
    if {$flip} { sideways }
    select clear
}

proc place {name type x y args} { put [device $type {*}$args] $name $x $y }

# Contacted strips of an unguarded device sit at multiples of L + 0.29 um about its centre,
# gates between them, and a gate contact bar on each end.
proc strip_x {x l nf k} { expr {$x + ($k - $nf / 2.0) * ($l + 0.29)} }
proc gate_x {x l nf k}  { expr {$x + ($k - ($nf - 1) / 2.0) * ($l + 0.29)} }
proc bar_y {y w side}   { expr {$y + $side * ($w / 2.0 + 0.2975)} }

# GATE BARS
# Joins the gate contacts of one end on metal 1. With tie set, the bar also reaches
# down to strip 0, which shorts the gate to it (dummies and diode connections).
proc gate_bar {x y w l nf side {tie -1}} {
    set yb [bar_y $y $w $side]
    set xa [expr {[gate_x $x $l $nf 0] - $l / 2.0 + 0.02}]
    set xb [expr {[gate_x $x $l $nf [expr {$nf - 1}]] + $l / 2.0 - 0.02}]
    if {$tie >= 0} {
        set xs [strip_x $x $l $nf $tie]
        set xa [expr {min($xa, $xs - 0.115)}]
        set xb [expr {max($xb, $xs + 0.115)}]
        rect metal1 [expr {$xs - 0.115}] [expr {$y + $side * ($w / 2.0 - 0.1)}] \
            [expr {$xs + 0.115}] $yb
    }
    rect metal1 $xa [expr {$yb - 0.1375}] $xb [expr {$yb + 0.1375}]
}

# Offsets from the centre of a one-finger device in its own guard ring
proc sd {l} { expr {$l/2.0 + 0.145} }                     ;# drain or source strip centre
proc ring_x {l} { expr {$l/2.0 + 0.8} }                   ;# outer edge of the tap ring
proc ring_n {w} { expr {$w/2.0 + 0.87} }
proc ring_p {w} { expr {$w/2.0 + 0.915} }
proc gate_n {w} { expr {$w/2.0 + 0.275} }                 ;# gate contact strip centre
proc gate_p {w} { expr {$w/2.0 + 0.32} }

# TAPS
# A tap ring on the outline, with contacts and a metal-1 wire along one side (top or bottom).
proc tap_ring {x0 y0 x1 y1 contact diffusion side} {
    setbox $x0 $y0 $x1 $y1
    sky130::guard_ring_draw $contact $diffusion
    if {$side eq "bottom"} { set y $y0 } else { set y $y1 }
    setbox [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
    sky130::mcon_draw
    hwire metal1 $y [expr {$x0 - 0.085}] [expr {$x1 + 0.085}]
}

# A tap strip along a centre line of zero width or height
proc tap_strip {xa ya xb yb contact diffusion} {
    setbox [expr {$xa - 0.085}] [expr {$ya - 0.085}] [expr {$xb + 0.085}] [expr {$yb + 0.085}]
    paint locali
    if {$xb - $xa > $yb - $ya} {
        setbox [expr {$xa + 0.3}] [expr {$ya - 0.085}] [expr {$xb - 0.3}] [expr {$yb + 0.085}]
    } else {
        setbox [expr {$xa - 0.085}] [expr {$ya + 0.3}] [expr {$xb + 0.085}] [expr {$yb - 0.3}]
    }
    paint $contact
    setbox [expr {$xa - 0.085}] [expr {$ya - 0.085}] [expr {$xb + 0.085}] [expr {$yb + 0.085}]
    paint $diffusion
}

# RING TIES
# Bridge from a left source strip to the metal of the left ring side.
proc tie_left {x y l} {
    rect m1 [expr {$x - [ring_x $l] - 0.03}] [expr {$y-0.115}] \
        [expr {$x - [sd $l] + 0.115}] [expr {$y+0.115}]
}

# Gate contact lifted above its ring to a via.
proc gate_via {x y top ytarget} {
    rect m1 [expr {$x-0.15}] $top [expr {$x+0.15}] $ytarget
    via1 $x $ytarget
}

# PORTS
proc port_label {name layer x y index} {
    setbox [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name FreeSans 0.2um 0 0 0 center $layer
    port make $index
}
