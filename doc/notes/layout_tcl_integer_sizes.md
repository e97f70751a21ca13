# Integer sizes in the layout script

Tcl's `expr` divides two integers as integers. When the mirror units went from W = 4 to W = 2, `$mw / 4` became 0 instead of 0.5, so the drain vias of the mirror units landed on the vdd track. Extraction then showed every mirror drain and cascode source on vdd, and LVS reported 4 PMOS devices against 9. DRC passed, because the vias were legal where they fell.

Every division by a device size in `layout/hueptat_core.tcl` now has a real divisor (`/ 2.0`, `/ 4.0`). A size that divides evenly hides this fault, so a size change should be built and run through LVS with sizes that do not.
