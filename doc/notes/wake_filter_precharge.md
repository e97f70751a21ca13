# Wake-up and the input filters

The 8 pF MIM filters that band-limit the branch and core noise now sit at the buffer inputs, inside `hueptat_buf_ptat` and `hueptat_buf_ref`. While en is low, and until a wake timer runs out 10 to 13 us after en rises, MFO ties the filter to the buffer output and MFI keeps it off the input. The follower then charges the 8 pF from a low impedance while vp and vbg settle on their own few hundred fF. When the timer runs out the filter moves to the input with the output's voltage on it, which differs from the input by the buffer's offset (-1.4 mV for VPTAT and +0.25 mV for VREF at typical). That step then decays through R3 or R2 and Q1 with the filter's time constant of about 4.3 us.

The timer (`hueptat_filter_timer`, one cell for both buffers) is ten pfet_01v8 of W = 0.42, L = 20 in series from vdd with their gates on a local copy of sleep, charging an nfet gate capacitor (W = 8, L = 14, about 1 pF inverted) that MWR empties while off. Two inverters give the two switch phases, charging and filtering, which reach both buffers. The stack carries 26 to 81 nA over the corners whatever the core does.

## Why the filters set the wake-up

On waking the kick drives the mirror currents to several times their value for 2 to 3 us. At typical that pushed vp to 0.97 V against its final 0.547 V, and the filter then took about 6.7 time constants to come back within 0.5 mV. VPTAT was the later output at every corner (design review E1).

## Attempts

Every figure is from `signoff sim signoff/hueptat.toml BENCH --corner C --schematic`, unless a hand deck is named. Hand decks were built on the decks that signoff wrote for the wake bench, with the filter and switches edited into the cell netlists. Wake-up is the time from en rising to both outputs within 0.5 mV, switches open. The first attempt used the first draft of the wake deck, at ngspice's default tolerances, and the result table the committed deck.

1. Smaller filters, with no precharge.

   | Filter | Reading noise, fast_hot | Reading noise, slow_cold | Wake-up, fast_hot | Wake-up, slow_cold |
   |---|---|---|---|---|
   | 8 pF (64 x 64 um), before | 0.0972 K | 0.0687 K | 26.7 us | 39.8 us |
   | 6 pF (55 x 55 um) | 0.0999 K | 0.0716 K | 21.6 us | 31.8 us |
   | 4 pF (45 x 45 um) | 0.1045 K | | 16.0 us | |
   | 2 pF (32 x 32 um) | 0.1151 K | 0.0867 K | 14.1 us | 13.9 us |

   The reading noise row (at most 0.1 K) fails below 6 pF, and at 6 pF the wake-up is still 32 us at slow_cold. The buffers carry most of the noise (design review E2), but the branch noise still rises as the filter shrinks.

2. Precharge from the buffer output, with the timer charged by a mirror device on pgate (hand decks, fast_hot and slow_cold). A W = 0.42, L = 8 lvt device into 0.2 pF released 0.43 and 0.84 us after en, inside the kick, and the wake-up stayed at 28.7 and 40.3 us. A full mirror unit into 2.2 pF released at 0.49 and 0.83 us. W = 0.42, L = 16 into 0.8 pF released at 13.6 and 41.7 us and gave 18.7 and 45.9 us. The kick raises a pgate device's current about tenfold, so such a timer either runs out inside the kick or leaves a tail that spreads threefold over the corners.

3. Precharge with a timer that does not see the kick. The stack of long devices gated by sleep into a PMOS gate capacitor (W = 8, L = 10) released 7.9 us (fast_hot) and 14.5 us (slow_cold) after en and gave 19.2 and 19.9 us (hand decks). An NMOS gate capacitor (W = 8, L = 14) stays depleted below its threshold, so the node rises fast at first and slowly near the inverter's threshold. That evens the corners to 10.5 us (fast_hot), 11.4 us (typical) and 13.1 us (slow_cold). A hand deck with ideal switches released at a fixed time after en placed the best release at 12 to 14 us:

   | Release after en (ideal switches) | 8 us | 10 us | 12 us | 14 us | 16 us | 18 us |
   |---|---|---|---|---|---|---|
   | Wake-up, fast_hot | 19.2 us | 18.6 us | 18.3 us | 19.1 us | 20.6 us | 22.4 us |
   | Wake-up, slow_cold | 24.6 us | 20.8 us | 19.6 us | 19.8 us | 21.1 us | 22.8 us |

   The third attempt is the design.

## Result

| Figure (schematic) | typical | slow_cold | fast_hot | Before |
|---|---|---|---|---|
| Wake-up to 0.5 mV, switches open | 19.59 us | 19.54 us | 18.42 us | 33.1, 40.0, 26.8 us |
| Wake-up, switches closed | 19.60 us | 19.55 us | 18.44 us | 33.2, 40.1, 26.8 us |
| Start-up to 1% from a 10 us ramp | 10.15 us | 14.38 us | 10.13 us | 28.0, 32.9, 23.0 us |
| Recovery from a 50 us dip to 0 V | 10.20 us | 33.64 us | 10.15 us | 27.8, 29.8, 22.7 us |
| Reading noise | 0.0819 K | 0.0689 K | 0.0975 K | 0.0817, 0.0687, 0.0972 K |

The before column is the schematic of commit b0b6761, before the filters moved, run with the same decks. VPTAT is within 0.5 mV 6.5 to 8 us after the release, as the step of its buffer's offset and the rest of the core's settling decay through the filter. VREF is within 0.5 mV 13 to 17 us after en. The goal of 20 us is met at the three corners with half a microsecond to spare. At the crossing ff, res and cap high, 85 C, 1.62 V, start-up to 1% is 10.8 us (35.6 us before), but the wake-up is 26.5 us, because there the core itself brings vbg within 0.5 mV only about 23 us after en (`signoff sim bench/crossings.toml wake --corner ff_high_hot --schematic`).

Two effects are not in the rows:

- Under mismatch the buffer offsets are 2 to 3 mV rms (design review E4), and the step after the release grows with them. A 9 mV offset would need about 12 us more after the release (estimated), so a sample's wake-up can exceed the goal, though not the 50 us limit. The offsets and filters were later made smaller for this (`wake_precharge_offset.md`).
- At the bottom of a 50 us dip to 0 V the timing node still holds 0.63 V (slow_cold), and on the way back up the timer never starts a new wait. The recovery from that dip is then unprecharged, 33.6 us at slow_cold against 29.8 us before and 50 us allowed.
