# Hueptat datasheet

Hueptat is an on-die temperature-sensor front end for a SKY130 microcontroller. A sub-threshold peak-current self-biased core sets one PTAT current, which a PTAT branch turns into about 1.85 mV/K and a bandgap branch into a 1.23 V reference. Two Miller-compensated buffers drive the MCU ADC's input (VPTAT) and reference (VREF), each through the ADC's own sampling switch onto 2 pF. The ADC code is then 4096·VPTAT/VREF, and the trim logic turns it into temperature in 1/16 C with a gain and an offset that the MCU computes from two readings at -20 and 70 C.

Every figure below names its run and its source:

- **extracted**: the whole IP with both ADC loads, the core and start-up extracted from their layouts (capacitance only), the two branches and both buffers as schematics with junction areas and estimated wire loads. signoff labels these rows "met on the schematic" because some blocks are schematics.
- **drawn cells**: the core and start-up alone, extracted.
- **model**: the real-number SystemVerilog model, with parameters from block runs at the same corner.
- **RTL** and **routed**: the trim logic in Icarus, and after the OpenROAD flow.

Unless a row says otherwise, the run is `signoff run signoff/hueptat.toml` (SIGNOFF PASS, 18.9 minutes on 8 cores) and `signoff run signoff/hueptat_core.toml` (SIGNOFF PASS), and the tables come from their `spec/table.md` and `spec/values.csv`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| vptat | out | PTAT voltage, 0.42 to 0.66 V over -40 to 85 C, to the ADC input |
| vref | out | reference, 1.225 V at 27 C, to the ADC reference |
| ok | out | high (at vdd) while the core's current outweighs the ok pull-down, which is 5% to 28% of its running current |

The trim logic (`rtl/hueptat_trim.sv`) runs in the MCU's digital domain:

| Pin | Direction | Width | Description |
|---|---|---|---|
| clk | in | 1 | 50 MHz clock |
| rst_n | in | 1 | reset, active low, asserted asynchronously and released in step with clk |
| code | in | 12 | ADC code, 4096·VPTAT/VREF |
| gain | in | 16 | trim gain, unsigned |
| offset | in | 16 | trim offset in 1/16 C, two's complement |
| ok | in | 1 | from the front end, asynchronous |
| temperature | out | 16 | 1/16 C, two's complement, two clock edges after its code |
| ready | out | 1 | high once the synchronised ok has been high for 64 us |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Load on each output | the ADC's transmission-gate switch (nfet W = 2 um, pfet W = 4 um, L = 0.15 um) onto a 2 pF MIM capacitor that is reset to 0 V before each sample |
| Logic clock | 50 MHz |

The corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 85 C, resistors and capacitors low). Rows with their own supplies or temperatures run those at each corner. Mismatch runs 30 fixed-seed samples at each corner. `doc/crossings.md` records the four crossings of process, passives, supply and temperature that the corners leave out.

## Characteristics

Typical is the value at the typical corner, given as a range where a row runs several supplies, temperatures or samples there. Worst is the worst over every corner, with where it falls.

### Rows of the specification

| Parameter | Limit | Typical | Worst | Where | Source | Bench |
|---|---|---|---|---|---|---|
| Temperature error after the two-point trim, -40 to 85 C, 30 mismatch samples | ±2.0 C | 0.66 to 0.87 C | 0.90 C | fast_hot, 1.62 V, sample 18 | extracted | tempco |
| VPTAT span, -40 to 85 C | at least 180 mV | 230.7 mV | 230.6 mV | fast_hot, 1.62 V | extracted | tempco |
| Lowest VPTAT | at least 0.3 V | 0.423 V | 0.422 V | slow_cold, 1.62 V | extracted | tempco |
| Highest VPTAT | at most 0.8 V | 0.654 V | 0.656 V | fast_hot, 1.98 V | extracted | tempco |
| VREF change over 1.62 to 1.98 V | at most 3 mV | 0.62 to 1.15 mV | 1.54 mV | fast_hot, 85 C | extracted | line |
| Start-up to 1% of final from a 10 us supply ramp | at most 50 us | 27.7 us | 32.6 us | slow_cold | extracted | startup |
| VPTAT on 2 pF from 0 V to 0.5 mV of final | at most 4 us | 1.39 us | 1.78 us | slow_cold | extracted | sample |
| VREF on 2 pF from 0 V to 0.5 mV of final | at most 4 us | 0.72 us | 0.72 us | typical | extracted | sample |
| Supply current, switches open (typical only) | at most 20 uA | 16.97 uA | | | extracted | idle |
| VPTAT slope (typical only) | 1710 to 1890 uV/K | 1845.6 uV/K | | | extracted | tempco |
| Temperature read through both switches, five transients | ±2.0 C | 0.77 C | 0.80 C | fast_hot | extracted | function |
| VPTAT buffer phase margin, switch open and closed | at least 60 deg | 86.6 deg | 85.9 deg | fast_hot | extracted | stab |
| VREF buffer phase margin, switch open and closed | at least 60 deg | 88.8 deg | 81.7 deg | fast_hot | extracted | stab |
| Model against transistors, VPTAT, -40 to 85 C | at most 2 mV | 0.128 mV | 0.136 mV | fast_hot | model and extracted | model |
| Failed checks of the logic testbench | 0 | 0 | | | RTL and model | logic |
| Unknown outputs after reset | 0 | 0 | | | RTL | reset |
| Setup slack, slow and fast corners, 5% derate | at least 0 ns | | 1.297 ns | | routed | flow |
| Hold slack, slow and fast corners, 5% derate | at least 0 ns | | 0.211 ns | | routed | flow |
| Router violations | 0 | | 0 | | routed | flow |
| Untrimmed VREF box drift (stretch) | at most 80 ppm/K | 16.1 to 18.6 ppm/K | 20.0 ppm/K | slow_cold, 1.98 V | extracted | tempco |
| Error after a one-point trim at 27 C (stretch) | ±3.0 C | 1.91 to 2.04 C | 2.14 C | slow_cold, 1.62 V | extracted | tempco |

### Rows of the design

These rows hold the design's own margins. The ones on the start-up, the cascodes and the noise come from the design review (`doc/design_review.rst`).

| Parameter | Limit | Typical | Worst | Where | Source | Bench |
|---|---|---|---|---|---|---|
| VPTAT change over 1.62 to 1.98 V | at most 0.5 mV | 0.21 to 0.24 mV | 0.29 mV | fast_hot, 85 C | extracted | line |
| Reading noise, an estimate from .noise | at most 0.1 K rms | 0.082 K rms | 0.097 K rms | fast_hot | extracted | noise |
| Recovery of VPTAT to 5 mV after the switch closes | at most 1.5 us | 1.04 us | 1.35 us | slow_cold | extracted | sample |
| Recovery of VREF to 5 mV after the switch closes | at most 1.5 us | 0.44 us | 0.44 us | typical | extracted | sample |
| Settling-time change at ten times tighter tolerances | at most 0.05 us | 0.0007 us | 0.0036 us | fast_hot | extracted | sample |
| Core loop phase margin at pdiode | at least 60 deg | 65.3 deg | 64.8 deg | fast_hot | extracted | stab |
| Start-up with both switches closed | at most 50 us | 27.7 us | 32.6 us | slow_cold | extracted | startup |
| Settling after the end of a 1 ms ramp | at most 50 us | 0 us | 0 us | every corner | extracted | startup_slow |
| VREF after a 1 ms ramp | at least 1.1 V | 1.226 V | 1.222 V | slow_cold | extracted | startup_slow |
| Recovery from a 50 us dip to 1.3 V | at most 50 us | 7.25 us | 7.25 us | typical | extracted | startup_slow |
| Recovery from a 50 us dip to 0 V | at most 50 us | 27.2 us | 30.4 us | slow_cold | extracted | startup_slow |
| Time ok reads high with the core under a tenth of its current | at most 10 us | 0.44 us | 2.55 us | slow_cold | extracted | startup_slow |
| ok in normal operation, share of vdd | at least 0.95 | 1.0 | 1.0 | every corner | extracted | tempco |
| Start-up sense ratio | at least 5 | 16.5 to 56.5 | 14.3 | fast_hot, 1.98 V | extracted | tempco |
| Released kick current | at most 0.5 nA | 0.008 nA | 0.010 nA | fast_hot, 1.98 V | extracted | tempco |
| MN1 drain voltage | at least 5 VT | 7.7 VT | 7.67 VT | slow_cold, 1.62 V | extracted | tempco |
| Reference unit above Vdsat at 1.62 V | at least 0 mV | 38.5 to 46.0 mV | 28.3 mV | fast_hot, -40 C | extracted | line |
| Reference cascode above Vdsat at 1.62 V | at least 0 mV | 74.9 to 184 mV | 56.4 mV | fast_hot, 85 C | extracted | line |
| MC1 above Vdsat over temperature | at least 0 mV | 213 to 220 mV | 134.9 mV | fast_hot, 1.98 V | extracted | tempco |
| MC1 above Vdsat over supply | at least 0 mV | 213 to 480 mV | 134.9 mV | fast_hot, 85 C | extracted | line |
| One-point trim under 30 mismatch samples (stretch, not met) | ±3.0 C | 1.27 to 3.74 C | 3.74 C | typical, 1.62 V, sample 12 | extracted | tempco |
| Drawn core and start-up, supply current settled after a 10 us ramp | at most 25 us | 10.3 us | 13.1 us | slow_cold | drawn cells | core_ramp |
| Drawn core and start-up, MN0 current | 0.5 to 2.0 uA | 1.02 uA | 0.73 to 1.36 uA | slow_cold, fast_hot | drawn cells | core_ramp |

The one-point trim under mismatch is a stretch record and gates nothing. Mismatch in the PTAT branch's mirror units shifts VPTAT by about 12.6 mV rms with almost no change of slope, which a one-point trim cannot take out (design review T7). It is the only row not met.

## Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the reading noise is an estimate from `.noise` with both switches closed. The bench integrates VPTAT less the operating-point ratio times VREF on the capacitors from 1 Hz to 1 GHz and divides it by the slope. It reads 0.082 K rms at typical, 0.069 K rms at slow_cold and 0.097 K rms at fast_hot. An 8 pF capacitor on vp and on vbg band-limits the branch and core noise. The temperature-error budget gives noise 0.3 C of its 0.4 C margin at three sigma.

## Start-up, ok and ready

The start-up copies the core current onto a sense node against a pull-down fed from a gate-at-vdd reference chain. While the copy is weaker, the kick pulls pgate and pcasc low. A second copy works against a pull-down four times stronger and drives ok through two inverters, so ok rises only once the core carries about four times the current that releases the kick. From a 10 us ramp at typical, ok rises at 5.3 us, near 0.95 V of supply, and both outputs are within 1% of final from 27.7 us (startup, and `doc/plots/startup.png`). On a 1 ms ramp, ok reads high for at most 2.55 us while the core carries under a tenth of its current (startup_slow, slow_cold).

ok only says that the core conducts. VREF leaves its 1% window below a supply of 1.37 to 1.48 V while the core keeps its current to about 0.9 V, so the MCU must hold readings until its own brown-out level clears. The logic's `ready` waits for ok through a two-flop synchroniser, rises 64 us after the synchronised ok (3201 to 3202 clock cycles after ok), and falls within three cycles whenever ok falls, restarting its count when ok returns.

## Trim

The MCU reads codes c1 at -20 C and c2 at 70 C and writes

    gain = round(16 · 90 · 4096 / (c2 - c1))
    offset = round(16 · (-20) - gain · c1 / 4096 + 1/2)

and the logic gives temperature = clamp(floor(gain · code / 4096) + offset, -32768, 32767) in 1/16 C. At the model's typical parameters the trim codes are 1536 and 2090, the words are gain 10647 and offset -4312, and the largest reading error over -40 to 85 C and 1.62 to 1.98 V is 0.75 C (logic, RTL and model).

## Model

`model/hueptat_model.sv` writes VPTAT and VREF as the core's I0·R1 (a + b·T plus a small square term), the two branch gains, VEB with its curvature, and the buffer offsets, each with its supply terms. `model/characterise.py` takes every parameter from block runs at the corner (the extracted core and start-up, each branch biased by the core, each buffer from a bench source) and then compares the model with the whole circuit's `.dc temp` sweep.

| Corner | VPTAT error | VREF error | Model slope | Transistor slope | Model VREF at 27 C |
|---|---|---|---|---|---|
| typical | 0.128 mV | 0.127 mV | 1847.1 uV/K | 1845.6 uV/K | 1.22569 V |
| slow_cold | 0.120 mV | 0.124 mV | 1847.4 uV/K | 1846.0 uV/K | 1.22482 V |
| fast_hot | 0.136 mV | 0.135 mV | 1847.1 uV/K | 1845.6 uV/K | 1.22688 V |

Records too long for CI use the model. `make model-records` sweeps it over -40 to 85 C in 1 C steps and 1.62 to 1.98 V in 10 mV steps at each corner, trims at 1.8 V and writes `doc/model_records.md`. There the worst temperature error is 0.71 C at typical, 0.68 C at slow_cold and 0.80 C at fast_hot, all within 2.0 C, with no miss. The model has no mismatch and no noise.

## Logic and layout

The trim logic routes on sky130hd at 50 MHz through the kit's stock OpenROAD flow (`flow/run.sh`) in 1127 cells and 9714 um2 (tap cells counted, fill not), with 1.297 ns of setup and 0.211 ns of hold slack over ss at -40 C and 1.60 V and ff at -40 C and 1.95 V, with a 5% derate, and no router violation (flow, 251 s on two threads). The kit has no standard-cell views at 1.62 or 1.98 V, so 1.60 and 1.95 V stand in.

The drawn core occupies 11516 um2 and the drawn start-up 2006 um2. Both pass DRC and LVS (`signoff run signoff/hueptat_core.toml`). The other blocks are not drawn.

## Plots

Made by `make datasheet-plots` (`doc/plots.py`), which reruns the benches' decks with their waveforms written out and checks every printed figure against signoff's own run. All are extracted runs.

| Plot | Run |
|---|---|
| `doc/plots/tempco_corners.png` | VPTAT and VREF against temperature, tempco at each corner's supply, no mismatch |
| `doc/plots/temp_error_mismatch.png` | error after the two-point trim, tempco at typical, 30 samples at 1.62 and 1.98 V |
| `doc/plots/sample_settling.png` | VPTAT and VREF on 2 pF after the switch closes, sample at typical |
| `doc/plots/startup.png` | vdd, VPTAT, VREF and ok from the 10 us ramp, startup at typical |
| `doc/hueptat_core.png` | the drawn core (`make plots`) |

## Not run

- The branches and buffers are not drawn, so no row holds them extracted.
- There is no mismatch in the model, the function bench or the start-up benches, and the start-up benches run at the three corners only.
- The noise figure is an estimate from `.noise`. No transient noise was run.
- The flow times the logic at ss -40 C and ff -40 C with one OpenRCX extraction. The hot slow view (ss 100 C, 1.60 V) was compared once outside CI and had more setup slack.
- The sigma-delta readout is later work.
