# hueptat_core layout

The core is drawn by `layout/hueptat_core.tcl` with Magic's sky130 device generators and wired by hand on metal 1 and metal 2. `make build/layout/hueptat_core.gds` writes the GDS, and `make plots` writes `doc/hueptat_core.png` from it.

![hueptat_core](hueptat_core.png)

## Ports

| Port | Layer | Place |
|---|---|---|
| vdd | metal 1 | top side of the PMOS tap ring |
| vss | metal 1 | bottom rail under both substrate rings |
| pgate | metal 2 | channel track between the arrays and the PMOS block |
| pcasc | metal 2 | channel track between the arrays and the PMOS block |
| pdiode | metal 2 | channel track between the arrays and the PMOS block |

## Floorplan

The NMOS array sits at the lower left inside one substrate ring. Rows 0 to 2 are the 3 x 3 common-centroid array, with MN0 in the centre and MN1A..H around it. Every unit has 8 fingers of 12 um (W = 96, L = 1), and MNc1 in row 3 is drawn the same. Row 3 also holds MNB. Every row ends in a two-finger dummy with its gate, source and drain on vss. Each row carries its own metal-2 tracks over the devices (node B, d1 and vss), and metal-1 runs at both sides of the array join the rows.

The resistor array sits at the lower right in its own substrate ring. It is one generator array of 34 res_high_po segments (W = 0.69, L = 20). The 12 R1 segments and 20 Rc segments are interleaved symmetrically about the centre, and the two end segments are dummies shorted to vss. Rc is strapped on metal 1 outside the contacts and R1 on metal 2 over them, so the two chains cross without touching.

The PMOS block sits on top in one n-well. The mirror row holds MP0A, MP0B, MP1 and MP0C between two dummies, and each cascode sits directly above its mirror unit. MPB is above the cascode gates at the right. The two 38 x 38 um MIM capacitors lie side by side above the channel, centred over the NMOS and resistor arrays, and cover the PMOS block. Their top plates meet in the gap between them and drop to pgate, which is carried there on metal 2 from the mirror gates. Their bottom plates reach the mirror row's vdd track through metal-3 tabs beside the plates.

A channel of metal-2 tracks (pgate, pdiode, pcasc, a, b and c) runs between the arrays and the PMOS block. The drains of MC1 and MNc1 meet on pdiode, which the top level joins to pgate.

## Taps

Tap rows between the NMOS rows and tap columns between the PMOS columns keep every diffusion within the 15 um latch-up distance of a tap (rules LU.2 and LU.3 in Magic's deck). Every ring is tied on metal 1 along one side only, so that the channel runs can cross the others in metal 1.
