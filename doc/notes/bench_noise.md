# Noise of one sampled reading

The noise bench closes both switches, so each 2 pF capacitor tracks its buffer, and runs `.noise` at the corner's own operating point. The reading is taken as v(capptat) less r·v(capref), where r is VPTAT/VREF at that operating point, because the ADC code follows VPTAT/VREF and a small change of it is proportional to that difference. The difference is a noiseless VCVS in the bench, so correlated noise from the shared core partly cancels as it does in the code. Its rms over 1 Hz to 1 GHz is divided by the slope of VPTAT − r·VREF, taken from two operating points 0.5 K either side of the corner temperature.

| Corner (first transistor level, schematic, `signoff sim signoff/hueptat.toml noise`) | VPTAT | VREF | Reading | Slope | Reading noise |
|---|---|---|---|---|---|
| typical | 604 uV | 615 uV | 485 uV | 1848 uV/K | 0.26 K |
| slow_cold | 485 uV | 485 uV | 400 uV | 1741 uV/K | 0.23 K |
| fast_hot | 725 uV | 745 uV | 580 uV | 1931 uV/K | 0.30 K |

These are the first transistor level's figures. The design changes that bring the row `reading_noise` (at most 0.1 K rms) within its limit are in `reading_noise.md`. The band edges hardly matter. At typical, starting at 10 mHz raises the reading noise by 0.2%, stopping at 10 GHz changes it by under 0.1%, and 100 points a decade in place of 20 moves it by 0.1%.

## Bench traps

- `.noise` needs an AC magnitude on its input source. With a plain DC supply the first noise run aborted with "Too many iterations without convergence" and the later ones with "ac input not found", so `vsupply` carries `ac 1`. Only the output noise is used.
- Each `noise` run opens two new plots, and the vectors of the operating point are not visible from them. Scalars are carried between analyses in `set` variables.
- KLU has no noise analysis in ngspice 45 and stops with an error, so the deck sets `.option sparse`.
- The top level adds 30 fF of wire estimate on pgate. The stand-in's shared noise node is 10 pF, so that estimate moves the known answer by under 0.3%.
- Devices of the core and start-up are not probed, since their names change in the extracted layout. The bench prints no core or kick current for that reason.
