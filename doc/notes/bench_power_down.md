# Power-down benches

Three decks cover the power-down mode, each driving en through `bench/enable_drive.spice` from the logic rail. All figures are taken from transients.

| Deck | Stimulus | Figures |
|---|---|---|
| `off` | en falls at 10 us; a second copy on its own supply has nothing on en | off and open-en supply current averaged over 50 to 60 us, highest output and highest input filter node from 20 to 60 us, time ok reads high while off |
| `wake` | en rises at 60 us, first from an operating point with en low and switches open, then after 50 us low with both switches closed | wake-up to 0.5 mV (on the capacitors in the second run) and the worse of the two, wake-up to 1%, time ok reads high with the core under a tenth of its current |
| `wake_cycle` | en low through a 10 us supply ramp and raised at 110 us, then low for 1, 10 and 100 us | highest output after the ramp, each wake-up and the worst, ok while off and ok ahead of the core |

We met these traps while writing them:

- A single time point of the supply current rings by about 100 nA, so the off currents are window averages. The copy with en left open starts from an operating point with en low, while the driven copy has been off only 40 us. At typical the driven copy reads 0.59 nA and the open one 0.29 nA, because some of the driven copy's nodes are still discharging.
- ok falls 3 to 9 ns after en at the three corners (schematic, a hand deck on the off bench), so ok counts as high while off only from 0.1 us after en falls, five periods of the trim logic's 50 MHz clock. Through the supply ramp, where en is low from the start, it counts from 0. A point of the en waveform at the start of each count puts a time step there, and the integral of a step is good to half a time step at its edges.
- With en low on the supply ramp, both outputs rise to 0.7 to 0.8 V below 1 V of supply, because the off switches have too little gate drive there. The outputs are held at vss once the supply passes about 1 V. The deck prints that peak as `ramp_peak_mv` and judges the off level from the end of the ramp.
- Wake-up to 0.5 mV needs tolerances of reltol 1e-5 and vntol 1e-7, as the sample bench does.

The planted fault `buf_ref_x_pullup` removes MSX from the VREF buffer. vbg is held at vss while off, so the first-stage node x no longer follows an input. Without MSX it keeps its running level for far longer than the bench runs, and the driver M6 delivers 78.5 uA into the output switch MSO 40 us after en falls (typical, schematic, the fault's patch applied to a copy). The copy whose en was never high starts from an operating point with x near vdd and reads 0.32 nA, so only the driven fall catches the fault.
