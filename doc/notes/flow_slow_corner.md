# Slow corner of the flow

The flow first timed its slow corner with `sky130_fd_sc_hd__ss_100C_1v60`, which closed with 1.4 ns of setup slack. Timed afterwards with `ss_n40C_1v60`, the same routed design missed setup by 1.17 ns on the multiplier path. At 1.60 V the kit's cells are slower cold than hot, because the threshold rises more than the mobility gains.

The flow now repairs and times the slow corner with `ss_n40C_1v60`. The fast corner is `ff_n40C_1v95`, whose hold slack was 23 ps lower than that of `ff_100C_1v95`. The kit has no Liberty at 1.62 or 1.98 V, so the views at 1.60 and 1.95 V stand in for the ends of the supply range.
