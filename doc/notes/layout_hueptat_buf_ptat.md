# VPTAT buffer layout

The VPTAT buffer is drawn by `layout/hueptat_buf_ptat.tcl` on the shared primitives, with no new primitive. It is 6877 um2 (hueptat_buf_ptat.area_um2 of `signoff run signoff/hueptat_core.toml`, drawn layout), and both DRC runs and LVS pass. `make plots` writes `doc/hueptat_buf_ptat.png`.

![hueptat_buf_ptat](../hueptat_buf_ptat.png)

## Ports

| Port | Layer | Place |
|---|---|---|
| vdd | metal 1 | top side of the n-well tap ring |
| vss | metal 1 | bottom side of the substrate ring |
| pgate | metal 2 | left edge, beside MT |
| in | metal 2 | left edge, track under the pair's bottom gate contacts |
| fb | metal 2 | left edge, track over the pair's top gate contacts |
| out | metal 2 | right edge, from the out riser beside the n-well |
| sleep | metal 2 | left edge, lower track of the NMOS block |
| charging | metal 2 | left edge, lower track of the NMOS block |
| filtering | metal 2 | left edge, lowest track of the NMOS block |

The internal nets tail, dl, x, filter, cz, s3 and s4 carry labels, so that benches reach them in the extracted cell by their schematic names (the off bench reads `xbufptat.filter`).

## Floorplan

The upper half is one n-well in an n-tap ring, tied to vdd along the top, with tap strips between the rows:

- Three rows of six W = 6, L = 12 fingers, the mirror unit. MT sits in the middle row and M7 is split into M7A above and M7B below it, so the tail and the second-stage pull-up share one centroid. The gates of all three rows meet on one metal-1 riser at the left, which is pgate.
- The input pair in one row below. M1 and M2 are each cut into four W = 12, L = 6 quarters in the order A B B A A B B A, with a dummy at each end whose gate, source and drain are on vdd. Their sources share the tail track, which rises on metal 1 at the right to MT's drain track.

The lower half is one substrate ring. From left to right it holds the load resistors, the filter switches MFI and MFO, the mirror load, M6, the off switches MSX and MSO, and RZ. Every strip rises on metal 1 to one of eight horizontal metal-2 tracks, and every gate drops to one of five tracks below the devices. The dl, x and in nets come down from the pair on risers at the left edge, and out comes down outside the n-well at the right.

- RS3 and RS4 are one generator array of 18 res_high_po 0.35 um segments of 12.5 um, eight for each in the order A B B A A B B A ... and a dummy at each end. A's straps that jump a pair of B segments run above the contacts, B's below them, and neighbours are joined pad to pad, all on metal 1.
- M3 and M4 are each cut into two W = 2, L = 2 halves in the order A B B A, between two dummies on vss, with all four gates on one bar. M6 is drawn as eight fingers of the same W = 2, so x rests at the halves' VGS as in the schematic.
- RZ is two 9.5 um segments joined at the bottom, right below the Miller capacitor.

The two MIM capacitors lie over the devices, flush with the top of the n-well ring: CF (55 x 55 um) over the left part of the unit rows and the pair, reaching into the top of the substrate ring above the filter switches, and CC (37 x 37 um) over the right part of the unit rows and the out riser. CF's bottom plate is vss and CC's is out. CF's top plate lands on the filter track between MFI and MFO, and CC's top plate on RZ, on metal-4 straps with via stacks that keep 1.34 um from capm.

## Matching

| Pair | Arrangement |
|---|---|
| M1, M2 | quarters A B B A A B B A in one row, dummies at both ends |
| M3, M4 | halves A B B A, dummies at both ends |
| RS3, RS4 | segments A B B A ... A B B A, dummies at both ends |
| MT, M7 | M7 in the rows above and below MT |

The quarters, halves and segments are joined in parallel or in series, which LVS merges, so the schematic keeps its devices. The wire estimates of the schematic (11 fF on out, x, cz and in) were removed, since the extracted cell carries its own wiring and LVS refuses ideal elements.

## Failures met

- The first placement of CC left 0.7 um between CF's bottom plate and CC's capm (capm.11, 1.34 um). The generator puts capm 0.73 um left of its origin, and the bottom plate reaches 1.66 um past capm on the right and 0.2 um on the other sides, not 0.93 um. CC now starts 1.4 um right of CF's plate.
- With 25 um segments the substrate ring was 33 um tall and the cell 8110 um2. We went to 12.5 um segments, eight per resistor, and the ring is 21 um tall. The wider array then overlapped MFI and MFO (poly.9 and rpm spacing), so the switches and the load row moved right.
- LVS then found six resistors against three. RS4's first strap had started at the bottom, so its jumps over A pairs ran along the top and shorted A's straps. Both strings now start at the top.
- In the shorter ring the filter stack landed on the dl track, which LVS showed as dl joined to filter. The filter track is now the lowest of the upper tracks, and CF's stack lands on it directly, 1.34 um clear of capm.

## Buffer row

`bench/buf_ptat_dc.spice` holds the extracted buffer as a unity follower driven by an ideal source swept from 0.42 to 0.66 V, biased by one diode-connected mirror unit on 0.34 uA, the share of one unit at 27 C, with the filter switched to the input. The row `buf_ptat_offset` holds the largest offset, out less in, to 1.0 mV. At the release the filter holds this offset and it decays with the branch and the filter (about 3.2 us), so 1.0 mV costs about 2.2 us of the wake-up before the step is inside 0.5 mV.

| Corner | Extracted | Schematic |
|---|---|---|
| typical | 0.736 mV | 0.691 mV |
| slow_cold | 0.671 mV | 0.639 mV |
| fast_hot | 0.854 mV | 0.784 mV |

The extracted figures come from `signoff sim signoff/hueptat_core.toml buf_ptat_dc --corner CORNER` and the schematic ones from the same command with `--schematic`. The offset is negative at every corner and largest at 0.42 V input. Drawing M6 in W = 2 fingers took the fast_hot figure from 0.864 to 0.854 mV, and the rest of the 0.07 mV difference was not traced further.

## Whole circuit with the drawn buffer

Each bench was run once at typical with the buffer extracted (`signoff sim signoff/hueptat.toml BENCH --corner typical --samples 0`) and once with the buffer's schematic, the other drawn cells extracted in both. The schematic column no longer has the 11 fF of wire estimates. Every locked and project row on these benches holds in both. The rows that judge mismatch samples were not run here.

These runs listed the cell as drawn in `signoff/hueptat.toml`. The committed configuration keeps the schematic in the whole-circuit benches for now, because the buffers' extracted netlists would take CI past 30 minutes (`signoff/pending`), so the datasheet's whole-circuit figures have this cell as its schematic.

| Figure | Limit | Extracted | Schematic |
|---|---|---|---|
| ptat_buffer_pm (stab) | at least 60 deg | 79.45 deg | 81.24 deg |
| VPTAT loop unity gain, switch closed (stab) | | 0.904 MHz | 0.948 MHz |
| core_loop_pm (stab) | at least 60 deg | 70.91 deg | 70.39 deg |
| settle_vptat (sample) | at most 4 us | 1.458 us | 1.447 us |
| ptat_buffer_recovery (sample) | at most 1.5 us | 1.123 us | 1.117 us |
| supply_current (idle) | at most 20 uA | 16.453 uA | 16.452 uA |
| vptat_span (tempco) | at least 180 mV | 231.19 mV | 231.20 mV |
| temp_error_one_point (tempco) | at most 3 C | 2.011 C | 2.011 C |
| VPTAT buffer offset in the whole circuit (tempco, 1.8 V) | | -0.690 mV | -0.653 mV |
| reading_noise (noise) | at most 0.1 K | 0.0805 K | 0.0816 K |
| trimmed_noise (noise) | at most 0.3 C, goal 0.15 C | 0.1115 C | 0.1126 C |
| wake_up (wake) | at most 50 us, goal 20 us | 18.76 us | 18.09 us |
| wake_up_closed (wake) | at most 50 us | 18.76 us | 18.09 us |

The wake-up grows by 0.67 us. The extracted filter node carries 267 fF to vss beside CF itself, and x 67 fF against its 2 fF estimate, so the filter settles a little later after the release (11.90 us, against 11.88 us). Note that the worst mismatch sample already stood at 20.11 us against the 20 us goal before the buffer was drawn, so the wake rows with samples should be rerun at every corner.

The VPTAT loop's unity gain stays below the 1 MHz that the plan's dynamic budget asks for, in the schematic as well, while the sample rows it was meant to secure hold.
