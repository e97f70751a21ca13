# Hueptat

Hueptat is a temperature-sensor front end for a SKY130 microcontroller, built at transistor level. One sub-threshold peak-current self-biased core sets a single PTAT current. A mirrored copy of that current drives a bandgap reference branch and a PTAT branch, and two Miller-compensated buffers drive the MCU ADC's input (VPTAT) and reference (VREF). The ADC code is then 4096·VPTAT/VREF, and a two-point trim at -20 and 70 C turns it into temperature within ±2.0 C from -40 to 85 C on a 1.62 to 1.98 V supply. A fixed curvature correction in the trim logic brings the two-point error to 0.2 C, and a one-point trim at 27 C, for a single test insertion, reads within 0.87 C under mismatch. A power-down pin `en` cuts every current path between readings and draws only leakage from its driver, and the IP is back within 0.5 mV at most 20.1 us after `en` rises, the worst of 10 mismatch samples at each corner (15.3 to 18.2 us without mismatch).

```
 vdd ─┬───────────┬─────────────┬─────────────────────────────┬───────────────┐
      │           │             │                             │               │
 ┌────┴────┐ ┌────┴─────┐ ┌─────┴──────────────────┐    ┌─────┴──────┐  ┌─────┴──────┐
 │ startup │─│   core   │c│  mirror array          │    │  buf_ref   │  │  buf_ptat  │
 │ en rcvr │ │ MN0 MN1  │─│  MP0 MP1 MP2 MP3 in    │    │ NMOS pair  │  │ PMOS pair  │
 └─┬──┬──┬─┘ │ R1 Rc    │ │  one common-centroid   │    │ 4 pF filter│  │ 6 pF filter│
en─┘  │  │   └──────────┘ └───┬───────────┬────────┘    └──┬───┬─────┘  └──┬───┬─────┘
      │  │  pgate, pcasc ═════╪═══════════╪════════════════╡   │           │   │
      │  │              ┌─────┴─────┐ ┌───┴──────┐  vbg ────┘   │ vref  vp ─┘   │ vptat
      │  │              │ refbranch │ │ptatbranch│              └──► ADC ref    └──► ADC in
      │  │              │  R2 Q1    │ │  R3      │
      │  │              └───────────┘ └──────────┘
   ok ▼  └── awake, sleep ──► every block, and the filter timer ──► both buffers
```

## Results

`signoff run signoff/hueptat.toml` and `signoff run signoff/hueptat_core.toml` both read SIGNOFF PASS. Every bench holds the whole IP and both ADC loads, with the core, mirror array, start-up and both branches extracted from their layouts (capacitance only), and both buffers and the filter timer as schematics, joined by the hand-written top level with estimated wire loads between the cells. The buffers and the timer are drawn too, and each is judged alone in `signoff/hueptat_core.toml`, but their finger-level extracted netlists would take CI past 30 minutes, so the whole-circuit benches keep their schematics until the macro is assembled. signoff labels every such row "met on the schematic", while the drawn cells in the same runs are the extracted layouts, which this table calls extracted. The model rows compare the real-number model with those transistors, and the logic rows come from Icarus and the routed trim logic. The figures come from one `signoff run signoff/hueptat.toml`, and the table is the one in `doc/datasheet.md`, where each row's source, the design's own rows and the plots are given.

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

The trim rows are the design's own. Both trim at 1.8 V and read at 1.62 and 1.98 V, with 30 mismatch samples at every corner:

| Parameter | Limit | Typical | Worst | Where | Source | Bench |
|---|---|---|---|---|---|---|
| Two-point error with the fixed curvature correction (goal 0.3 C) | ±0.5 C | 0.066 to 0.130 C | 0.205 C | fast_hot, 1.62 V, sample 21 | extracted | tempco |
| One-point error at 27 C with the design gain and the correction (goal 1.0 C) | ±3.0 C | 0.06 to 0.71 C | 0.87 C | slow_cold, 1.98 V, sample 12 | extracted | tempco |
| Noise of a trimmed reading at -40 C, three sigma, averaged (goal 0.15 C) | at most 0.3 C | 0.113 C | 0.113 C | fast_hot | extracted, estimate | noise |
| Reference unit and cascode above Vdsat at 85 C, 1.62 V, 30 mismatch samples | at least 0 mV | | 24.9 mV | fast_hot, 1.62 V, sample 30 | extracted | tempco |
| Model's two-point error less the transistors' | ±0.2 C | -0.063 C | -0.068 C | fast_hot | model and extracted | model |

The power-down rows are the design's own (`doc/datasheet.md` has all of them):

| Parameter | Limit | Typical | Worst | Where | Source | Bench |
|---|---|---|---|---|---|---|
| Supply current with en low, 40 to 50 us after it falls | at most 10 nA (typical), 100 nA | 0.69 nA | 43.5 nA | fast_hot | extracted | off |
| Wake-up, en rising to both outputs within 0.5 mV | at most 50 us | 18.10 us | 18.23 us | fast_hot | extracted | wake |
| The same under mismatch, switches open or closed, 10 samples at every corner | at most 50 us | 17.20 to 19.60 us | 20.09 us | slow_cold, sample 2 | extracted | wake |
| Wake-up after en pulses low for 35, 50 and 70 ns | at most 50 us | 18.18 us | 18.27 us | fast_hot | extracted | wake_pulses |
| Worst wake-up after en low through the supply ramp and pulses of 1, 10 and 100 us | at most 50 us | 18.13 us | 18.31 us | fast_hot | extracted | wake_cycle |
| Time ok reads high while en is low | 0 us | 0 us | 0 us | every corner | extracted | off, wake_cycle |
| Current into en, driven high or low, averaged over 15 us | at most 20 nA | 0.0038 nA | 0.0143 nA | fast_hot | extracted | en_pin |
| Leakage of the six off switches into the core and branches, en 0.36 V below vdd at 1.98 V | at most 0.5 nA | 0.015 nA | 0.021 nA | fast_hot, 1.98 V | extracted, kit replicas | tempco |

The drawn cells pass DRC and LVS and occupy 7534 um2 (core), 7684 um2 (mirror array), 2276 um2 (start-up), 2457 um2 (reference branch), 2185 um2 (PTAT branch), 6877 um2 (VPTAT buffer), 4935 um2 (VREF buffer) and 8416 um2 (filter timer). They are not yet placed into one macro. Typical is the typical corner, and worst is the worst over every corner and mismatch sample. One goal is missed and stands in `signoff/pending` as a stretch row: the wake-up under mismatch reads 20.09 us against its 20 us goal in one of 30 samples (slow_cold, sample 2). `doc/crossings.md` holds the five crossings of process, passives, supply and temperature that the corners leave out (`make crossings`, outside CI).

## Design

The NMOS pair is nine equal units of W = 96 um, L = 1 um (eight fingers), with MN0 in the centre of a 3 x 3 common-centroid array. MN0 runs at an inversion coefficient of 0.075 to 0.10 over the corners, taken from gm/Id as g(IC) = 2/(1 + sqrt(1 + 4 IC)) of the weak-inversion slope. At that density VPTAT lies at most 1.45 mV from its -20/70 C chord. R1 (12 segments) and Rc (20 segments) are one interdigitated res_high_po array.

Every PMOS mirror unit on pgate is a pfet_01v8_lvt of W = 6 um, L = 12 um under its own W = 28 um, L = 4 um cascode, and the ten units with their cascodes sit in one common-centroid array (`hueptat_mirror`). The units keep the W/L of 0.5 that moved them as far toward strong inversion as the reference branch allows at ff, res low, 85 C, 1.62 V, and nine times the earlier 2 x 4 um gate area cuts their share of the slope's mismatch threefold. We chose the size from device-by-device mismatch runs (doc/notes/mismatch_slope_shares.md). With the old units the ten mirror units gave 94% of the one-point error's variance, MP2 alone 58%, while the PTAT branch's MP3 gave under 1%, because a PTAT unit's mismatch is a near-constant offset on VPTAT that the one-point trim removes. At nine times the area the one-point error's sigma at -40 C falls from 0.58 K to 0.31 K (30 samples, schematic), and a larger unit would cost more pgate capacitance, and wake-up time, than the goal gains. In the array MP1 sits in the centre column with MP0 and MP2 as mirror images about it, so the three groups that set the slope share one centroid. They read gm/Id of 12.3 /V at -40 C and 8.1 /V at 85 C at typical, and 11.0 to 7.4 /V at fast_hot (tempco, replica of a PTAT unit). At fast_hot, 85 C, 1.62 V the reference units and their cascodes keep 39 mV and 56 mV above Vdsat, and at least 26 mV and 37 mV in each of 30 mismatch samples (tempco, extracted). The pcasc diode (MPB, W = 0.6 um, L = 5 um) is fed by MNB at MN0's current density.

The core's self-bias loop closes at the port pdiode, which the top level joins to pgate, so the stability bench measures it with Tian's probe. One 44 x 44 um MIM capacitor on pgate, beside the gates of the ten units, gives it 70.4, 67.3 and 72.1 degrees at typical, slow_cold and fast_hot (stab, extracted). A 6 pF MIM at the VPTAT buffer's input and a 4 pF MIM at the VREF buffer's band-limit the branch and core noise against the 0.54 MOhm of each branch, and the VPTAT buffer has a degenerated mirror load and a 2.8 pF Miller capacitor (doc/notes/reading_noise.md).

The temperature-error budget of the plan (VPTAT chord 0.9 C, VREF drift 0.7 C, margin 0.4 C) gains a noise line. At most 0.1 K rms per reading, three sigma takes 0.3 C of the margin.

The trim logic adds a fixed curvature correction, computed from the ADC code as k·(code − TRIM_CODE_COLD)(code − TRIM_CODE_HOT), the design codes at -20 and 70 C, in its own pipeline stage, and saturates after adding it. The MCU's two-point trim solves its gain and offset words against the readings less the correction, which takes the two-point error from 0.84 C to 0.20 C under mismatch. A `one_point` input replaces the gain word by the design gain, so one reading at 27 C sets the offset alone. The constants come from the typical corner without mismatch (`make trim-constants`), and the datasheet's Trim section gives the formulas, the latency of four clock edges and the averaging at the trim points.

With `en` low every block is held in a defined state by regular-VT switches of L = 0.5 um, which leak a few pA each when on: pgate and pcasc at vdd, the core's gate nodes, vp, vbg, the buffers' first stages and both outputs at their rails, the start-up's sense nodes at vss, with its kick cut by a series switch, and both input filters at vss. The filters set the wake-up, so they hang on the buffer outputs while off and move to the inputs when the filter timer runs out. The buffers then charge them from a low impedance (doc/notes/wake_filter_precharge.md). The timer's wait starts when ok rises and is an RC of 200 res_high_po segments and a 6.3 pF MIM against an inverter's threshold, so it follows the filters and the core's settling over process, passives, temperature and supply. Every node of it is emptied while ok is low, so an `en` pulse that fires the kick restarts the whole wait (doc/notes/wake_filter_timer_rc.md). At the release each filter holds its buffer's offset, so the VPTAT buffer's input pair (W = 48, L = 6) and the VREF buffer's mirror load (W = 32, L = 4) are large, and the filters (6 pF for VPTAT, 4 pF for VREF) are as small as the reading noise allows. The VREF filter's switches are transmission gates (doc/notes/wake_precharge_offset.md). An open `en` is held low by a keeper on sleep, which draws only leakage from a driver (doc/notes/startup_en_keeper.md).

## Running it

The main job is the temperature sweep at the typical corner, which prints the two-point-trim error (`temp_error_c`) beside the other tempco figures:

    make tempco

The tests (measurement scripts, the model's fit, the flow's report reader and the logic testbench's own checks, on inputs with known answers):

    make test

The real-number model is characterised and compared with the transistors at one corner by `make model` (CORNER=typical by default). `make off wake wake_cycle wake_pulses en_pin` runs the power-down benches at that corner. `make logic reset flow` runs the trim logic's testbench, its reset test in Icarus and its OpenROAD flow, which needs `$FLOW_HOME` and takes about four minutes on two threads.

The five crossings of process, passives, supply and temperature that the locked corners leave out run outside CI, one run of each block's shortest bench, and write `doc/crossings.md`:

    make crossings

Two more records run outside CI: `make model-records` sweeps the model over the whole supply range at every corner into `doc/model_records.md`, and `make datasheet-plots` draws the plots in `doc/plots/` from reruns of the benches.

`bash .ci/run` does what CI does: it installs pytest, netlists the schematics, draws the eight drawn cells with Magic (`make layout`), runs `make test` and then `signoff run` on every configuration in `signoff/`. `hueptat.toml` judges every row on the whole IP with the drawn cells extracted, the model, the logic and its flow, and `hueptat_core.toml` judges the drawn cells' DRC, LVS and extraction with rows on the core and start-up, the mirror array and the branches alone. `.ci/run` took 26.5 minutes on 8 cores on a clean clone with an empty HOME, the model at three corners, the trim logic's flow and eight planted faults included. `make plots` redraws the pictures of the drawn cells in `doc/` from the built layout.

Two records that set the design's constants run outside CI. `make trim-constants` fits the trim's design gain and curvature to the typical tempco sweep and writes `rtl/hueptat_trim_constants.svh` and `bench/trim_constants.spice`, and `make mismatch-shares` runs the device-by-device mismatch of `doc/notes/mismatch_slope_shares.md`.

The project needs these tools on the path: ngspice, xschem, Magic, GNU make, python3 with pip, Icarus Verilog 13 (iverilog and vvp), Yosys, OpenROAD with OpenSTA (sta) and KLayout, the OpenROAD flow scripts under `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges the benches against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Ports

| Cell | Ports | Contents |
|---|---|---|
| hueptat | vdd vss en vptat vref ok | top level, hand-written SPICE in `spice/hueptat.spice` |
| hueptat_core | vdd vss pgate pcasc pdiode c awake sleep | MN0, MN1 (8 units), MNc1, R1, Rc, pcasc bias, 3.9 pF on pgate, off switches on pgate, pcasc, c and b; drawn in `layout/hueptat_core.tcl` |
| hueptat_mirror | vdd pgate pcasc c pdiode vbg vp | the ten mirror units with their cascodes in one common-centroid array: MP0 (3 units) into c, MP1 into pdiode, MP2 (3) into vbg, MP3 (3) into vp; drawn in `layout/hueptat_mirror.tcl` |
| hueptat_startup | vdd vss pgate pcasc ok en awake sleep | cascoded sense copy, reference-chain pull-down, kick on pgate and pcasc with its series switch, a second copy against a pull-down four times stronger that drives `ok` through two inverters, and the en receiver with its keeper on sleep; drawn in `layout/hueptat_startup.tcl` |
| hueptat_refbranch | vss vbg sleep | R2 (54 segments), Q1 pnp_05v5_W3p40L3p40, vbg switch; drawn in `layout/hueptat_refbranch.tcl` |
| hueptat_ptatbranch | vss vp sleep | R3 (54 segments), vp switch; drawn in `layout/hueptat_ptatbranch.tcl` |
| hueptat_buf_ptat | vdd vss pgate in fb out sleep charging filtering | two-stage Miller buffer, pfet_01v8_lvt input pair, 6 pF input filter, off switches; drawn in `layout/hueptat_buf_ptat.tcl` |
| hueptat_buf_ref | vdd vss pgate in fb out awake sleep charging filtering | two-stage Miller buffer, nfet_01v8 input pair, 4 pF input filter on transmission gates, off switches; drawn in `layout/hueptat_buf_ref.tcl` |
| hueptat_filter_timer | vdd vss ok charging filtering | holds both filters on their buffer outputs until an RC of res_high_po and MIM, counted from ok rising, crosses an inverter's threshold; drawn in `layout/hueptat_filter_timer.tcl` |
| hueptat_trim | clk rst_n code gain offset one_point enable ok temperature ready en | trim logic in `rtl/hueptat_trim.sv`, described in `doc/datasheet.md` |

`en` is high for on. It may come from a logic rail of 1.62 V up to vdd. From a lower rail the keeper can hold `en` low at slow_cold, and the IP then stays off. An open `en` is off. While `en` is low the IP draws under 1 nA at typical, vptat and vref sit at vss and `ok` is low. The trim logic drives `en` from the MCU's `enable` and holds `ready` low until 64 us after `ok`, so the MCU converts nothing while vref is 0 V or still settling.

`ok` is high once the core conducts, and only says that, read against a logic rail that is already at vdd. With the MCU's logic on the ramping supply, `ok` can read high on a slow ramp while the core is still off. VREF also leaves its 1% window below a supply of 1.37 to 1.48 V, while the core keeps its current to about 0.9 V. `ok` therefore counts only once the MCU's brown-out level has cleared, and the MCU holds readings until then. pdiode is the drain of the core's diode side and is joined to pgate at the top level. The buffers bring their inverting input out as `fb`, which the top level ties to `out`, so that the stability bench can break each follower loop at a pin.

Every resistor is a string of one res_high_po unit segment (W = 0.69 um, L = 20 um), so R2/R1 and R3/R1 hold over corners. Every mirror device is a pfet_01v8_lvt unit of W = 6 um, L = 12 um with its own W = 28 um, L = 4 um cascode, and the ten units sit in one common-centroid array with their cascodes (`hueptat_mirror`).

## Layout of the repository

| Path | What it holds |
|---|---|
| `xschem/` | leaf schematics and symbols, the filter timer among them; `hueptat_branches.py` generates the mirror array, the two branch cells and the filter timer |
| `spice/hueptat.spice` | top level |
| `layout/` | Magic scripts that draw the core, mirror array, start-up, both branches, both buffers and the filter timer on the drawing primitives of `primitives.tcl` (`branch.tcl` holds the resistor string and off switch that both branches draw alike), and `plot.py`, which draws their pictures in `doc/` |
| `bench/` | one ngspice deck per bench, the ADC load fixture, `trim_reading.py` (the function bench's trim), `trim_constants.py` (the design's trim constants), `mismatch_shares.py` (the device-by-device mismatch runs), and the logic and reset testbenches |
| `model/` | the real-number model, its characterisation bench and fit, the model records, and the committed typical parameters |
| `rtl/` | the trim logic and its generated trim constants |
| `flow/` | the OpenROAD flow script, its configuration and constraints, and the reader of its reports |
| `signoff/` | the sign-off configuration, the locked limits (a copy, never edited) and the pending list |
| `tests/` | pytest tests; `tests/cases/` holds their inputs and stand-in cells, `tests/faults/` the planted faults |
| `doc/` | datasheet, design review table, design notes, the crossings and model records, the plots and pictures of the drawn cells |
