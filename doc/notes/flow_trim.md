# Flow of the trim logic

`flow/run.sh` takes `rtl/hueptat_trim.sv` through the kit's stock OpenROAD flow (ORFS) on sky130hd at 50 MHz, with two threads, and writes its work to `build/flow` (or `$SIGNOFF_DIR` under signoff). It then times the routed netlist in its own OpenSTA session with the SPEF that OpenRCX extracted from the routed layout, and `flow/figures.py` reads the results.

The flow repairs and times two corners.

| Corner | Liberty | Used for |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | setup and recovery |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | hold and removal |

## Constraints

`flow/hueptat_trim.sdc` holds a 20 ns clock, 0.25 ns of setup and 0.10 ns of hold uncertainty, and a 5% derate on every cell and net delay, early and late. The words and the reset release come from the MCU's registers on the same clock, so they get 4 ns of the period at most and 1 ns at least. The outputs leave 4 ns to the MCU and drive 10 fF.

`ok` has no clock. Its path to the first synchroniser flop is bounded by `set_max_delay 20 -ignore_clock_latency` and has no hold check. The flow repairs with a setup margin of 0.5 ns and a hold margin of 0.15 ns.

## Figures

`figures.py` prints the worst setup and hold slack over both corners and every path group, recovery and removal included, and the violation count of the detailed router's last iteration. It fails when `check_setup` reports anything, when a driver is only partly annotated, when either corner or check is missing, when a line can't be read, or when the router did not finish. Drivers with no parasitics at all are left, because they are the unconnected outputs of adder cells and clock loads.

| Figure | Value |
|---|---|
| setup_slack_ns | 1.297 |
| hold_slack_ns | 0.211 |
| route_violations | 0 |
| cells (265 of them tap cells, fill excluded) | 1127 |
| area_um2 of those cells | 9714 |
| die | 143.9 x 143.9 um |
| run time of the flow on two threads | 257 s |

These figures are from the logic before the power-down mode. `logic_trim_correction.md` gives the present ones.

These come from `signoff sim signoff/hueptat.toml flow --corner typical` on the routed layout. Pin access takes about a minute in global routing and again in detailed routing, and the two routing steps take about three of the four minutes.
