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

Every figure below comes from the schematic (xschem netlists with junction areas and estimated wire loads) with the whole IP and both ADC loads in the bench. The run is `signoff sim signoff/hueptat.toml BENCH --corner CORNER`, with the bench named in the table. Nothing here comes from an extracted layout or from the model, since neither exists yet.

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| Temperature error, two-point trim, 30 mismatch samples | at most 2.0 C | 1.20 C | fast_hot, 1.98 V, sample 15 | tempco |
| VPTAT span over -40 to 85 C | at least 180 mV | 230.8 mV | typical, 1.98 V | tempco |
| Lowest VPTAT | at least 0.3 V | 0.432 V | slow_cold, 1.62 V | tempco |
| Highest VPTAT | at most 0.8 V | 0.668 V | fast_hot, 1.98 V | tempco |
| VREF change over 1.62 to 1.98 V | at most 3 mV | 1.07 mV | fast_hot, 85 C | line |
| Start-up to 1% from a 10 us ramp | at most 50 us | 10.13 us | slow_cold | startup |
| VPTAT settling on 2 pF to 0.5 mV | at most 4 us | 1.05 us | slow_cold | sample |
| VREF settling on 2 pF to 0.5 mV | at most 4 us | 0.78 us | typical | sample |
| Supply current, switches open | at most 20 uA | 17.9 uA | typical | idle |
| VPTAT slope | 1710 to 1890 uV/K | 1846.5 uV/K | typical | tempco |
| Temperature read through both switches | at most 2.0 C | 0.96 C | fast_hot | function |
| VPTAT buffer phase margin | at least 60 deg | 72.3 deg | fast_hot, switch closed | stab |
| VREF buffer phase margin | at least 60 deg | 79.7 deg | fast_hot, switch closed | stab |
| VREF box drift (stretch) | at most 80 ppm/K | 18.8 ppm/K | slow_cold, 1.98 V | tempco |
| One-point trim error (stretch) | at most 3.0 C | 2.21 C | fast_hot, 1.98 V | tempco |
| VPTAT change over 1.62 to 1.98 V (project row) | at most 0.5 mV | 0.23 mV | fast_hot, 85 C | line |
| Start-up after a 1 ms ramp (project row) | at most 50 us | 0 us | every corner | startup_slow |
| Start-up with both switches closed (project row) | at most 50 us | 10.15 us | slow_cold | startup |
| Recovery from a 50 us supply dip to 1.3 V (project row) | at most 50 us | 1.75 us | every corner | startup_slow |
| Recovery from a 50 us supply dip to 0 V (project row) | at most 50 us | 10.99 us | slow_cold | startup_slow |
| Time ok reads high with the core under a tenth of its current (project row) | at most 10 us | 1 us | slow_cold | startup_slow |
| Noise of one sampled reading, estimate from .noise (project row, not met) | at most 0.1 K rms | 0.30 K rms | fast_hot | noise |

At the typical corner the whole circuit reads temperature through both sampling switches within 0.90 C (function: -40 C reads 0.90 C high, 27 C 0.71 C low, 85 C 0.53 C high), and the tempco sweep gives a two-point-trim error of 0.90 C at 1.8 V without mismatch and at most 1.18 C over 30 mismatch samples at 1.62 and 1.98 V. The real-number model, the trim logic and its flow are not built yet, so their rows are not measured. The project's own rows on start-up, headroom and recovery are in `signoff/hueptat.toml`.

These figures come from `signoff run signoff/hueptat.toml` (SIGNOFF OPEN, with the unbuilt model and logic rows and the reading_noise row open) and from `signoff sim` of each bench at typical.

The rows that are not met, and every part not yet built, are listed in `signoff/pending`, which CI prints.

## Running it

The main job is the temperature sweep at the typical corner, which prints the two-point-trim error (`temp_error_c`) beside the other tempco figures:

    make tempco

The tests (measurement scripts and bench measures on stand-in cells with known answers):

    make test

The four crossings of process, passives, supply and temperature that the locked corners leave out run outside CI, one run of each block's shortest bench, and write `doc/crossings.md`:

    make crossings

`bash .ci/run` does what CI does. It installs pytest, netlists the schematics, runs `make test` and then `signoff run` on every configuration in `signoff/`.

The project needs these tools on the path: ngspice, xschem, GNU make, python3 with pip, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges the benches against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Ports

| Cell | Ports | Contents |
|---|---|---|
| hueptat | vdd vss vptat vref ok | top level, hand-written SPICE in `spice/hueptat.spice` |
| hueptat_core | vdd vss pgate pcasc | MN0, MN1 (8 units), MNc1, R1, Rc, MP0 (3 units) and MP1 with cascodes, pcasc bias, 3.9 pF on pgate |
| hueptat_startup | vdd vss pgate pcasc ok | cascoded sense copy, reference-chain pull-down, kick on pgate and pcasc, inverter pair to `ok` |
| hueptat_refbranch | vdd vss pgate pcasc vbg | three cascoded units, R2 (54 segments), Q1 pnp_05v5_W3p40L3p40 |
| hueptat_ptatbranch | vdd vss pgate pcasc vp | three cascoded units, R3 (54 segments) |
| hueptat_buf_ptat | vdd vss pgate in fb out | two-stage Miller buffer, pfet_01v8_lvt input pair |
| hueptat_buf_ref | vdd vss pgate in fb out | two-stage Miller buffer, nfet_01v8 input pair |

`ok` is high once the core conducts. The buffers bring their inverting input out as `fb`, which the top level ties to `out`, so that the stability bench can break each follower loop at a pin.

Every resistor is a string of one res_high_po unit segment (W = 0.69 um, L = 20 um), so R2/R1 and R3/R1 hold over corners. Every mirror device is a pfet_01v8_lvt unit of W = 4 um, L = 2 um with its own W = 28 um, L = 4 um cascode.

## Layout of the repository

| Path | What it holds |
|---|---|
| `xschem/` | leaf schematics and symbols; `hueptat_branches.py` generates the two branch cells |
| `spice/hueptat.spice` | top level |
| `bench/` | one ngspice deck per bench, the ADC load fixture, and `trim_reading.py`, the function bench's trim |
| `signoff/` | the sign-off configuration, the locked limits (a copy, never edited) and the pending list |
| `tests/` | pytest tests; `tests/cases/` holds their inputs and stand-in cells, `tests/faults/` the planted faults |
| `doc/` | design review table and design notes |
