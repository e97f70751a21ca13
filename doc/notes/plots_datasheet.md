# Datasheet plots

The plots in `doc/plots/` are drawn by `make datasheet-plots` (`doc/plots.py`), which runs outside CI. Each plot comes from `signoff sim signoff/hueptat.toml` runs of the project's own benches, so the core and start-up are extracted from their layouts (capacitance only) and the reference branch, PTAT branch and both buffers are schematics. The benches are not changed. The script copies each deck that signoff leaves under `build/plots/NAME/spec/`, adds `wrdata` lines before `.endc`, and reruns the copy with signoff's own ngspice start-up lines in `build/plots/NAME/rerun/`. Every figure that the rerun prints must equal the figure of signoff's run within one part in a million, or the script stops. No waveform file is committed.

The two-point trim for the error plot is computed in `doc/plot_data.py` from the written sweep, with the trim line taken from the 1.8 V points at -20 and 70 C exactly as the tempco bench does. Its worst residual must agree with the `temp_error_c` that the same run printed within 1e-6 C. It is tested in `tests/test_plots.py`.

| Plot | Bench and runs | Shows |
|---|---|---|
| `tempco_corners.png` | tempco at typical (1.8 V), slow_cold (1.62 V) and fast_hot (1.98 V), `--samples 0` | VPTAT and VREF against temperature |
| `temp_error_mismatch.png` | tempco at typical, `--samples 30` (seeds 1 to 30) at 1.62 and 1.98 V, the supplies of the temp_error row | error after the two-point trim per sample, the runs without mismatch, ±2 C |
| `sample_settling.png` | sample at typical | both capacitor voltages after the switch closes, and their distance from final with the ±0.5 mV band |
| `startup.png` | startup at typical, the first run (switches open) | vdd, ok, VREF and VPTAT from the 10 us ramp |
| `../hueptat_core.png` | drawn by `make plots` (`layout/plot.py`), not redrawn here | the core layout |

## Figures

All figures below are from the runs above, with the core and start-up extracted.

| Corner | Supply | VPTAT -40 C | VPTAT 27 C | VPTAT 85 C | VREF -40 C | VREF 27 C | VREF 85 C | temp_error_c |
|---|---|---|---|---|---|---|---|---|
| typical | 1.8 V | 0.4236 V | 0.5451 V | 0.6543 V | 1.2234 V | 1.2257 V | 1.2262 V | 0.764 C |
| slow_cold | 1.62 V | 0.4217 V | 0.5435 V | 0.6525 V | 1.2224 V | 1.2248 V | 1.2251 V | 0.743 C |
| fast_hot | 1.98 V | 0.4258 V | 0.5472 V | 0.6565 V | 1.2248 V | 1.2269 V | 1.2276 V | 0.810 C |

- The worst error after the two-point trim over the 60 mismatch runs at typical is +0.869 C, at -40 C in sample 14 at 1.98 V. The bench prints temp_error_c = 0.869328 C for that run. Without mismatch the worst is +0.774 C at 1.62 V and +0.772 C at 1.98 V, both at -40 C.
- Over the 65 tempco runs that are plotted, the worst residual computed from the written sweep agrees with the bench's temp_error_c within 2.1e-8 C.
- On the 2 pF capacitors at typical, VPTAT stays within 0.5 mV of final from 1.39 us after the switch closes, and VREF from 0.72 us.
- From the 10 us ramp at typical, VPTAT and VREF stay within 1% of final from 27.7 us, and ok rises at 5.3 us.

The tempco sweep has 5 C steps, so the curves and the worst error are read at those points. The 27 C values come from the bench's own point at 27 C.
