# Unused gate contacts of short devices

Magic's transistor generator draws a poly contact at both ends of the gate. On the L = 0.35 um inverter devices each contact carries a metal1 strip of 0.31 x 0.23 um, which is 0.071 um2 against the 0.083 um2 minimum area (met1.6). Only the top contact of each gate is wired, so the four bottom strips failed Magic's DRC in the first draw of `layout/hueptat_startup.tcl`.

Each unused bottom strip is now extended by 0.27 um away from the channel, towards its guard ring, which carries only local interconnect on that side. The L = 1 kick devices and the long devices have wider strips and need no extension. Dropping the bottom contact (`botc 0`) would also clear the error, but it moves the device off the centre of its cell, and the script places devices by that centre.
