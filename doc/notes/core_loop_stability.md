# Core loop oscillated without a pgate load

The first core schematic had no capacitor on pgate. From the operating point, a 0.2 nA pulse of 200 ns into node A grew into a limit cycle between about 0.1 uA and 13 uA with a period near 9 us (schematic, transient at typical with 1 pF on pgate and pcasc). With no outside load the current fell to a few hundred pA instead. The same cycle appeared during start-up, where it looked like a start-up fault.

The self-bias loop is negative feedback with a DC gain of about 2.2 (7.1 dB), because the peak-current characteristic has a slope of 1 - gm0·R1 = -2.2 at the operating point. Three poles sit within a decade of each other: node B (R1 against the eight MN1 gates, near 700 kHz), pgate (MP1 against the mirror gates) and node A (R1 against MN0). With that gain the phase passes 360 degrees before the loop gain falls to one. The pcasc path adds little, since holding pcasc with a source did not stop the oscillation.

We made pgate the dominant pole. Two cap_mim_m3_1 of 31 x 31 um (3.9 pF in all) go from pgate to vdd, so the mirrors keep their VSG when vdd moves. The loop gain, broken at the MP0 gates, now crosses unity at 290 to 520 kHz with 70 to 82 degrees to spare and no outside load (schematic, AC at typical, slow_cold, fast_hot, both supply ends and ff, -40 C). Extra load on pgate only adds margin, about 98 degrees with 5 pF and 108 degrees with 20 pF.

Smaller MN0 and MN1 units (L = 0.5 um) would move the B and A poles up by four, but they bring more DIBL between MN0 and MN1, which sit at different drain voltages. We kept L = 1 um.

## Loop gain at the pdiode port

The figures above came from a run that broke the loop inside the cell, at the MP0 gates, which the design never does. The core now brings the drain of its diode side (MC1 and MNc1) out as the port pdiode, and the top level joins it to pgate. The stab bench cuts the loop there with Tian's probe, as it does at the buffers' fb pins, and a project row holds the margin to at least 60 degrees at every corner.

The return ratio at that cut is not the 2.2 of the peak-current loop alone. MP1's diode connection closes there too, so the low-frequency loop gain is about 75 dB, and the 2.2 loop shows only as a shoulder. Widening MN0 and MN1 to W = 96 um (design review T4) loaded node B with twice the gate area and took the margin to 59 degrees at typical (schematic), so the pgate capacitors grew from 31 x 31 um to 38 x 38 um (5.8 pF in all). The figures of the extracted core are in the README.
