# Reading noise of the first transistor level

The first whole front end gave 0.26 K rms per sampled reading at typical, 0.23 K at slow_cold and 0.30 K at fast_hot (noise bench, schematic). We want at most 0.1 K rms at every corner, so that three sigma stays inside the 0.4 C margin of the temperature-error budget. Most of the noise sat between 1 and 10 MHz, above the VPTAT buffer's unity-gain frequency, and the VPTAT side carried about twice the weighted VREF side.

We made three attempts, each run with `signoff sim signoff/hueptat.toml noise` on the schematic at the corner named.

1. Band-limiting and quieter units. A 4 pF MIM on vp and on vbg puts a pole near 70 kHz against the 0.54 MOhm of each branch, and the mirror units moved to W/L 0.5 (design review T1), which lowers their gm for the same current. The reading fell to 0.117 K at typical, 0.101 K at slow_cold and 0.135 K at fast_hot. The per-device breakdown of `.noise` then put 37% of the power in the VPTAT buffer's NMOS mirror load (M3, M4), whose thermal noise current was about three times that of the PMOS input pair.
2. Buffer output stage and load. Doubling the output NMOS M6 (and M3, M4 with it) left fast_hot at 0.135 K. A 2.8 pF Miller capacitor in place of 1.4 pF gave 0.121 K at fast_hot. A 40 kOhm series resistor between the buffer and its pin took only 5% off the VPTAT noise and was dropped.
3. Degenerated mirror load. About 95 kOhm of res_high_po under each of M3 and M4 cuts their noise current, at 0.1 V of headroom. Together with the 2.8 pF Miller capacitor and 8 pF filters on vp and vbg, the reading came to 0.099 K at fast_hot. Degenerating M6 to match M3 cost the buffer its margin (40 degrees), so M6 stays as it was and the buffer carries a systematic offset of about 1.5 mV, which the trim removes.

The third attempt is the design. Its costs are a VPTAT buffer unity-gain frequency of 0.88 MHz at slow_cold, recovery after the switch closes of 1.25 us there (at most 1.5 us), and a start-up of 34 us at slow_cold (at most 50 us), because the filters settle after the core. The figures of the extracted core are in the README.
