# Which devices set the slope's spread

The one-point trim takes the offset at 27 C and keeps the design's gain, so whatever mismatch does to the slope of VPTAT/VREF over temperature stays in every reading. At -40 C, 67 K from the trim point, 1% of slope is 0.67 K.

## Method

`make mismatch-shares` (`bench/mismatch_shares.py`) runs the whole front end at typical, 1.8 V, at -40, 27 and 85 C, once with no mismatch and once for every device with its own mismatch alone. The device is pointed at a copy of the kit's subcircuit in which the kit's random draw is replaced by a fixed shift of one sigma, so the threshold moves by exactly the kit's own per-device sigma (for a W = 2, L = 4 lvt unit 10.89 mV / sqrt(8) = 3.85 mV, which the printed vth confirms). `delvto` on an instance line would do nothing. Resistors take their head and body draws as two runs, and Q1 its IS and BF draws. Identical devices on the same nodes (the 8 MN1 units, the segments of one resistor string) are shifted together and their variance divided by their count. Every other device is shifted alone, and the shares add as variances.

From the three points the script takes the slope (85 C against -40 C) and the one-point error at each end, the design's gain times the change of the ratio there less its change at 27 C. The same script runs 30 seeded kit samples with every device drawing its mismatch, as a check on the linear sum. The cells are the schematics, and the results land in `build/mismatch_shares/`.

## Results with today's units

Schematic, typical, 1.8 V, ten units W = 2, L = 4, from `make mismatch-shares` at the commit that added it, before the units moved into their own cell. Nominal gain 667 K per unit of ratio.

| Devices | Slope, 1 sigma (%) | One-point error at -40 C, 1 sigma (K) | Share at -40 C (%) | One-point error at 85 C, 1 sigma (K) | Ratio at 27 C, 1 sigma (%) |
|---|---|---|---|---|---|
| MP2 units | 0.832 | 0.523 | 57.7 | 0.517 | 0.759 |
| MP0 units | 0.455 | 0.304 | 19.5 | 0.265 | 0.595 |
| MP1 unit | 0.410 | 0.281 | 16.6 | 0.232 | 0.490 |
| MN0 | 0.139 | 0.093 | 1.8 | 0.081 | 0.158 |
| VREF buffer mirror load M3, M4 | 0.152 | 0.090 | 1.7 | 0.100 | 0.133 |
| R3 | 0.082 | 0.054 | 0.6 | 0.048 | 0.084 |
| MP3 units | 0.138 | 0.054 | 0.6 | 0.118 | 1.647 |
| VREF buffer input pair M1, M2 | 0.068 | 0.045 | 0.4 | 0.041 | 0.069 |
| R2 | 0.072 | 0.043 | 0.4 | 0.047 | 0.037 |
| MN1 | 0.050 | 0.034 | 0.2 | 0.029 | 0.057 |
| VPTAT buffer mirror load M3, M4, RS3, RS4 | 0.035 | 0.024 | 0.1 | 0.022 | 0.114 |
| R1 | 0.011 | 0.017 | 0.1 | 0.007 | 0.098 |
| Q1 | 0.031 | 0.016 | 0.1 | 0.023 | 0.006 |
| pcasc bias MPB, MNB | 0.018 | 0.015 | 0.0 | 0.007 | 0.009 |
| MC0, MC1, MC2, MC3 cascodes | 0.022 | 0.017 | 0.1 | 0.012 | 0.036 |
| VPTAT buffer input pair M1, M2 | 0.007 | 0.007 | 0.0 | 0.003 | 0.457 |
| MNC1, Rc, both buffers' tails, bias and outputs | 0.002 | 0.001 | 0.0 | 0.001 | 0.004 |
| All listed devices (root sum of squares) | 1.073 | 0.689 | 100.0 | 0.655 | 2.043 |
| 30 kit samples, every device drawing | 0.940 | 0.579 | | 0.598 | 2.196 |

The linear sum and the samples agree within what 30 samples can resolve (about 13% on a sigma). The start-up, filter timer and off switches are not in the table but draw in the samples.

## What the table says

- The ten pgate units give 94% of the one-point error's variance. The reference branch's MP2 units alone give 58%, the core's MP0 and MP1 36%, and the PTAT branch's MP3 units under 1%.
- A unit in moderate inversion turns a threshold shift into a current error of gm/Id times the shift, and gm/Id falls about as 1/T (11.5 /V at -40 C, 7.8 /V at 85 C). The branch current is PTAT, so the voltage error comes out nearly constant over temperature.
- On VPTAT such a constant is an offset, which the one-point trim removes. That is why MP3 moves the ratio at 27 C by 1.65% one sigma, the largest single term, yet the slope by only 0.14%.
- On VREF the same constant scales the whole ratio, which is a gain error. MP2 sets VREF's PTAT part directly, and MP0 and MP1 set I0, which reaches VREF through every branch.
- The buffers, the resistors, Q1, the cascodes and MN1 together give under 4%. Design review E4 named MP3 against MP0 from the spread of VPTAT at 27 C, which the offset trim now takes out.

## Unit size

The units go to W = 6, L = 12, nine times today's gate area at the same W/L of 0.5, so Vdsat, the inversion level and the headroom rows stay where design review T1 put them. Threshold mismatch falls as the square root of the area, and so does the mirror share of the error.

The same script gives the figures below before and after the change (schematic, typical, 1.8 V). The second run is `make mismatch-shares` on the mirror cell with W = 6, L = 12 units and the buffers' pgate copies at the same L.

| Unit | Slope, 1 sigma (%) | One-point error at -40 C, 1 sigma (K) | at 85 C (K) | Mirror units' share at -40 C |
|---|---|---|---|---|
| W = 2, L = 4, linear sum | 1.073 | 0.689 | 0.655 | 94% |
| W = 2, L = 4, 30 kit samples | 0.940 | 0.579 | 0.598 | |
| W = 6, L = 12, linear sum | 0.446 | 0.292 | 0.268 | 69% |
| W = 6, L = 12, 30 kit samples | 0.482 | 0.309 | 0.297 | |

The worst of 30 samples lands near 2.3 sigma, about 0.7 K at -40 C, which leaves room under the 1.0 C goal for the trim's own residual once the fixed curvature is in. After resizing, MN0 (0.094 K) and the VREF buffer's mirror load (0.091 K) come next. Sixteen times today's area (W = 8, L = 16) would only bring the sum to about 0.24 K, and its gate capacitance would exceed the whole 7.7 pF pgate MIM that it has to replace.

The longer unit needs 28 mV more VSG at the same current, so every other copy on pgate has to follow it to L = 12 (see `mirror_unit_length.md`). The larger gates add capacitance on pgate, which lets the pgate MIM in the core shrink.

## The one-point goal

The one-point row (3.0 C) is met, and its 1.0 C goal is a stretch row. These are the attempts on it, each the worst of 30 samples at each corner and both supplies (tempco, extracted core and start-up, trimmed at 1.8 V):

| Attempt | Trim form | Mirror units | Worst | Where |
|---|---|---|---|---|
| 1 | ratio taken as proportional to absolute temperature | W = 2, L = 4 | 4.84 C (typical only) | typical, 1.62 V |
| 2 | offset only, design gain and fixed curvature | W = 2, L = 4 | 2.56 C | slow_cold, 1.98 V |
| 3 | the same | W = 6, L = 12 in one array, mirror and branches extracted too | 1.057 C | slow_cold, 1.98 V, sample 12 |
| 4 | the same | as 3, with the VREF buffer's mirror load at W = 32, L = 4 and the VPTAT buffer's pair at W = 48, L = 6 (`wake_precharge_offset.md`) | 0.870 C | slow_cold, 1.98 V, sample 12 |

In the third run the same sample reads 0.90 C at typical and the one sigma spread is 0.21 to 0.23 C over the corners (`signoff sim signoff/hueptat.toml tempco`, all corners, 30 samples). The linear sum above puts the mirror units at 69% of the variance, MN0 and the VREF buffer's mirror load at about 10% each. W = 8, L = 16 units would bring the sum from 0.29 to about 0.24 K at -40 C, enough for the goal, but the gate capacitance on pgate would grow by another 5 pF and the wake-up, which already misses its 20 us goal with today's units (doc/notes/wake_mirror_capacitance.md), would slow further. The fourth attempt took the VREF buffer's load share instead, when the buffers were resized for the wake-up under mismatch, and it meets the goal at every corner (`signoff run signoff/hueptat.toml`, typical 0.71 C, fast_hot 0.78 C).
