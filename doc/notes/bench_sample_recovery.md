# Recovery figure read a pass through the band

The sample bench took buffer recovery as the first time after the switch closes at which each output is within 5 mV of its value 30 us later. Both outputs overshoot and ring on the 2 pF, so that first entry is only the waveform crossing the band on its way up. At typical VPTAT first enters the band 0.35 us after the switch closes, climbs to about 0.83 V and does not stay inside until 0.78 us.

The figures are now the last sample outside the band, which is the same construction as the 0.5 mV settling times, and they are named `vptat_recovery_us` and `vref_recovery_us`. A stand-in buffer that rings (a damped cosine with a 0.4 us envelope at 2 MHz on one output and 0.15 us at 3 MHz on the other) checks them against the last exit computed in the test, in both orders. A first-entry answer is under 0.1 us there and fails.

| Corner (schematic, `signoff sim ... sample`) | VPTAT recovery | VREF recovery | VPTAT settling to 0.5 mV | VREF settling to 0.5 mV |
|---|---|---|---|---|
| typical | 0.78 us | 0.45 us | 0.96 us | 0.78 us |
| slow_cold | 0.93 us | 0.13 us | 1.05 us | 0.76 us |
| fast_hot | 0.55 us | 0.40 us | 0.77 us | 0.63 us |

Every corner stays within the 1.5 us that the dynamic budget allows for recovery.
