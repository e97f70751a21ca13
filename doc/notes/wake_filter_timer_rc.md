# Filter timer counted by an RC from ok

The filter timer (`hueptat_filter_timer`) holds both 8 pF input filters on their buffer outputs after en rises and moves them to the buffer inputs when an RC of res_high_po and MIM has charged past an inverter's threshold. The earlier timer, ten long PMOS from vdd into an NMOS gate capacitor counted from en (`buf_wake_timer.md`), had two faults. Its inner stack nodes kept their charge through a short en pulse, so the next wait ended early (design review P1), and at ff, res and cap high, -40 C, 1.98 V it released at 7 us, before the core had settled (P2).

## Circuit

| Device | Size | Role |
|---|---|---|
| MH1P, MH1N | W = 0.42, L = 1 | hold = not ok |
| MWP | pfet_01v8, W = 1, L = 0.5 | cuts the string from vdd while hold is high |
| RT | 200 segments of res_high_po, W = 0.69, L = 20 (about 2 MOhm) | charges CT from vdd |
| CT | cap_mim_m3_1, 56 x 56 um (6.3 pF) | timing capacitor |
| MWR | nfet_01v8, W = 2, L = 0.5 | empties CT, and through RT every node of the string, while hold is high |
| MI1P, MI1N | pfet_01v8_lvt W = 1, L = 1 against nfet_01v8 W = 0.42, L = 4 | threshold about one lvt VT below vdd, 0.6 to 0.7 of the supply |
| MWF | pfet_01v8, W = 0.42, L = 4 | pulls the timing node to vdd once charging falls |
| MI2P, MI2N | W = 0.42, L = 1 | second switch phase |

The wait starts when ok rises. MSO holds ok's sense node at vss while asleep, so ok falls within a few ns of en, and after en rises ok reads high only once the core carries about four times the current that releases the kick. It rises 0.10 to 0.24 us after en, within 0.12 us of the kick node's fall, so counting from ok gives the wait that the kick's release would, and the start-up needs no new port. It also restarts the wait whenever the core stops, for example in a supply dip. While ok is low, MWP is off and MWR holds the timing node at vss, so every node of the string drains through RT and the timer draws only leakage. Once it has run out the node sits at vdd behind MWF and draws nothing either. The RC follows the filters' own RC over process, passives and temperature. The lvt threshold puts the crossing at 0.6 to 0.7 of the supply, where a wait of one time constant needs the least RC, and the wait then follows the process as the core's settling after the kick does.

The timer is a schematic cell typed by `xschem/hueptat_branches.py`. Drawn, RT would take about 7400 um2 and CT 3600 um2 (estimated from the branch cells' 54-segment strings).

## Attempts

We first swept an ideal release (a voltage source on charging and filtering at a fixed time after en) in hand decks built from the wake decks that signoff wrote, extracted core, mirror array, start-up and branches, switches open. These hand decks dropped the corner's parameters that signoff appends after the control block, so every hand figure below has the corner's process, passives and temperature at 1.8 V. The Result table is from signoff's own runs at the corners' supplies.

| Release after en (ideal switches) | 6 us | 8 us | 10 us | 12 us | 14 us | 16 us |
|---|---|---|---|---|---|---|
| Wake-up, typical | 33.30 us | 29.22 us | 22.42 us | 20.38 us | 20.02 us | 20.80 us |
| Wake-up, slow_cold | 40.53 us | 39.06 us | 33.46 us | 18.82 us | 18.38 us | 19.90 us |
| Wake-up, fast_hot | 24.79 us | 20.68 us | 19.83 us | 19.33 us | 19.41 us | 20.40 us |
| Wake-up, ff_high_cold | 45.38 us | 38.39 us | 41.46 us | 28.57 us | 22.21 us | 21.05 us |

The kick releases 0.21 to 0.28 us after en at every corner, so the wait is almost all timer. The best release is about 14 us at typical and slow_cold, 12 us at fast_hot and 16 us or later at ff_high_cold. The RC has to be longer where the passives are high, and longer on the fast process than on the slow one for the same passives.

Hand decks with the timer below, counted from an inverter on the kick (release in us after en, wake-up in brackets):

1. RT of 160 segments, CT 50 x 50 um, threshold inverter W = 2 pfet_01v8 against W = 0.42 nfet_01v8, both L = 1: 4.68 us at typical (37.11 us) and 5.37 us at ff_high_cold (46.29 us). The timing node crossed at 0.42 of the supply, since the regular pfet's VT is high.
2. RT of 200 segments, CT 55 x 55 um, pfet W = 4: 7.08 us at typical, 8.19 us at slow_cold, 5.96 us at fast_hot and 8.07 us at ff_high_cold (34.05, 39.15, 23.69 and 38.79 us). The threshold stayed near 0.44 of the supply and followed the NMOS, so the fast process shortened the wait.
3. The same RC with an lvt pfet of W = 1, L = 1 against an nfet of L = 4: 11.59, 12.28, 10.43 and 13.81 us (20.72, 18.12, 19.83 and 22.54 us). The spread over the corners now matches the ideal sweep's within about 5%.
4. CT 60 x 60 um: 13.65, 14.45, 12.30 and 16.29 us (19.67, 17.37, 19.35 and 19.76 us). CT 64 x 64 um: 15.43, 16.32, 13.91 and 18.42 us (19.84, 18.70, 19.28 and 20.89 us).
5. CT 60 x 60 um counted from ok instead of the kick: 13.54, 14.35, 12.18 and 16.20 us (19.67, 17.30, 19.37 and 19.75 us).
6. With the smaller buffer offsets and filters (`wake_precharge_offset.md`) the best release moved earlier, and CT of 56 x 56 um gave the shortest worst wake-up over the mismatch samples. This is the design.

## Result

Figures from `signoff run signoff/hueptat.toml` (ff_high_cold: `make crossings`, `doc/crossings.md`), core, mirror array, start-up and branches extracted, buffers and timer as schematics, with the smaller buffer offsets and filters of `wake_precharge_offset.md`. release_us is the time from en rising to filtering crossing half the supply.

| Figure | typical | slow_cold | fast_hot | ff_high_cold | Before |
|---|---|---|---|---|---|
| release_us (wake) | 11.88 us | 12.52 us | 10.62 us | 14.25 us | 11.64 us at typical, 7.0 us at ff_high_cold |
| Wake-up to 0.5 mV, switches open (wake) | 18.10 us | 15.30 us | 18.23 us | 18.12 us | 20.59, 18.70, 19.99, 44.66 us |
| Wake-up, switches closed (wake) | 18.09 us | 15.37 us | 18.26 us | 18.17 us | 20.62, 18.73, 20.02, 45.53 us |
| Worst of open and closed over 10 mismatch samples (wake) | 19.61 us | 20.11 us | 18.68 us | not run | 22.81 us at typical |
| Worst wake-up after 35, 50 and 70 ns pulses (wake_pulses) | 18.18 us | 15.70 us | 18.27 us | 19.10 us | 37.9 us at slow_cold, 45.4 us at ff_high_cold (design review P1) |
| Release after a 35 ns pulse (wake_pulses) | 11.62 us | 12.11 us | 10.47 us | 13.97 us | 5 to 7 us |
| Worst wake-up over the ramp and 1, 10, 100 us pulses (wake_cycle) | 18.13 us | 15.38 us | 18.29 us | not run | 20.77 us at typical |

The before column is the design with its PMOS-stack timer and the old buffers, run with the same decks, except where the design review is named. After a short pulse the release comes within 0.45 us of a clean start's, so every node was emptied. The locked tempco rows on the start-up and switches still hold (switch_leakage at most 0.021 nA, startup_kick_leak at most 0.010 nA, startup_sense_ratio at least 18.7), and the off rows at every corner (`doc/notes/startup_en_keeper.md`).
