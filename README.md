# Hueptat

Hueptat is a temperature-sensor front end for a SKY130 microcontroller, built at transistor level. One sub-threshold peak-current self-biased core sets a single PTAT current. A mirrored copy of that current drives a bandgap reference branch and a PTAT branch, and two Miller-compensated buffers drive the MCU ADC's input (VPTAT) and reference (VREF). The ADC code is then 4096·VPTAT/VREF, and a two-point trim at -20 and 70 C turns it into temperature within ±2.0 C from -40 to 85 C on a 1.62 to 1.98 V supply.

```
 vdd ─┬───────────┬──────────────┬──────────────┬───────────────┬───────────────┐
      │           │              │              │               │               │
 ┌────┴────┐ ┌────┴─────┐  ┌─────┴──────┐ ┌─────┴───────┐ ┌─────┴──────┐  ┌─────┴──────┐
 │ startup │─│   core   │══│ refbranch  │ │ ptatbranch  │ │  buf_ref   │  │  buf_ptat  │
 └────┬────┘ │ MN0 MN1  │  │ MP2 R2 Q1  │ │  MP3 R3     │ │ NMOS pair  │  │ PMOS pair  │
      │ ok   │ R1 Rc    │  └─────┬──────┘ └─────┬───────┘ └──┬───┬─────┘  └──┬───┬─────┘
      ▼      │ MP0 MP1  │        │ vbg          │ vp         │   │ vref      │   │ vptat
  to logic   └──────────┘        │              │            │   └──► ADC ref└──► ADC in
               pgate, pcasc ═════╧══════════════╧════════════╧
```

## Results

`signoff run signoff/hueptat.toml` and `signoff run signoff/hueptat_core.toml` both read SIGNOFF PASS. Every bench holds the whole IP and both ADC loads, with the core and start-up extracted from their layouts (capacitance only) and the branches and buffers as schematics with junction areas and estimated wire loads. The model rows compare the real-number model with those transistors, and the logic rows come from Icarus and the routed trim logic. The table is the one in `doc/datasheet.md`, where each row's source, the design's own rows and the plots are given.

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

The drawn cells pass DRC and LVS and occupy 11516 um2 (core) and 2006 um2 (start-up). Typical is the typical corner, and worst is the worst over every corner and mismatch sample. The one row not met is a stretch record of the one-point trim under mismatch (3.74 C against 3 C), which gates nothing and stays in `signoff/pending` with its figure. `doc/crossings.md` holds the four crossings of process, passives, supply and temperature that the corners leave out (`make crossings`, outside CI).

## Design

The NMOS pair is nine equal units of W = 96 um, L = 1 um (eight fingers), with MN0 in the centre of a 3 x 3 common-centroid array. MN0 runs at an inversion coefficient of 0.075 to 0.10 over the corners, taken from gm/Id as g(IC) = 2/(1 + sqrt(1 + 4 IC)) of the weak-inversion slope. At that density VPTAT lies at most 1.45 mV from its -20/70 C chord. R1 (12 segments) and Rc (20 segments) are one interdigitated res_high_po array.

Every PMOS mirror unit on pgate is a pfet_01v8_lvt of W = 2 um, L = 4 um under its own W = 28 um, L = 4 um cascode. We moved the units as far toward strong inversion as the reference branch allows at ff, res low, 85 C, 1.62 V. They read gm/Id of 11.5 /V at -40 C and 7.8 /V at 85 C at typical (12.6 to 8.5 at slow_cold, 10.4 to 7.2 at fast_hot), and at that worst crossing the reference unit and its cascode keep 35 mV and 56 mV above Vdsat (line, fast_hot, 85 C). A smaller W/L put the unit into triode there. The pcasc diode (MPB, W = 0.6 um, L = 5 um) is fed by MNB at MN0's current density, and MP1's low-voltage cascode keeps at least 135 mV above Vdsat.

The core's self-bias loop closes at the port pdiode, which the top level joins to pgate, so the stability bench measures it with Tian's probe. Two 44 x 44 um MIM capacitors on pgate give it 64.6 degrees or more. An 8 pF MIM on vp and on vbg band-limits the branch and core noise, and the VPTAT buffer has a degenerated mirror load and a 2.8 pF Miller capacitor (doc/notes/reading_noise.md).

The temperature-error budget of the plan (VPTAT chord 0.9 C, VREF drift 0.7 C, margin 0.4 C) gains a noise line. At most 0.1 K rms per reading, three sigma takes 0.3 C of the margin.

## Running it

The main job is the temperature sweep at the typical corner, which prints the two-point-trim error (`temp_error_c`) beside the other tempco figures:

    make tempco

The tests (measurement scripts, the model's fit, the flow's report reader and the logic testbench's own checks, on inputs with known answers):

    make test

The real-number model is characterised and compared with the transistors at one corner by `make model` (CORNER=typical by default). `make logic reset flow` runs the trim logic's testbench, its reset test in Icarus and its OpenROAD flow, which needs `$FLOW_HOME` and takes about four minutes on two threads.

The four crossings of process, passives, supply and temperature that the locked corners leave out run outside CI, one run of each block's shortest bench, and write `doc/crossings.md`:

    make crossings

Two more records run outside CI: `make model-records` sweeps the model over the whole supply range at every corner into `doc/model_records.md`, and `make datasheet-plots` draws the plots in `doc/plots/` from reruns of the benches.

`bash .ci/run` does what CI does, and took 17.5 minutes on 8 cores on a clean clone with an empty HOME, the model at three corners and the trim logic's flow included. It installs pytest, netlists the schematics, draws the core and start-up with Magic (`make layout`), runs `make test` and then `signoff run` on every configuration in `signoff/`: `hueptat.toml` judges every row on the whole IP with the drawn cells extracted, the model, the logic and its flow, and `hueptat_core.toml` judges the two drawn cells' DRC, LVS and extraction with rows on the core and start-up alone. `make plots` redraws `doc/hueptat_core.png` and `doc/hueptat_startup.png` from the built layout.

The project needs these tools on the path: ngspice, xschem, Magic, GNU make, python3 with pip, Icarus Verilog 13 (iverilog and vvp), Yosys, OpenROAD with OpenSTA (sta) and KLayout, the OpenROAD flow scripts under `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges the benches against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Ports

| Cell | Ports | Contents |
|---|---|---|
| hueptat | vdd vss vptat vref ok | top level, hand-written SPICE in `spice/hueptat.spice` |
| hueptat_core | vdd vss pgate pcasc pdiode | MN0, MN1 (8 units), MNc1, R1, Rc, MP0 (3 units) and MP1 with cascodes, pcasc bias, 7.8 pF on pgate; drawn in `layout/hueptat_core.tcl` |
| hueptat_startup | vdd vss pgate pcasc ok | cascoded sense copy, reference-chain pull-down, kick on pgate and pcasc, and a second copy against a pull-down four times stronger that drives `ok` through two inverters; drawn in `layout/hueptat_startup.tcl` |
| hueptat_refbranch | vdd vss pgate pcasc vbg | three cascoded units, R2 (54 segments), Q1 pnp_05v5_W3p40L3p40 |
| hueptat_ptatbranch | vdd vss pgate pcasc vp | three cascoded units, R3 (54 segments) |
| hueptat_buf_ptat | vdd vss pgate in fb out | two-stage Miller buffer, pfet_01v8_lvt input pair |
| hueptat_buf_ref | vdd vss pgate in fb out | two-stage Miller buffer, nfet_01v8 input pair |
| hueptat_trim | clk rst_n code gain offset ok temperature ready | trim logic in `rtl/hueptat_trim.sv`, described in `doc/datasheet.md` |

`ok` is high once the core conducts, and only says that. VREF leaves its 1% window below a supply of 1.37 to 1.48 V, while the core keeps its current to about 0.9 V, so the MCU must hold readings until its own brown-out level clears. pdiode is the drain of the core's diode side and is joined to pgate at the top level. The buffers bring their inverting input out as `fb`, which the top level ties to `out`, so that the stability bench can break each follower loop at a pin.

Every resistor is a string of one res_high_po unit segment (W = 0.69 um, L = 20 um), so R2/R1 and R3/R1 hold over corners. Every mirror device is a pfet_01v8_lvt unit of W = 2 um, L = 4 um with its own W = 28 um, L = 4 um cascode.

## Layout of the repository

| Path | What it holds |
|---|---|
| `xschem/` | leaf schematics and symbols; `hueptat_branches.py` generates the two branch cells |
| `spice/hueptat.spice` | top level |
| `layout/` | Magic scripts that draw the core and start-up, and `plot.py`, which draws their pictures in `doc/` |
| `bench/` | one ngspice deck per bench, the ADC load fixture, `trim_reading.py` (the function bench's trim), and the logic and reset testbenches |
| `model/` | the real-number model, its characterisation bench and fit, the model records, and the committed typical parameters |
| `rtl/` | the trim logic |
| `flow/` | the OpenROAD flow script, its configuration and constraints, and the reader of its reports |
| `signoff/` | the sign-off configuration, the locked limits (a copy, never edited) and the pending list |
| `tests/` | pytest tests; `tests/cases/` holds their inputs and stand-in cells, `tests/faults/` the planted faults |
| `doc/` | datasheet, design review table, design notes, the crossings and model records, the plots and pictures of the drawn cells |
