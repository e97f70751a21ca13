# Buffer offset on the precharged filters

While en is low and until the filter timer runs out, each input filter hangs on its buffer's output, so at the release it holds the input plus the buffer's offset. That step then decays through the branch and the filter. We cut the step by making the buffers' offsets smaller and the filters smaller, and the VREF filter's switches became transmission gates so that the filter sits at vss while off.

| Device | Before | Now |
|---|---|---|
| VPTAT buffer input pair M1, M2 (pfet_01v8_lvt) | W = 16, L = 2 | W = 48, L = 6 |
| VREF buffer mirror load M3, M4 (pfet_01v8_lvt) | W = 16, L = 2 | W = 32, L = 4 |
| VPTAT filter CF | 8 pF (64 x 64 um) | 6 pF (55 x 55 um) |
| VREF filter CF | 8 pF (64 x 64 um) | 4 pF (45 x 45 um) |
| VREF filter switches | pfet_01v8 MFI, MFO | MFI, MFO with nfet_01v8 MFIN, MFON beside them |

## Why the offset sets the spread

Figures in this note are from the schematic buffers and filter timer with the core, mirror array, start-up and branches extracted, at typical unless named. Offsets come from `.op` hand decks built on the decks that `signoff sim signoff/hueptat.toml wake --samples 10` wrote, with the same seeds, and ideal-release runs from the same decks with the timer replaced by two ideal sources. Hand runs need the kit's `spinit` as `.spiceinit` (`ngbehavior=hsa` and `ng_nomodcheck`), or the samples do not match signoff's.

Before the change the wake-up over 10 samples read 11.90 to 22.81 us, 6 of 10 over the 20 us goal. The VPTAT buffer's offset was -1.37 mV without mismatch and -3.68 to +6.21 mV over the samples, the VREF buffer's +0.25 mV and -1.29 to +4.48 mV. The sign matters as much as the size. At the release (11.6 us after en at typical) the branches themselves are still 1.4 mV (vp) and 2.0 mV (vbg) below final, and that residue then settles with the filter's time constant as well. A sample whose offset cancels the residue wakes in 11.9 us, and one whose offset adds to it takes 22.8 us.

Two ways out were ruled out by analysis:

- Precharge from the input side. The branch is a current into its resistor string, so anything that charges the filter from that side either settles with the string's resistance times the filter (4.3 to 5.6 us) or needs a second low-impedance copy of vp, whose own mirror and resistor mismatch (about 1% of 0.55 V) exceeds the buffer's offset.
- A loop through the same buffer. Any connection that servoes the filter with the buffer's own input pair leaves that pair's offset on it, whichever input the filter hangs on.

So the offset was made smaller, and the filter with it, as far as the reading-noise row allows.

## Attempts

| Attempt | Change | Offsets over 10 samples (VPTAT, VREF) | Other rows | Worst wake-up, 10 samples |
|---|---|---|---|---|
| 0 | design as it was | -3.68 to +6.21 mV, -1.29 to +4.48 mV | | 22.81 us (typical) |
| 1 | VPTAT pair W = 32, L = 4, VREF load W = 32, L = 4 | -2.27 to +2.95 mV, -1.00 to +2.97 mV | | |
| 2 | VPTAT pair W = 48, L = 6, VREF pair and load W = 32, L = 4 | -1.80 to +1.93 mV, -0.64 to +2.15 mV | ref_buffer_pm 63.96 deg at fast_hot (81.9 before) | |
| 3 | as 2, VREF pair back to W = 16, L = 2 | | ref_buffer_pm 73.06 deg at fast_hot | 21.46 us (typical), 5 of 10 over 20 us |
| 4 | as 3, both filters 6 pF | | reading_noise 0.0978 K at fast_hot | 20.71 us (slow_cold, sample 7), 1 of 30 over |
| 5 | as 4, VREF filter 4 pF | | reading_noise 0.0980 K at fast_hot | 19.96 us (slow_cold, sample 10), none of 30 over |

The VREF pair alone at W = 32, L = 4 gave 71.86 deg, so in the second attempt the pair and the load each cost about 9 deg of the VREF buffer's margin, while the load carries most of its offset (`mismatch_slope_shares.md`). The VPTAT pair at nine times its area costs that buffer 6 deg (79.15 deg at fast_hot). A larger VPTAT load (W = 8, L = 4, with M6 following) moved the VPTAT offsets by at most 0.65 mV and left the largest (2.05 mV at slow_cold, sample 10) where it was, since the degenerated load's share is small, so it was dropped.

Without mismatch the VPTAT buffer's systematic offset fell from -1.37 to -0.65 mV as its pair's output resistance grew with L.

The VREF side of a reading is weighed by VPTAT/VREF (about 0.45), so its filter could shrink to 4 pF for 0.0002 K of reading noise. In the fourth attempt the last sample over the goal was VREF's, with a 3.0 mV offset at slow_cold, and 4 pF brought it from 20.71 to 18.44 us (hand deck). The last attempt is the design. Its figures are from `signoff sim signoff/hueptat.toml wake --corner typical,slow_cold,fast_hot --samples 10`:

| Figure (schematic buffers) | typical | slow_cold | fast_hot |
|---|---|---|---|
| Wake-up, no mismatch | 18.30 us | 13.95 us | 18.26 us |
| Worst of open and closed, 10 samples | 16.57 to 19.27 us | 13.91 to 19.96 us | 16.64 to 18.55 us |

The worst sample (slow_cold, sample 10) is on the VPTAT side, with a 2.05 mV offset, so the goal holds with 0.04 us to spare. The wake_up_mismatch rows judge this figure at every corner.

The other rows at the three corners, without mismatch (`signoff sim signoff/hueptat.toml BENCH`, every bench but wake and the command benches), against the datasheet's whole run before the change (ptat_buffer_recovery from a sample run at the parent commit):

| Row | Before | Now | Where |
|---|---|---|---|
| ref_buffer_pm | 81.9 deg | 73.2 deg | fast_hot |
| ptat_buffer_pm | 85.4 deg | 79.2 deg | fast_hot |
| ptat_buffer_recovery | 1.45 us | 1.41 us | slow_cold |
| reading_noise | 0.096 K | 0.098 K | fast_hot |
| trimmed_noise | 0.114 C | 0.113 C | fast_hot |
| supply_current | 16.45 uA | 16.45 uA | typical |
| wake_up_cycled | 20.77 us | 18.50 us | typical |
| startup_brownout_recovery | 35.3 us | 25.60 us | slow_cold |
| temp_error, 30 samples | | 0.78 C | slow_cold, 1.98 V |
| temp_error_corrected, 30 samples | 0.14 C | 0.136 C | slow_cold, 1.62 V |
| one_point_trim_mismatch, 30 samples | 1.057 C | 1.064 C | slow_cold, 1.98 V, sample 12 |

The one-point figure above used the trim constants of the old buffers. With the constants regenerated on the new ones (`make trim-constants`), the whole run reads at most 0.87 C (`signoff run signoff/hueptat.toml`, slow_cold, 1.98 V, sample 12), since the larger VREF mirror load takes its share of the slope's mismatch (`mismatch_slope_shares.md`).

## Release time

The filter timer is to start its wait at the kick's release, so the precharge must not depend on today's release time. With the timer replaced by ideal sources releasing the filters at a fixed time after en (typical, without mismatch and the three samples with the largest offsets):

| Release after en | 8 us | 10 us | 12 us | 14 us | 16 us |
|---|---|---|---|---|---|
| Attempt 0, no mismatch | 29.20 us | 22.44 us | 20.41 us | 20.05 us | 20.85 us |
| Attempt 0, worst of samples 6, 9, 10 | 28.84 us | 23.51 us | 22.86 us | 25.19 us | 27.45 us |
| Attempt 3, no mismatch | 29.48 us | 22.77 us | 19.53 us | 17.66 us | 16.98 us |
| Attempt 3, worst of samples 6, 9, 10 | 29.70 us | 23.34 us | 21.15 us | 20.99 us | 22.26 us |
| Attempt 4, no mismatch | | | 18.00 us | 16.58 us | 16.03 us |
| Attempt 4, worst of samples 6, 9, 10 | | | 19.15 us | 19.27 us | 20.80 us |
| Attempt 5, no mismatch | | | 18.01 us | 16.59 us | 16.03 us |
| Attempt 5, worst of samples 6, 9, 10 | | | 19.15 us | 19.27 us | 20.80 us |
| Attempt 5 at slow_cold, no mismatch | | | 16.26 us | 14.03 us | 16.03 us |
| Attempt 5 at slow_cold, worst of samples 7, 10 | | | 16.40 us | 19.85 us | 22.23 us |

A release before about 11 us leaves the core itself unsettled (25 mV on vp at 8 us at typical), and no precharge recovers that. After a later release the offset still has to decay, and the smaller offsets and filters have cut the time from a 16 us release to the worst of those samples from 11.4 us to 4.8 us at typical. That decay adds to the release time, so at typical and slow_cold the goal holds under mismatch for releases from about 12 to 14 us after en, and a release at 16 us misses it by up to 2.2 us (slow_cold, sample 10). The timer should therefore release as soon as the core has settled rather than with margin beyond it.

At the crossing ff, res and cap high, -40 C, 1.98 V, where today's timer releases at about 7 us, the wake bench reads 19.79 us with the switches open and 21.94 us closed (39.7 and 42.1 us in the design review of the power-down mode), and 21.61 to 22.32 us over 10 samples (`signoff sim bench/crossings.toml wake --corner ff_high_cold`). That crossing waits on the timer's repair.

## Filters while off

MFI and MFO of the VREF buffer were pfet_01v8 alone. With the output held at vss and the filter near vss, neither conducted, and the filter kept the charge it had when en fell. The off bench now prints the higher of both filter nodes from 10 us after en falls (row off_filter_nodes, 10 mV).

| off_filter_mv (`signoff sim signoff/hueptat.toml off`) | typical | slow_cold | fast_hot |
|---|---|---|---|
| PMOS switches | 919.7 mV | 1040.7 mV | |
| Transmission gates | 0.0010 mV | 0.0002 mV | 0.21 mV |

The VPTAT buffer's filter switches are nfet_01v8 with their gates on charging and filtering, which pass vp at 0.42 to 0.66 V with 1 V of gate drive to spare and pass vss while off, so that filter was already at vss.

## With the RC filter timer

The figures above were taken with the PMOS-stack timer. The RC timer that counts from ok (`wake_filter_timer_rc.md`) first had a 60 x 60 um MIM and released the filters 13.5 us (typical), 14.3 us (slow_cold) and 12.1 us (fast_hot) after en, later than the 12 to 14 us for which these offsets and filters were tuned. The worst sample then read 21.03 us, so the MIM was cut back. Each run is `signoff sim signoff/hueptat.toml wake --corner C` with its 10 samples, in a copy of the project with only the timer's MIM changed:

| Timer MIM | Release, typical / slow_cold / fast_hot | Worst sample, typical | Worst sample, slow_cold | Worst sample, fast_hot |
|---|---|---|---|---|
| 60 x 60 um | 13.54 / 14.25 / 12.12 us | 19.87 us | 21.03 us (sample 2) | 18.46 us |
| 58 x 58 um | 12.70 / 13.37 / - us | 19.63 us | 20.45 us (sample 2) | |
| 56 x 56 um | 11.88 / 12.52 / 10.62 us | 19.61 us | 20.11 us (sample 2) | 18.68 us |
| 54 x 54 um | 11.09 / 11.71 / - us | 19.85 us | 20.15 us (sample 2) | |

Sample 2 at slow_cold sets the worst case in every run. Its VPTAT is still 1.9 mV below final 1.4 us after the release and decays with about 4.6 us, so an earlier release leaves more of the branch's own settling in the filter and a later one more of the offset. The minimum lies near 56 x 56 um, which is the design. The 20 us goal of wake_up_mismatch_goal is missed there in one of 30 samples, by 0.09 us in the whole run that CI makes, so it stands in `signoff/pending`, while wake_up_mismatch (50 us) holds with 30 us to spare. A smaller VPTAT filter would shorten the decay, but reading_noise already reads 0.098 K of its 0.1 K at fast_hot.
