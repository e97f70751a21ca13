# Filter timer layout

The filter timer is drawn by `layout/hueptat_filter_timer.tcl` on the shared primitives. `make build/layout/hueptat_filter_timer.gds` writes the GDS, and `make plots` writes `doc/hueptat_filter_timer.png`. The cell is 8415 um2 (hueptat_filter_timer.area_um2 of `signoff run signoff/hueptat_core.toml --only drc,lvs`, drawn layout), against about 11000 um2 estimated for the string and the capacitor side by side.

![hueptat_filter_timer](../hueptat_filter_timer.png)

## Ports

| Port | Layer | Place |
|---|---|---|
| vdd | metal 1 | left edge, spine on the left ring sides of the PMOS column |
| vss | metal 1 | bottom side of the resistor ring, joined to the NMOS spine by a rail |
| ok | metal 3 | bottom edge, first trunk |
| charging | metal 3 | bottom edge, third trunk |
| filtering | metal 3 | bottom edge, fourth trunk |

## Floorplan

RT is two rows of 100 res_high_po segments (W = 0.69, L = 20), each row one generator array of 102 segments at the branches' 1.17 um pitch with a dummy at each end. Row A runs from left to right and row B, above it, from right to left. Row A's last segment meets row B's first on a metal-1 strap across the gap at the right end, so rt_0 (top of segment 1) and timer (bottom of segment 200) both leave at the left end of the gap. Straps alternate on metal 1 between the ends of each row, as in the branches. The four dummies share one metal-1 run on each side, which carries all their ends down to the ring. One substrate ring encloses both rows and is tied to vss along the bottom.

CT (56 x 56 um) lies over the left half of the string, with its bottom plate on vss. A metal-4 strap from the top plate reaches the timer trunk left of the ring, and a metal-3 tab from the bottom plate drops onto the ring's vss wire below the rows. The two rows are 29.5 um apart, so the ring is as tall as the capacitor and the cell height is set by CT alone.

The nine transistors sit in two columns left of the ring, each device in its own guard ring (n-tap for the PMOS, p-tap for the NMOS). The PMOS column shares one n-well at the left edge, with its ring sides joined into the vdd spine. Each row pairs the devices that share a gate net:

| Row | PMOS | NMOS | Gate |
|---|---|---|---|
| 1 | MH1P | MH1N | ok |
| 2 | MWP | MWR | hold |
| 3 | MI1P | MI1N | timer |
| 4 | MI2P | MI2N | charging |
| 5 | MWF | | charging |

Gate contacts are lifted above their rings to metal-2 wires, and drains leave on metal 2 at the device height. Six metal-3 trunks (ok, hold, charging, filtering, timer, rt_0) run between the NMOS column and the ring. In row 2 the drains are on different nets, so MWP's rt_0 leaves 0.2 um above the row centre and MWR's timer 0.6 um below it.

## Matching and extraction

The timer compares one RC with a threshold, so it has no ratio to match. What it needs is that RT and CT are the filters' own kinds, so the segments are the branches' unit drawn by the same generator at the same pitch, with dummies at the row ends.

Extraction adds 0.27 pF from the timer node to vss beside the MIM device itself, and 0.25 pF spread along the string, about 30% more per segment under CT than beyond it (`signoff extract signoff/hueptat_core.toml hueptat_filter_timer`). The timer alone (`bench/timer_release.spice`, ok rising through 1 kOhm, both lines loaded with the buffers' switch gates) then releases later than its schematic at every corner of `signoff/hueptat_core.toml`:

| Release from ok (timer_release) | typical | slow_cold | fast_hot |
|---|---|---|---|
| Schematic (`--schematic`) | 11.77 us | 12.32 us | 10.55 us |
| Extracted | 12.41 us | 12.96 us | 11.19 us |

The shift is 0.64 us, or 5.5%, at each corner, so the wait still follows the corners as the schematic's does.

## Whole circuit

With the timer extracted, the wake benches at typical give the figures below (`signoff sim -j 1 signoff/hueptat.toml BENCH --corner typical`, with `--samples 0` except for the mismatch row). The schematic column is the same run with the timer as its schematic. Both columns have the core, mirror array, start-up and branches extracted and the buffers as schematics.

These runs listed the cell as drawn in `signoff/hueptat.toml`. The committed configuration keeps the schematic in the whole-circuit benches for now, because the buffers' extracted netlists would take CI past 30 minutes (`signoff/pending`), so the datasheet's whole-circuit figures have this cell as its schematic.

| Figure (bench) | Timer extracted | Timer schematic |
|---|---|---|
| release_us (wake) | 12.53 us | 11.88 us |
| Wake-up, switches open (wake) | 17.41 us | 18.10 us |
| Wake-up, switches closed (wake) | 17.42 us | 18.09 us |
| Worst of 10 mismatch samples (wake) | 19.62 us, sample 2 | 19.61 us, sample 2 (datasheet) |
| ok high with the core dead (wake) | 0.34 us | 0.34 us |
| Worst wake-up after 35, 50 and 70 ns pulses (wake_pulses) | 17.58 us | 18.18 us |
| Release after a 35 ns pulse (wake_pulses) | 12.19 us | 11.62 us |

The later release shortens the nominal wake-up by about 0.6 us at typical. Every row on wake and wake_pulses holds at typical.

The wake bench was also run once without mismatch at the other corners and at the ff crossing (ff, high passives, -40 C, 1.98 V, `signoff sim -j 1 --samples 0 bench/crossings.toml wake --corner ff_high_cold`), timer extracted. The schematic figures are the datasheet's.

| Figure (wake) | slow_cold | fast_hot | ff crossing |
|---|---|---|---|
| release_us, timer extracted | 13.15 us | 11.27 us | 14.95 us |
| release_us, timer schematic | 12.52 us | 10.62 us | 14.25 us |
| Worse of open and closed wake-up, timer extracted | 14.00 us | 17.94 us | 15.14 us |

Every wake row without samples holds there as well. The mismatch rows were run at typical only, and wake_pulses only at typical.

## DRC and LVS

The first draw passed Magic's DRC, the KLayout deck and LVS (210 devices and 5 ports, `signoff run signoff/hueptat_core.toml --only drc,lvs`). It took over the fixes of the earlier cells where they apply: the MIM generator's size clamp is turned off (`layout_mim_size.md`), the bottom-plate tab starts 0.2 um inside capm's edge (`layout_mim_plate_extent.md`), via2 and via3 stay outside capm and every metal-3 trunk stays more than 1.34 um from it (`layout_mim_top_plate.md`), and the via pads are square as in the start-up.
