# MIM pair over the whole core

The two pgate capacitors were centred over the PMOS block, which is about 43 um wide. At 31 x 31 um the pair was already 69 um wide, and at 38 x 38 um it is 83 um wide. It then reached 20 um past the PMOS block on the left, where nothing else is drawn, and the core grew to 13107 um2 (hueptat_core.area_um2 of `signoff run signoff/hueptat_core.toml --only drc,lvs`, drawn layout).

The pair is now centred over the span of the NMOS and resistor arrays, and the pgate track is carried on metal 2 from the mirror gates to the strap in the gap. The mirror's vdd track is drawn on its own across the PMOS block, because it no longer lies wholly between the two bottom-plate tabs. The core is now 101.5 x 107.5 um (10907 um2 in the same run).

## Notch at the left tab

After the move, the left bottom-plate tab landed on the vdd track next to the via1 pads of the left mirror dummy. The via2 pad and the via1 pad left a notch in metal 2 narrower than 0.14 um, and both DRC runs reported it (m2.2 in KLayout, met2.2 in Magic). A metal-2 pad is now drawn under the whole foot of each tab, which covers both via pads.
