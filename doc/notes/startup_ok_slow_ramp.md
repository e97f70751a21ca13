# ok rises early on a slow ramp at fast_hot

The row startup_ok_dead_high allows ok to read high for at most 10 us while the core carries under a tenth of its current. It read 1 us before the mirror units moved to W/L 0.5 (design review T1). Afterwards startup_slow at fast_hot read 73 us on the extracted core, all of it on the 1 ms ramp.

On that ramp the sense copy beats its pull-down at about 0.99 V of supply, because the gate-at-vdd reference chain carries little current there. The kick lets go with the core at about 3% of its current, and ok follows vdd from then on. The core then has to regenerate on its own, which it does slowly near 1 V. The stronger units need more headroom, and pgate carries the large compensation capacitors. The core reached 10% at 1.02 V (schematic, MNB at its old size), 30 mV and 15 us after ok.

We made three attempts, each a `signoff sim ... startup_slow --corner fast_hot` run.

1. MNB back at MN0's current density (W = 16 um). The wider MN0 had lowered node A and with it the pcasc bias current, so pcasc sat high and the MP0 units were short of headroom at low supply. This took the figure from 73 us to 15 us (schematic) and 16.5 us (extracted), and it is kept because the reference branch needed it too.
2. A pull-down twice as strong (MNPD W = 2 um), so that the kick holds to a higher core current. This gave 14.5 us (schematic). The release point hardly matters, because the core current climbs steeply with supply there. It was not kept.
3. pcasc 20 mV lower (MPB L = 6 um). This gave 11 us (schematic), but it left the reference-branch cascode 27 mV above Vdsat at ff, res low, 85 C, 1.62 V. It was not kept.

The pgate capacitors then grew from 38 to 44 um squares, so that the core loop keeps 60 degrees on the extracted core (design review T6). The slower regeneration moved this row to 88.5 us at fast_hot, and the row stands in `signoff/pending` with that figure.

All of this happens near 1 V, well below the 1.62 V supply range, where the MCU is held in reset by its own brown-out detector.

## Fix

The fourth attempt gave ok its own sense node. A second copy (MPO with its cascode MCO, both W=2 L=4 on pgate and pcasc) works against a pull-down MNPO four times MNPD (W=4 L=20 on pbias), and two inverters (MI3, MI2) buffer it to ok. ok now rises only once the core carries about four times the current that releases the kick, so the kick still lets go early and the core regenerates while ok stays low. The kick node keeps its own copy and pull-down, and its sense ratio row is unchanged.

- startup_slow on the extracted start-up: ok_dead_high_us 1.77 at fast_hot, 2.55 at slow_cold and 0.34 at typical (schematic before drawing: 2.0, 0.23 and 0.47).
- The ok node's pull-down draws at most a quarter of a unit's current once ok is high, and idle still reads 16.97 uA at typical.
- tempco prints ok_high_min, the lowest ok as a share of vdd over -40 to 85 C, for the new row startup_ok_high. It reads 1.0 at slow_cold and 1.98 V, where the sense ratio is lowest (19.9, so 5.0 on the ok node).
- The start-up grew from 1706 to 2006 um2. MNPO sits above MNPD and takes pbias on metal 2 from MNRD's gate contact, so the planted pull-down fault still leaves it on pbias, as in the schematic.
