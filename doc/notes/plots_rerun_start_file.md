# Rerun of a left deck

`doc/plots.py` reruns each deck that `signoff sim` leaves in its run folder, with `wrdata` lines added before `.endc`, and requires every figure that the rerun prints to equal the one that signoff's own run printed. That comparison is what shows that a mismatch sample was drawn again with the same seed.

The first version put only `set ngbehavior=hsa` in the rerun's `.spiceinit`. The typical tempco run passed, but at slow_cold the rerun printed `ptat_buffer_offset_mv = -1.38909` against signoff's `-1.389086116`, and the script stopped. The simulation was the same, but ngspice printed six digits instead of ten.

signoff's own start-up file also sets `num_threads=1`, `ng_nomodcheck`, `norefvalue` and `numdgt=10`. The rerun now writes those same five lines, and the printed figures agree to ten digits at every corner and sample. A rerun folder is reused under `--reuse` only when both its deck and its start-up file are unchanged.
