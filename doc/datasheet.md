# Hueptat datasheet

Hueptat is an on-die temperature-sensor front end for a SKY130 microcontroller. A sub-threshold peak-current self-biased core sets one PTAT current, which a PTAT branch turns into about 1.85 mV/K and a bandgap branch into a 1.23 V reference. Two Miller-compensated buffers drive the MCU ADC's input (VPTAT) and reference (VREF), each through the ADC's own sampling switch onto 2 pF. The ADC code is then 4096·VPTAT/VREF, and the trim logic turns it into temperature in 1/16 C with a gain and an offset that the MCU computes from two readings at -20 and 70 C. Between readings the MCU can switch the IP off through its `en` pin, where it draws under 1 nA at typical, and it is back within 0.5 mV at most 20.1 us after `en` rises, the worst of 10 mismatch samples at each corner (15.30 to 18.23 us without mismatch). A fixed curvature correction brings the two-point error to at most 0.2 C under mismatch, and a one-point trim at 27 C with the design gain, for a single test insertion, to at most 0.87 C.

Every figure below names its run and its source:

- **extracted**: the whole IP with both ADC loads, the core, mirror array, start-up and both branches extracted from their layouts (capacitance only), both buffers and the filter timer as schematics with junction areas, joined by the hand-written top level with estimated wire loads. The buffers and the timer are drawn and judged alone (drawn cells), but their extracted netlists are not yet in the whole-circuit benches, because the buffers' finger-level netlists would take CI past 30 minutes. signoff labels a row "met on the schematic" whenever any cell of the run is a schematic, so these rows read that way although the drawn cells in them are the extracted layouts.
- **drawn cells**: the core with the start-up, the mirror array, the branches, both buffers and the filter timer, each alone and extracted.
- **model**: the real-number SystemVerilog model, with parameters from block runs at the same corner.
- **RTL** and **routed**: the trim logic in Icarus, and after the OpenROAD flow.

Unless a row says otherwise, the run is `signoff run signoff/hueptat.toml` (22 minutes on 8 cores) and `signoff run signoff/hueptat_core.toml`, and the tables come from their `spec/table.md` and `spec/values.csv`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| en | in | power-down, high for on; CMOS from a logic rail of 1.62 V up to vdd, received by an inverter pair on vdd (from a lower rail the keeper can hold en low at slow_cold, and the IP then stays off); a keeper on sleep makes an open en off and draws only leakage from a driver holding en high (en_pin) |
| vptat | out | PTAT voltage, 0.42 to 0.66 V over -40 to 85 C, to the ADC input |
| vref | out | reference, 1.225 V at 27 C, to the ADC reference |
| ok | out | high (at vdd) while the core's current outweighs the ok pull-down, which is 5% to 28% of its running current; low while en is low |

The trim logic (`rtl/hueptat_trim.sv`) runs in the MCU's digital domain:

| Pin | Direction | Width | Description |
|---|---|---|---|
| clk | in | 1 | 50 MHz clock |
| rst_n | in | 1 | reset, active low, asserted asynchronously and released in step with clk |
| code | in | 12 | ADC code, 4096·VPTAT/VREF |
| gain | in | 16 | trim gain, unsigned |
| offset | in | 16 | trim offset in 1/16 C, two's complement |
| one_point | in | 1 | high for the one-point trim, which uses the design gain in place of the gain word |
| enable | in | 1 | MCU register, high for on |
| ok | in | 1 | from the front end, asynchronous |
| temperature | out | 16 | 1/16 C, two's complement, four clock edges after its code |
| ready | out | 1 | high once enable and the synchronised ok have both been high for 64 us |
| en | out | 1 | to the front end's en, following enable one edge later but held low for at least 50 edges (1 us) once it falls, 0 in reset and for 1 us after it |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Load on each output | the ADC's transmission-gate switch (nfet W = 2 um, pfet W = 4 um, L = 0.15 um) onto a 2 pF MIM capacitor that is reset to 0 V before each sample |
| en | 0 V for off; high at a logic rail of 1.62 V up to vdd |
| Logic clock | 50 MHz |

The corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 85 C, resistors and capacitors low). Rows with their own supplies or temperatures run those at each corner. Mismatch runs 30 fixed-seed samples at each corner. `doc/crossings.md` records the five crossings of process, passives, supply and temperature that the corners leave out.

## Characteristics

Typical is the value at the typical corner, given as a range where a row runs several supplies, temperatures or samples there. Worst is the worst over every corner, with where it falls.

### Rows of the specification

| Parameter | Limit | Typical | Worst | Where | Source | Bench |
|---|---|---|---|---|---|---|
| Temperature error after the two-point trim, -40 to 85 C, 30 mismatch samples | ±2.0 C | 0.72 to 0.81 C | 0.84 C | fast_hot, 1.98 V, sample 11 | extracted | tempco |
| VPTAT span, -40 to 85 C | at least 180 mV | 231.2 mV | 231.2 mV | fast_hot, 1.62 V | extracted | tempco |
| Lowest VPTAT | at least 0.3 V | 0.424 V | 0.422 V | slow_cold, 1.62 V | extracted | tempco |
| Highest VPTAT | at most 0.8 V | 0.655 V | 0.657 V | fast_hot, 1.98 V | extracted | tempco |
| VREF change over 1.62 to 1.98 V | at most 3 mV | 0.42 to 0.76 mV | 1.06 mV | fast_hot, 85 C | extracted | line |
| Start-up to 1% of final from a 10 us supply ramp | at most 50 us | 11.01 us | 15.39 us | slow_cold | extracted | startup |
| VPTAT on 2 pF from 0 V to 0.5 mV of final | at most 4 us | 1.45 us | 1.82 us | slow_cold | extracted | sample |
| VREF on 2 pF from 0 V to 0.5 mV of final | at most 4 us | 0.63 us | 0.63 us | typical | extracted | sample |
| Supply current, switches open (typical only) | at most 20 uA | 16.45 uA | |  | extracted | idle |
| VPTAT slope (typical only) | 1710 to 1890 uV/K | 1849.8 uV/K | |  | extracted | tempco |
| Temperature read through both switches, five transients | ±2.0 C | 0.76 C | 0.79 C | fast_hot | extracted | function |
| VPTAT buffer phase margin, switch open and closed | at least 60 deg | 81.2 deg | 79.2 deg | fast_hot | extracted | stab |
| VREF buffer phase margin, switch open and closed | at least 60 deg | 79.3 deg | 73.4 deg | fast_hot | extracted | stab |
| Model against transistors, VPTAT, -40 to 85 C | at most 2 mV | 0.124 mV | 0.134 mV | fast_hot | model and extracted | model |
| Failed checks of the logic testbench | 0 | 0 | |  | RTL and model | logic |
| Unknown outputs after reset | 0 | 0 | |  | RTL | reset |
| Setup slack, slow and fast corners, 5% derate | at least 0 ns | | 1.365 ns | | routed | flow |
| Hold slack, slow and fast corners, 5% derate | at least 0 ns | | 0.161 ns | | routed | flow |
| Router violations | 0 | | 0 | | routed | flow |
| Untrimmed VREF box drift (stretch) | at most 80 ppm/K | 17.3 to 19.1 ppm/K | 20.5 ppm/K | slow_cold, 1.98 V | extracted | tempco |
| Error after a one-point trim at 27 C (stretch) | ±3.0 C | 1.92 to 2.01 C | 2.11 C | slow_cold, 1.62 V | extracted | tempco |

### Rows of the design

These rows hold the design's own margins. The ones on the start-up, the cascodes and the noise come from the design review (`doc/design_review.rst`).

| Parameter | Limit | Typical | Worst | Where | Source | Bench |
|---|---|---|---|---|---|---|
| VPTAT change over 1.62 to 1.98 V | at most 0.5 mV | 0.15 to 0.18 mV | 0.21 mV | fast_hot, 85 C | extracted | line |
| Reading noise, an estimate from .noise | at most 0.1 K rms | 0.082 K rms | 0.098 K rms | fast_hot | extracted | noise |
| Noise of a trimmed reading at -40 C, three sigma, averaged as in Trim, an estimate from .noise (goal 0.15 C) | at most 0.3 C | 0.113 C | 0.113 C | fast_hot | extracted | noise |
| Model's two-point error less the transistors' | ±0.2 C | -0.063 C | -0.068 C | fast_hot | model and extracted | model |
| Two-point error with the fixed correction, trimmed at 1.8 V, 30 mismatch samples (goal 0.3 C) | ±0.5 C | 0.066 to 0.130 C | 0.205 C | fast_hot, 1.62 V, sample 21 | extracted | tempco |
| Recovery of VPTAT to 5 mV after the switch closes | at most 1.5 us | 1.12 us | 1.41 us | slow_cold | extracted | sample |
| Recovery of VREF to 5 mV after the switch closes | at most 1.5 us | 0.37 us | 0.37 us | typical | extracted | sample |
| Settling-time change at ten times tighter tolerances | at most 0.05 us | 0.0035 us | 0.0035 us | typical | extracted | sample |
| Core loop phase margin at pdiode | at least 60 deg | 70.4 deg | 67.3 deg | slow_cold | extracted | stab |
| Start-up with both switches closed | at most 50 us | 10.99 us | 15.39 us | slow_cold | extracted | startup |
| Settling after the end of a 1 ms ramp | at most 50 us | -0 us | -0 us | every corner | extracted | startup_slow |
| VREF after a 1 ms ramp | at least 1.1 V | 1.226 V | 1.223 V | slow_cold | extracted | startup_slow |
| Recovery from a 50 us dip to 1.3 V | at most 50 us | 13.25 us | 13.25 us | typical | extracted | startup_slow |
| Recovery from a 50 us dip to 0 V | at most 50 us | 10.6 us | 25.5 us | slow_cold | extracted | startup_slow |
| Time ok reads high with the core under a tenth of its current, against half of a logic rail already at vdd | at most 10 us | 0.40 us | 6.19 us | slow_cold | extracted | startup_slow |
| ok in normal operation, share of vdd | at least 0.95 | 1.0 | 1.0 | every corner | extracted | tempco |
| Start-up sense ratio | at least 5 | 21.5 to 73.4 | 18.7 | fast_hot, 1.98 V | extracted | tempco |
| Released kick current | at most 0.5 nA | 0.007 to 0.008 nA | 0.010 nA | fast_hot, 1.98 V | extracted | tempco |
| MN1 drain voltage | at least 5 VT | 7.7 to 7.8 VT | 7.66 VT | slow_cold, 1.62 V | extracted | tempco |
| Reference unit above Vdsat at 1.62 V | at least 0 mV | 46.6 to 51.9 mV | 36.5 mV | fast_hot, -40 C | extracted | line |
| Reference cascode above Vdsat at 1.62 V | at least 0 mV | 74.1 to 183 mV | 55.5 mV | fast_hot, 85 C | extracted | line |
| Reference unit and cascode above Vdsat at 85 C, 1.62 V, 30 mismatch samples (fast_hot only) | at least 0 mV | | 24.9 mV | fast_hot, 1.62 V, sample 30 | extracted, Vdsat from kit replicas | tempco |
| MC1 above Vdsat over temperature | at least 0 mV | 239 to 246 mV | 165 mV | fast_hot, 1.98 V | extracted | tempco |
| MC1 above Vdsat over supply | at least 0 mV | 239 to 504 mV | 165 mV | fast_hot, 85 C | extracted | line |
| One-point trim at 27 C with the design gain and the correction, trimmed at 1.8 V, 30 mismatch samples (goal 1.0 C) | ±3.0 C | 0.06 to 0.71 C | 0.87 C | slow_cold, 1.98 V, sample 12 | extracted | tempco |
| Drawn core and start-up, supply current settled after a 10 us ramp | at most 25 us | 10.8 us | 14.1 us | slow_cold | drawn cells | core_ramp |
| Drawn core and start-up, MN0 current | 0.5 to 2.0 uA | 1.02 uA | 0.73 to 1.36 uA | slow_cold, fast_hot | drawn cells | core_ramp |
| Drawn mirror array, largest copy-ratio error of c, vbg and vp against pdiode | at most 1% | 0.13 % | 0.25 % | fast_hot | drawn cells | mirror_dc |
| Drawn branches, R2 against R3 at 1 uA each | 0.995 to 1.005 | 1.000 | 1.000 | every corner | drawn cells | branch_dc |
| Drawn reference branch, Q1's VEB at 1 uA | 0.5 to 0.85 V | 0.680 V | 0.560 to 0.807 V | fast_hot, slow_cold | drawn cells | branch_dc |
| Drawn VPTAT buffer alone as a follower, largest systematic offset over 0.42 to 0.66 V | at most 1.0 mV | 0.736 mV | 0.854 mV | fast_hot | drawn cells | buf_ptat_dc |
| Drawn VREF buffer alone as a follower, largest systematic offset over 1.20 to 1.25 V | at most 1.0 mV | 0.149 mV | 0.255 mV | fast_hot | drawn cells | buf_ref_dc |
| Drawn filter timer alone, ok rising to the filters' release | 8 to 17 us | 12.41 us | 11.19 to 12.96 us | fast_hot, slow_cold | drawn cells | timer_release |

### Rows of the power-down

| Parameter | Limit | Typical | Worst | Where | Source | Bench |
|---|---|---|---|---|---|---|
| Supply current with en low, 40 to 50 us after it falls (typical only) | at most 10 nA | 0.69 nA | |  | extracted | off |
| The same at every corner | at most 100 nA | 0.69 nA | 43.5 nA | fast_hot | extracted | off |
| Supply current with en left open (typical only) | at most 10 nA | 0.27 nA | |  | extracted | off |
| The same at every corner | at most 100 nA | 0.27 nA | 43.5 nA | fast_hot | extracted | off |
| Highest output while en is low | at most 10 mV | 0.001 mV | 0.21 mV | fast_hot | extracted | off |
| Highest input filter node while en is low | at most 10 mV | 0.001 mV | 0.21 mV | fast_hot | extracted | off |
| Current into en, driven high or low, from vdd or a 1.62 V rail, averaged over 15 us | at most 20 nA | 0.0038 nA | 0.0143 nA | fast_hot | extracted | en_pin |
| Time ok reads high while en is low | 0 us | 0 us | 0 us | every corner | extracted | off |
| Wake-up, en rising to both outputs within 0.5 mV, switches open | at most 50 us | 18.10 us | 18.23 us | fast_hot | extracted | wake |
| Wake-up against its goal (stretch) | at most 20 us | 18.10 us | 18.23 us | fast_hot | extracted | wake |
| Wake-up onto both 2 pF capacitors, switches closed through power-down | at most 50 us | 18.11 us | 18.26 us | fast_hot | extracted | wake |
| Wake-up under mismatch, the worse of switches open and closed, 10 samples at every corner | at most 50 us | 17.20 to 19.60 us | 20.09 us | slow_cold, sample 2 | extracted | wake |
| The same against the goal (stretch, in `signoff/pending`) | at most 20 us | 17.20 to 19.60 us | 20.09 us | slow_cold, sample 2 | extracted | wake |
| Wake-up after en pulses low for 35, 50 and 70 ns, the worst | at most 50 us | 18.18 us | 18.27 us | fast_hot | extracted | wake_pulses |
| Time ok reads high with the core under a tenth of its current after en rises | at most 10 us | 0.34 us | 0.36 us | slow_cold | extracted | wake |
| Worst wake-up after en low through the supply ramp and after pulses of 1, 10 and 100 us | at most 50 us | 18.13 us | 18.31 us | fast_hot | extracted | wake_cycle |
| Highest output with en low after the supply ramp | at most 10 mV | 2.00 mV | 2.16 mV | fast_hot | extracted | wake_cycle |
| Time ok reads high while en is low, ramp and pulses | 0 us | 0 us | 0 us | every corner | extracted | wake_cycle |
| Time ok reads high ahead of the core, ramp and pulses | at most 10 us | 0.65 us | 0.71 us | slow_cold | extracted | wake_cycle |
| Shortest time the trim logic holds en low once it falls | at least 1000 ns | 1000 ns | | | RTL and model | logic |
| Summed leakage of the six off switches into the core and branches, on, 85 C, en 0.36 V below vdd at 1.98 V | at most 0.5 nA | 0.015 nA | 0.021 nA | fast_hot, 1.98 V | extracted, kit replicas | tempco |

The one-point trim under mismatch was a stretch record while it took the ratio as proportional to absolute temperature, and it read 1.35 to 4.84 C over 60 samples at typical. With the design gain and the fixed correction, and the mirror units in one array at nine times their old area, it reads at most 0.87 C over 30 samples at each corner and both supplies, within its 1.0 C goal, so its row now gates (Trim). The plain form stays printed as the specification's stretch row.

## Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the reading noise is an estimate from `.noise` with both switches closed. The bench integrates VPTAT less the operating-point ratio times VREF on the capacitors from 1 Hz to 1 GHz and divides it by the slope. It reads 0.082 K rms at typical, 0.068 K rms at slow_cold and 0.098 K rms at fast_hot. Input filters in the buffers (6 pF for VPTAT, 4 pF for VREF, whose noise the reading weighs by about 0.45) band-limit the branch and core noise against the 0.54 MOhm of each branch. The temperature-error budget gives noise 0.3 C of its 0.4 C margin at three sigma. A trimmed reading also carries the noise of its trim readings. The noise bench therefore repeats the estimate at -40 C and at the trim points, divides the noise above each averaging window by its count, and weights the trim readings as the trim passes them on (Trim). With the stated averaging the noise of a trimmed reading at -40 C is 0.113 C at typical, 0.112 C at slow_cold and 0.113 C at fast_hot, three sigma, the worse of the two trims (`doc/notes/bench_noise_window.md` on the band).

## Start-up, ok and ready

The start-up copies the core current onto a sense node against a pull-down fed from a reference chain whose gates sit at vdd while the IP is on. While the copy is weaker, the kick pulls pgate and pcasc low. A second copy works against a pull-down four times stronger and drives ok through two inverters, so ok rises only once the core carries about four times the current that releases the kick. From a 10 us ramp at typical, ok rises at 5.9 us, and both outputs are within 1% of final from 11.01 us (startup, and `doc/plots/startup.png`). The filters hang on the buffer outputs until the filter timer runs out, so they charge with the buffers rather than through the branches. On a 1 ms ramp and its two dips, ok reads high for at most 6.2 us while the core carries under a tenth of its current (startup_slow, slow_cold).

ok only says that the core conducts, and only when read against a logic rail that is already at vdd. The benches read it that way, against half of such a rail or, in startup, against 0.9 V. With the MCU's logic on the ramping supply, ok can read high on a slow ramp while the core is still off. VREF also leaves its 1% window below a supply of 1.37 to 1.48 V, while the core keeps its current to about 0.9 V. ok therefore counts only once the MCU's brown-out level has cleared, and the MCU holds readings until then. The logic's `ready` waits for ok through a two-flop synchroniser, for `enable` and for `en`, rises 64 us after all three are high (3201 to 3202 clock cycles after ok, or after `en` where ok stayed high), and falls within three cycles whenever ok falls and at the first edge after `enable` falls, restarting its count when they return.

## Power-down

`en` low switches every current path off. The start-up receives `en` through an inverter pair on vdd and drives `sleep` and `awake` to every block, so a switch never sees the level of another domain. An open `en` is held at vss by a keeper (MEK, W = 0.42, L = 2) gated by sleep, which is off while a driver holds `en` high, and a leakage-sized device beside it (MEL) defines an open `en` on the supply ramp. The pin draws at most 0.014 nA from its driver, high or low, from vdd or from a 1.62 V rail (en_pin, fast_hot).

| Block | Off state |
|---|---|
| Core | pgate and pcasc at vdd (MSG, MSP), node c and the MN1 gates b at vss (MSC, MSB) |
| Start-up | reference chain off (its gates on awake), sense and the ok sense node at vss (MSS, MSO), both kick devices cut by MSK, ok low, en held at vss by the keeper if open |
| Branches | no current with pgate at vdd, vp and vbg at vss (MSV, MSR) |
| VPTAT buffer | first-stage node x at vss, output at vss, input filter on the output, so at vss |
| VREF buffer | x at vdd so that the driver M6 is off, nb at vss, output at vss, input filter on the output through a transmission gate, so at vss |
| Filter timer | resistor string cut from vdd and timing node at vss while ok is low, both filters held on their buffer outputs |

Every switch is a regular-VT device of L = 0.5 um or more, so each leaks a few pA when on. The six on the core and branch nodes sum to 0.021 nA at fast_hot (tempco, kit replicas at their terminal voltages). While off the IP draws 0.69 nA at typical and 43.5 nA at fast_hot, most of it through the large lvt mirror and driver devices of the buffers, and both filter nodes sit within 0.21 mV of vss (off). An open `en` reads 0.27 nA at typical.

Raising `en` is a start-up from that state with the supply present. Sense was held at vss, so the kick fires at once, and ok rises 0.10 to 0.24 us later. The filter timer counts from ok: 200 res_high_po segments charge a 6.3 pF MIM, and the filters move from the buffer outputs to their inputs when that node crosses an lvt inverter's threshold, so the wait follows the filters' own RC and the core's start. Every node of the timer is emptied while ok is low, so any `en` pulse that fires the kick restarts the whole wait.

| Filter release after en rises | typical | slow_cold | fast_hot | ff, high passives, -40 C, 1.98 V |
|---|---|---|---|---|
| Without mismatch (wake) | 11.88 us | 12.52 us | 10.62 us | 14.25 us |
| Over 10 mismatch samples (wake) | 11.71 to 12.16 us | 12.31 to 12.87 us | 10.49 to 10.83 us | not run, the crossings have no samples |
| After a 35 ns pulse of en (wake_pulses) | 11.62 us | 12.11 us | 10.47 us | 13.97 us |

At the release each filter holds its buffer's offset, which then decays through the branch and the filter, so the wake-up is stated as the worst mismatch sample. Both outputs are within 0.5 mV at most 19.60 us after `en` at typical (sample 2), 20.09 us at slow_cold (sample 2) and 18.67 us at fast_hot (sample 9), the worse of switches open and closed over 10 samples at each corner (wake). Without mismatch the wake-up is 18.10, 15.30 and 18.23 us. After `en` pulses low for 35, 50 and 70 ns it is at most 18.27 us (wake_pulses), and at the ff crossing above 18.17 us without mismatch and 19.10 us after the short pulses (`make crossings`, `doc/crossings.md`). The 20 us goal is missed in one of the 30 samples (`signoff/pending`). The model's WAKE_US is the nominal figure of its corner. The trim logic's `ready` rises 64.02 us after ok and so at least 64.1 us after `en`, which covers the worst sample by 44 us. `doc/plots/wake_up.png` was drawn before the filter timer and buffers changed and was not rerun.

The front end restarts its whole wake-up after a pulse of `en` down to 35 ns, and the trim logic never makes a shorter one: once `en` falls it stays low for at least 50 clock edges (1 us), however briefly `enable` drops (logic, row en_low_time). The minimum `en` low time at the pin is therefore 1 us.

| Event | Time |
|---|---|
| enable to en | one clock edge, 20 ns |
| en low, shortest | 50 clock edges, 1 us |
| enable low to ready low | one clock edge, 20 ns |
| en high to ok high | 0.10 to 0.24 us |
| en high to filter release | 10.6 to 12.5 us at the corners, 14.3 us at the ff crossing |
| en high to both outputs within 0.5 mV | at most 20.09 us, worst of 10 mismatch samples at each corner |
| ok high to ready high | 3201 to 3202 clock cycles, 64.02 to 64.04 us |

While `en` or `ready` is low, vref is 0 V or still settling, so the MCU converts nothing then. On a supply ramp with `en` low, the switches have too little gate drive below about 1 V of supply and the outputs rise to 0.7 to 0.8 V there; from the end of the ramp they stay within 2.2 mV of vss (wake_cycle).

## Trim

The logic adds a fixed curvature correction to the linear trim. The correction is computed from the code, so it never needs a trimmed result, and it is zero at the design codes of -20 and 70 C. In 1/16 C,

    corr(code) = floor(CURVATURE · (code − TRIM_CODE_COLD) · (code − TRIM_CODE_HOT) / 2^CURVATURE_SHIFT)
    temperature = clamp(floor(g · code / 4096) + offset + corr(code), −32768, 32767)

where g is the gain word, or DESIGN_GAIN while `one_point` is high. The constants are fixed at the typical corner without mismatch, from the tempco run at 1.8 V, and are generated into `rtl/hueptat_trim_constants.svh` by `make trim-constants`. The table gives that file's values.

| Constant | Value |
|---|---|
| TRIM_CODE_COLD | 1538 |
| TRIM_CODE_HOT | 2093 |
| CURVATURE | -4646 |
| CURVATURE_SHIFT | 25 |
| DESIGN_GAIN | 10634 (664.6 K per unit of VPTAT/VREF) |

The logic holds the words at the first rising edge, forms the product and the curvature at the second, the linear sum and the correction at the third, and the saturated sum at the fourth. A reading therefore appears four clock edges (80 ns) after its words, and the words of one edge always read out together.

For the two-point trim the MCU reads c1 at -20 C and c2 at 70 C at 1.8 V, keeps `one_point` low, and writes, with corr taken as the real value before the floor,

    y1 = 16 · (−20) − corr(c1),   y2 = 16 · 70 − corr(c2)
    gain = round(4096 · (y2 − y1) / (c2 − c1))
    offset = round(y1 − gain · c1 / 4096 + 1)

For the one-point trim it reads c27 at 27 C at 1.8 V, sets `one_point` high, and writes

    offset = round(16 · 27 − DESIGN_GAIN · c27 / 4096 − corr(c27) + 1)

The added count makes up for the truncation of both the product and the correction. The gain word is ignored in this mode.

Each trim point must average 32 readings and each reported reading 16, with readings at least 10 us apart. Without averaging, a trimmed reading at -40 C carries 0.36 C of noise at three sigma at typical, because a two-point trim passes its trim readings on with weights 1.22 and -0.22 there (noise, estimate from `.noise`).

A one-point trim keeps the design gain, so the ADC's own gain error passes straight through it. A gain error ε moves a reading by ε·(T − 27 C), for example 0.67 C at -40 C for 1%. No row of this datasheet budgets it. The two-point trim removes it.

| Figure | Limit | typical | slow_cold | fast_hot | Source | Bench |
|---|---|---|---|---|---|---|
| Two-point error with the correction, no mismatch, 1.62 and 1.98 V | at most 0.5 C (goal 0.3 C) | 0.098, 0.069 C | 0.100, 0.076 C | 0.123, 0.107 C | extracted | tempco |
| One-point error with the correction, no mismatch, 1.62 and 1.98 V | at most 3.0 C (goal 1.0 C) | 0.052, 0.110 C | 0.096, 0.105 C | 0.154, 0.161 C | extracted | tempco |
| Noise of a trimmed reading at -40 C, three sigma, averaged as above | at most 0.3 C (goal 0.15 C) | 0.113 C | 0.113 C | 0.114 C | extracted, estimate | noise |

Both error rows trim at 1.8 V and read at the row supply. With 30 mismatch samples at each corner and both supplies, the two-point error with the correction is at most 0.130 C at typical, 0.135 C at slow_cold and 0.205 C at fast_hot (1.62 V, sample 21), and the one-point error at most 0.71 C, 0.87 C (1.98 V, sample 12) and 0.78 C. The plain forms read 0.69 to 0.84 C and 1.24 to 3.15 C over the same samples (`signoff run signoff/hueptat.toml`, tempco, core, mirror array, start-up and branches extracted). The one-point error meets its 1.0 C goal at every corner, and the mismatch of the slope is what is left of it (`doc/notes/mismatch_slope_shares.md`). Through both sampling switches, the function bench reads 0.065 C (typical), 0.056 C (slow_cold) and 0.103 C (fast_hot) after the two-point trim with the correction, and 0.077 C after the one-point trim at typical, against 0.73 to 0.79 C for the plain two-point trim (function, extracted).

The logic bench trims the model at its typical parameters both ways. The largest reading error over -40 to 85 C and 1.62 to 1.98 V is 0.19 C after the two-point trim (codes 1535 and 2089, gain 10646, offset -4309) and 0.19 C after the one-point trim (code 1821, offset -4310) (logic, RTL and model).

## Model

`model/hueptat_model.sv` writes VPTAT and VREF as the core's I0·R1 (a + b·T plus a small square term), the two branch gains, VEB with its curvature, and the buffer offsets, each with its supply terms. It takes `en`: both outputs are 0 V while it is low, and take their values WAKE_US after it rises, restarting the wait at every rise. WAKE_US is the nominal wake-up at the corner, without mismatch, from a transient of the core, start-up, branches, filter timer and buffers: 18.00 us at typical, 15.20 us at slow_cold and 18.16 us at fast_hot. The worst mismatch sample comes up to 4.8 us later (Power-down).

`model/characterise.py` takes every parameter from block runs at the corner, never from the whole circuit. I0·R1 comes from the core with its own mirror array and start-up alone, and each branch gain and buffer offset from that branch and its buffer on a core copy of their own, at the corner's own input levels. The model is then compared with the whole circuit's `.dc temp` sweep on VPTAT and on a figure that it does not hold by construction, the two-point error of its ratio against that of the transistors. The logic bench wires the model's `en` to the trim logic's and checks that `ready` is never high while the model's vref is 0 V.

| Corner | VPTAT error | VREF error | Two-point error, model and transistors | Model slope | Transistor slope | Model VREF at 27 C |
|---|---|---|---|---|---|---|
| typical | 0.124 mV | 0.131 mV | 0.692 C, 0.756 C | 1849.3 uV/K | 1847.9 uV/K | 1.22626 V |
| slow_cold | 0.117 mV | 0.126 mV | 0.675 C, 0.734 C | 1849.6 uV/K | 1848.2 uV/K | 1.22556 V |
| fast_hot | 0.134 mV | 0.140 mV | 0.720 C, 0.788 C | 1849.2 uV/K | 1847.6 uV/K | 1.22737 V |

The planted fault top_ptat_switch_awake wires the PTAT branch's off switch to awake at the top level, which the block runs do not share, and moves the transistors' VPTAT by 638 mV against the model (`doc/notes/model_fault_ptat_unit.md`).

Records too long for CI use the model. `make model-records` sweeps it over -40 to 85 C in 1 C steps and 1.62 to 1.98 V in 10 mV steps at each corner, trims at 1.8 V and writes `doc/model_records.md`. There the worst temperature error is 0.71 C at typical, 0.68 C at slow_cold and 0.80 C at fast_hot, all within 2.0 C, with no miss. Those records were written before the mirror units grew and the model's block runs were separated, and were not rerun. The model has no mismatch and no noise.

## Logic and layout

The trim logic routes on sky130hd at 50 MHz through the kit's stock OpenROAD flow (`flow/run.sh`) in 2698 cells and 22458 um2 (tap cells counted, fill not), with 1.365 ns of setup and 0.161 ns of hold slack over ss at -40 C and 1.60 V and ff at -40 C and 1.95 V, with a 5% derate, and no router violation (flow, 263 s on two threads). The curvature stage tripled the cells of the logic, and its square sets the critical path. `en` leaves a flop through one output buffer. The kit has no standard-cell views at 1.62 or 1.98 V, so 1.60 and 1.95 V stand in.

The drawn core occupies 7534 um2, the mirror array 7684 um2, the start-up 2276 um2, the reference and PTAT branches 2457 and 2185 um2, the VPTAT and VREF buffers 6877 and 4935 um2 and the filter timer 8416 um2, 50364 um2 in all before placement, with every off switch and the en receiver drawn. All eight pass DRC and LVS (`signoff run signoff/hueptat_core.toml`), and each buffer's offset as a follower and the timer's release are rows on the drawn cell alone (Rows of the design). The cells are not yet placed into one macro.

## Plots

Made by `make datasheet-plots` (`doc/plots.py`), which reruns the benches' decks with their waveforms written out and checks every printed figure against signoff's own run. All are extracted runs.

| Plot | Run |
|---|---|
| `doc/plots/tempco_corners.png` | VPTAT and VREF against temperature, tempco at each corner's supply, no mismatch |
| `doc/plots/temp_error_mismatch.png` | error after the two-point trim, tempco at typical, 30 samples at 1.62 and 1.98 V |
| `doc/plots/sample_settling.png` | VPTAT and VREF on 2 pF after the switch closes, sample at typical |
| `doc/plots/startup.png` | vdd, VPTAT, VREF and ok from the 10 us ramp, startup at typical |
| `doc/plots/wake_up.png` | VPTAT, VREF and ok from en rising, wake at typical, with ready drawn from ok and the trim logic's count |
| `doc/hueptat_core.png` and the other cells' pictures in `doc/` | the drawn cells (`make plots`) |

## Not run

- The cells are not yet placed into one macro, so the wiring between them is an estimate in the top level (`spice/hueptat.spice`), and there is no LEF. The drawn buffers and filter timer are judged alone, and the whole-circuit benches still simulate their schematics. The extracted timer releases the filters about 0.6 us later than its schematic (timer_release, drawn cells).
- There is no mismatch in the model, the function bench, the start-up benches or the power-down benches other than wake, and these run at the three corners only. The wake bench runs 10 mismatch samples at every corner (rows wake_up_mismatch and wake_up_mismatch_goal), and the model's WAKE_US is the nominal figure. The crossings run without mismatch.
- The function bench takes one reading at each trim point, since its transients carry no noise. The averaging that the Trim section asks for is counted in the trimmed-noise estimate only.
- The switch, kick and core currents are read by replicas, which take their own mismatch draw, so under tempco's mismatch samples they are the replicas' figures, not the sample's. Their rows run without samples. The reference headroom row under mismatch takes the sample's own node voltages and the replica's Vdsat (`doc/notes/bench_headroom_replicas.md`).
- The plots in `doc/plots/` were drawn before the mirror units grew and the filter timer and buffers changed, and were not rerun.
- The filter timer restarts whenever ok falls. After a 50 us supply dip to 0 V the recovery takes 24.2 us at slow_cold, against 10.6 us at typical and 10.4 us at fast_hot (startup_slow). Whether the wait restarted in that dip was not checked.
- The noise figure is an estimate from `.noise`. No transient noise was run.
- The flow times the logic at ss -40 C and ff -40 C with one OpenRCX extraction. The hot slow view (ss 100 C, 1.60 V) was compared once outside CI and had more setup slack.
- The sigma-delta readout is later work.
