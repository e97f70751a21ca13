# hueptat_core layout

The core is drawn by `layout/hueptat_core.tcl` with Magic's sky130 device generators and wired by hand on metal 1 and metal 2. `make build/layout/hueptat_core.gds` writes the GDS, and `make plots` writes `doc/hueptat_core.png` from it.

Every cell script sources `layout/primitives.tcl`, which holds the drawing primitives they share: boxes on the 5 nm grid, wires, vias, generated devices with one definition for each size, tap rings and strips, and port labels. It chooses no device, size or route. A script starts its cell with `start_cell` and writes the GDS with `finish_cell`, which also prints Magic's DRC count.

![hueptat_core](hueptat_core.png)

## Ports

| Port | Layer | Place |
|---|---|---|
| vdd | metal 1 | top side of the PMOS tap ring |
| vss | metal 1 | bottom rail under both substrate rings |
| pgate | metal 2 | left edge, channel track between the arrays and the PMOS block |
| pcasc | metal 2 | left edge, channel track |
| pdiode | metal 2 | left edge, channel track |
| c | metal 2 | left edge, channel track beside pdiode |
| awake | metal 2 | right edge, wire between the resistor array and the channel |
| sleep | metal 2 | right edge, wire between the resistor array and the channel, below awake |

## Floorplan

The NMOS array sits at the lower left inside one substrate ring. Rows 0 to 2 are the 3 x 3 common-centroid array, with MN0 in the centre and MN1A..H around it. Every unit has 8 fingers of 12 um (W = 96, L = 1), and MNc1 in row 3 is drawn the same. Row 3 also holds MNB. Every row ends in a two-finger dummy with its gate, source and drain on vss. Each row carries its own metal-2 tracks over the devices (node B, d1 and vss), and metal-1 runs at both sides of the array join the rows.

The resistor array sits at the lower right in its own substrate ring. It is one generator array of 34 res_high_po segments (W = 0.69, L = 20). The 12 R1 segments and 20 Rc segments are interleaved symmetrically about the centre, and the two end segments are dummies shorted to vss. Rc is strapped on metal 1 outside the contacts and R1 on metal 2 over them, so the two chains cross without touching.

The PMOS block above the channel holds only MPB and the two switches MSG and MSP in one small n-well, since every mirror unit and cascode is drawn in `hueptat_mirror`. The 44 x 44 um MIM capacitor CPG1 lies over the resistor array, flush with its ring at the right and at the bottom. A metal-4 strap from its top plate meets the pgate channel track, and a metal-3 strap from its bottom plate crosses the channel to the vdd line of the PMOS block. Both vias sit clear of the capacitor.

A channel of metal-2 tracks (pgate, pdiode, pcasc, c, b and a) runs between the arrays and the PMOS block. pgate, pcasc, pdiode and c run on to the left edge, where they are labelled as ports for the mirror array. The top level joins pdiode to pgate.

## Power-down switches

The four switches are W = 0.42, L = 0.5 um, drawn without guard rings inside the existing rings.

- MSC and MSB sit at the free right end of row 3, with their sources on the row's vss track. Their drains reach the c and b tracks of the channel on metal-1 runs, and their gates rise on metal 1 to the sleep wire.
- MSG and MSP sit in one column to the right of the pgate and pcasc runs. MSG sits on the block's vdd line and drops its drain onto the pgate line below it. MSP sits beside MPB, takes vdd from the top of the ring and drains onto the pcasc line.
- One metal-1 run joins the gates of MSP and MSG and continues down through the channel, which has no awake track, to the awake wire.

The awake and sleep wires run on metal 2 between the resistor ring and the channel, above the capacitor, and end at the right edge. Without the mirror row and with one capacitor over the resistor array, the core is 7534 um2, down from 11516 um2 (hueptat_core.area_um2 of `signoff run signoff/hueptat_core.toml --only drc,lvs`, drawn layout).

## Taps

Tap rows between the NMOS rows keep every diffusion within the 15 um latch-up distance of a tap (rules LU.2 and LU.3 in Magic's deck). The PMOS block is small enough that its ring alone does the same. Every ring is tied on metal 1 along one side only, so that the channel runs can cross the others in metal 1.

# hueptat_mirror layout

The ten pgate units and their cascodes are drawn by `layout/hueptat_mirror.tcl` in one n-well. `make plots` writes `doc/hueptat_mirror.png`.

![hueptat_mirror](hueptat_mirror.png)

## Ports

| Port | Layer | Place |
|---|---|---|
| vdd | metal 1 | top side of the tap ring |
| pgate | metal 2 | right end of the track under the units |
| pcasc | metal 2 | right end of the track over the cascodes |
| c | metal 2 | right end of its track across the cascodes |
| pdiode | metal 2 | right end of its track across the cascodes |
| vbg | metal 2 | right end of its track across the cascodes |
| vp | metal 2 | right end of its track across the cascodes |

The unit drains mid0a..mid3c are labelled on their metal-2 jogs, so benches can probe them in the extracted cell by their schematic names.

## Array

Thirteen columns at a 14 um pitch each hold one unit (W = 6, L = 12) with its cascode (W = 28, L = 4) straight above it. From left to right:

| Column | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Unit | dummy | MP2A | MP3A | MP0A | MP0B | dummy | MP1 | MP3B | MP2B | MP2C | MP3C | MP0C | dummy |

- MP1 sits in the centre column. MP0 (columns -3, -2, +5 about the centre) and MP2 (-5, +2, +3) are mirror images of each other, so MP0, MP1 and MP2 share one centroid, and MP0 and MP2 also share their second moment. A linear or quadratic gradient across the row then leaves the ratios that set I0 and the PTAT part of VREF alone.
- Three units of a group cannot be centred in a row without using the centre column, which MP1 holds, and ten units in eleven inner columns leave one spare. MP3 (-4, +1, +4) is the group left off centre, by a third of a column, because its ratio error scales VPTAT and so the one-point trim's offset removes it.
- The spare column and both end columns hold dummy units and cascodes with every terminal on vdd, which LVS drops, so the schematic has none.

The pgate track runs under the units' bottom gate contacts. A metal-2 vdd line crosses the lower quarter of every unit, and each unit drain jogs on metal 2 in the gap between the rows to the right-hand strip of its cascode. Five metal-2 tracks cross the cascode row (vdd for the dummies, c, pdiode, vbg and vp), and each cascode drops a via from its left-hand strip onto its own output track. pcasc runs over the cascodes' top gate contacts. Tap columns between all columns keep every diffusion within the latch-up distance, and the ring is tied to vdd along the top. The cell is 7684 um2 (hueptat_mirror.area_um2 of `signoff run signoff/hueptat_core.toml --only drc,lvs`, drawn layout).

## Mirror row

`bench/mirror_dc.spice` holds the extracted array alone with pgate joined to pdiode, as at the top level, 0.34 uA drawn from that node, pcasc from a kit device of MPB's size on 0.17 uA, and c, vbg and vp held at 0.65, 1.2 and 0.55 V. The row `mirror_copy` in `signoff/hueptat_core.toml` holds each output's copy ratio within 1% of three units. It reads 0.13%, 0.10% and 0.25% at typical, slow_cold and fast_hot (`signoff sim signoff/hueptat_core.toml mirror_dc`, extracted mirror), while a unit left out or doubled moves a ratio by a third.

# hueptat_startup layout

The start-up is drawn by `layout/hueptat_startup.tcl` in the same way, with every device in its own guard ring. Its vias have square pads (`via_pads`), where the core's take the kit's enclosures. `make plots` writes `doc/hueptat_startup.png`.

![hueptat_startup](hueptat_startup.png)

## Ports

| Port | Layer | Place |
|---|---|---|
| vdd | metal 2 | wire across the reference chain in the gap nearest the sense copy |
| vss | metal 1 | bottom rail under the chain column and the PMOS column |
| pgate | metal 2 | wire below the sense copy, from its gate to the pgate trunk |
| pcasc | metal 2 | wire below the sense cascode, from its gate to the kick drain |
| ok | metal 3 | ok trunk right of the logic column |
| en | metal 3 | bottom edge, first trunk right of the logic column |
| sleep | metal 3 | bottom edge, second trunk |
| awake | metal 3 | bottom edge, third trunk |

## Floorplan

The left column holds the reference chain (MNR1..MNR10) with the pull-down diode, the sense pull-down and the ok pull-down above it. The en keeper MEK and the leakage device MEL sit below MNR1, each in its own ring tied to the vss spine, with their drains on metal 2 to the en trunk. MEK's gate reaches the sleep trunk on metal 2, and MEL's gate is tied to its source on metal 1. The drain of MNR1 reaches vdd on metal 2 down the left strips of the chain.

The PMOS column (sense copy, sense cascode, ok copy) sits in the middle. The logic column at the right holds the inverters and the kick devices, with the nfet rings on a vss spine and the pfet rings on a vdd spine. The en receiver's nfets (MR1N, MR2N) and the two off switches MSS and MSO extend the logic column downwards. MR1P and MR2P sit in an n-well of their own beside MR1N and MR2N, so that each inverter's gate and drain wires run straight through to the trunks. MSK sits below the kick devices, with its source on its right ring side and its drain on a jumper that carries kicksrc up to both kick sources.

Every net leaves the logic column on metal 2 to a metal-3 trunk. The en, sleep and awake trunks run down to the bottom edge. awake also crosses the PMOS column on metal 2 to the chain's gate spine. The cell is 2276 um2 (hueptat_startup.area_um2 of `signoff run signoff/hueptat_core.toml`, drawn layout), against 2427 um2 with the four-segment en pull-down that the keeper replaced.

# Branch layouts

The reference and PTAT branches are drawn by `layout/hueptat_refbranch.tcl` and `layout/hueptat_ptatbranch.tcl`. Their mirror units live in `hueptat_mirror`, so each branch holds only its resistor string, its off switch and, in the reference branch, Q1.

![hueptat_refbranch](hueptat_refbranch.png)

![hueptat_ptatbranch](hueptat_ptatbranch.png)

## Ports

| Cell | Port | Layer | Place |
|---|---|---|---|
| hueptat_refbranch | vss | metal 1 | bottom side of the substrate ring |
| hueptat_refbranch | vbg | metal 2 | wire above the ring, from the switch drain to the top of segment 1 |
| hueptat_refbranch | sleep | metal 1 | left edge, outside the ring |
| hueptat_ptatbranch | vss | metal 1 | bottom side of the substrate ring |
| hueptat_ptatbranch | vp | metal 2 | wire above the ring, from the switch drain to the top of segment 1 |
| hueptat_ptatbranch | sleep | metal 1 | left edge, outside the ring |

## Floorplan

Each resistor is one generator array of 56 res_high_po segments (W = 0.69, L = 20), the same unit as R1 in the core. Segments 1 to 54 are strapped in series on metal 1 at alternate ends, and the two end segments are dummies with both ends on the ring. The output leaves from the top of segment 1. In the reference branch the top of segment 54 rises to metal 2 and runs to Q1's emitter, and in the PTAT branch it is strapped to the dummy beside it.

Q1 (pnp_05v5_W3p40L3p40) is the kit's fixed cell, placed right of the array. A strip of local interconnect ties its base ring to its collector ring, which is a substrate tap, so both sit on vss as in the schematic. The off switch (W = 0.42, L = 0.5) sits left of the array. Its source runs down to the ring on metal 1 and its drain rises on metal 2 to the output wire.

One substrate ring encloses each cell and is tied to vss on metal 1 along the bottom. The reference branch is 2457 um2 and the PTAT branch 2185 um2 (area_um2 of `signoff run signoff/hueptat_core.toml --only drc,lvs`, drawn layout).

## Branch row

`bench/branch_dc.spice` feeds 1 uA into each extracted branch and prints R2 against R3 and Q1's VEB. Its rows in `signoff/hueptat_core.toml` hold the ratio within 0.5% of 1, which a missed or shorted segment (1.9%) breaks, and VEB within 0.5 to 0.85 V. At typical, slow_cold and fast_hot the ratio reads 1.000 and VEB 0.680, 0.807 and 0.560 V (`signoff sim signoff/hueptat_core.toml branch_dc`, extracted branches).

With both branches extracted, `tempco` and `line` at typical give the same DC figures as with the branches' schematics (temp_error_c 0.763 C, vptat_span_mv 230.8, vref_drift_ppm_k 19.4, vref_line 1.15 mV at 85 C), because the extracted segments equal the schematic's and extraction adds only capacitance. The core and mirror were simulated from their schematics in that run.

# Buffer and filter timer layouts

Both buffers and the filter timer are drawn on the same primitives, each in its own tap rings with its ports on metal at the cell edge. Their ports, floorplans and matching are described with their pictures in `doc/notes/layout_hueptat_buf_ptat.md`, `doc/notes/layout_hueptat_buf_ref.md` and `doc/notes/layout_hueptat_filter_timer.md`:

- VPTAT buffer, 6877 um2: input pair in quarters and mirror load in halves, both common-centroid with dummies, the tail and M7 about one centroid, the 6 pF filter and the Miller capacitor over the devices.
- VREF buffer, 4935 um2: input pair and load in halves with dummies, the bias mirror, tail and sink as equal fingers, the 4 pF filter over the input side and the Miller capacitor over the second stage.
- Filter timer, 8416 um2: the 200 res_high_po segments in two rows with end dummies, the 56 x 56 um MIM over half of them, the nine transistors beside the string.

The wire estimates left both buffer schematics once their layouts existed, and each cell passes DRC and LVS in `signoff run signoff/hueptat_core.toml`.
