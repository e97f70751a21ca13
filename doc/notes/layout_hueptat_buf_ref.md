# VREF buffer layout

`layout/hueptat_buf_ref.tcl` draws the buffer in 92.9 x 53.1 um (4935 um2, hueptat_buf_ref.area_um2 of `signoff run signoff/hueptat_core.toml --only drc,lvs`, drawn layout). The two MIM capacitors set that area, and every device sits under them.

## Floorplan

- The NMOS devices sit in one substrate ring at the bottom, tied to vss along the bottom and both sides. The input pair is at the left, and the bias rows (M7A, MT, M7B, then MN with MSN and MSO) are at the right. RZ runs along the top of the bias rows as one segment.
- The PMOS devices sit in one n-well above, in a tap ring tied to vdd along the top and the right side. The mirror load is at the left, MB and the filter switches below it, and M6 with MSX at the right.
- CF (45 x 45 um) lies over the input side and CC (30 x 30 um) over the second stage. A metal-3 channel between them carries dl, nb, x and out between the two rings, and a second channel at the left edge carries in, charging and filtering. Under the capacitors only metal 1 and metal 2 are used.
- CF's top plate leaves on metal 4 into the left channel, down to the filter strips. CC's top plate leaves on metal 4 into the middle channel, down to the cz end of RZ, and its bottom plate joins the out track by a metal-3 tab.

## Matching

- M1 and M2 are each drawn as two W = 8 halves in one row, M2A M1A M1B M2B, with a dummy at each end. The tail is on the outer strip of each M1 half and the inner strip of each M2 half.
- M3 and M4 are each drawn as two W = 16 halves in the same order, M3A M4A M4B M3B, with dummies at both ends on vdd. One gate bar runs under all four halves and the M3 drains are tied to it.
- Every MN, MT and M7 finger is the same W = 2, L = 4 unit, so that the 2 : 11 : 22 ratio holds. M7 is split into two rows of eleven fingers above and below MT, and every row ends in a one-finger dummy on vss.

LVS merges the halves, so the layout matches the schematic's sizes.

## Ports

| Port | Layer | Place |
|---|---|---|
| vdd | metal 1 | top side of the n-well tap ring |
| vss | metal 1 | bottom side of the substrate ring |
| pgate | metal 2 | left edge, from the gate of MB |
| in | metal 2 | left edge, under the input pair |
| fb | metal 2 | left edge, over the input pair |
| out | metal 3 | top edge, end of the channel track |
| awake | metal 2 | right edge, from the gate of MSX |
| sleep | metal 2 | right edge, from the gates of MSN and MSO |
| charging | metal 3 | bottom edge, left channel |
| filtering | metal 3 | bottom edge, left channel |

## Failures met

- Magic's DRC first reported 12 met2.2 notches where a via1 pad and a via2 pad stood side by side on the out tracks of the M7 rows. Those tracks are now 0.42 um wide, which covers both pads.
- `rotate 90` turned RZ about the box corner and left it 30 um below the cell. It is now placed turned with `getcell ... 90`.
- A via2 drawn at y = 5.7025 on the in track did not appear in the GDS, so in did not reach the filter switches and LVS reported a split net. The via now sits at y = 5.7 on the same track.

## Wire estimates

The schematic held four wire estimates (Cwire_out, Cwire_x, Cwire_cz, Cwire_in), which signoff's LVS refuses as ideal elements, so they left the schematic once the layout existed, as the branches' did when they were drawn. The extracted cell now carries the wiring itself.

## Offset of the cell alone

`bench/buf_ref_dc.spice` runs the drawn buffer as a unity follower over 1.20 to 1.25 V, biased from one mirror unit on 0.34 uA, and row buf_ref_offset holds its largest systematic offset to 1.0 mV: 0.149 mV (typical), 0.111 mV (slow_cold) and 0.255 mV (fast_hot) (`signoff run signoff/hueptat_core.toml`, extracted).
