# MIM bottom plates left off vdd

The bottom plates of CPG1 and CPG2 meet vdd through a metal-3 tab on their outer edges, down to the mirror row's metal-2 vdd track. We first placed the tabs from the generator's bounding box plus 1.43 um, while the metal-3 plate is only 0.93 um wider than the capacitor on each side. Both tabs stopped 0.3 um short of their plates. LVS reported each bottom plate as its own net, and DRC reported met3.3d, because metal 3 wider than 3 um needs 0.4 um of spacing rather than 0.3 um.

The tabs now start from the plate's real half-width and overlap it. The metal-3 island under the pgate via stack in the gap was also below the 0.24 um² minimum area (met3.6), and it is now drawn 1.0 x 0.6 um.

We keep via2 out from under capm on purpose. The tabs sit beside the plates for that reason.
