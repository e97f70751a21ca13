# Wake-up slower with the larger mirror units

The wake-up goal of 20 us, a stretch row, was met at 19.62 us (typical) before the mirror units grew from W = 2, L = 4 to W = 6, L = 12. With the ten larger units in `hueptat_mirror` and one of the two pgate MIMs removed, the wake deck reads 20.59 us at typical, 18.70 us at slow_cold, and 20.62 us with the switches closed (`signoff run signoff/hueptat.toml`, extracted core, mirror, start-up and branches).

The cause is the gate capacitance on pgate. The larger units add about 7.6 pF of gate, and the removed MIM takes away 3.9 pF, so pgate carries about 3.7 pF more than before. The kick pulls that node down at a fixed current, so the core reaches 1% of its current 9.6 us after en rises, against 7.3 us before (wake_1pct_us, typical). The filter timer still counts from en and releases the filters at 10.5 to 13 us, which now leaves less time for the branches to settle before the release.

Removing the second MIM would give the time back, but core_loop_pm then falls to 58.1 degrees at slow_cold, under its 60 degree row (schematic, doc/notes/mirror_unit_length.md). The locked and project wake-up rows (50 us) hold with margin. The repair belongs with the filter timer that counts from the kick's release and follows the core over the corners. Smaller offsets and smaller filters later brought the wake-up to 18.30 us at typical with today's timer (`wake_precharge_offset.md`).
