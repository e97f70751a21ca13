Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification, the plan, the locked limits and the tool notes. A second
reading of the plan added S1 and S2, and a review of the first transistor
level added T1 to T8. A review of the extracted front end found E1 to E5, a
review of the plan beyond the specification found X1 to X5, and a review of
the power-down mode as built found P1 to P5. The power-down mode closes
E1 and X1 to X3, its repairs close P1 to P5, the trim's correction and one-point mode close
X4 and X5, the mirror array closes E4 and E5, the separate block runs of the
model close E3, and the trimmed-noise row closes E2 but for the function
bench's averaging, which stands in signoff/pending. Each case below has its
failing case, its fix, and the run that covers it. Results of R and S cases
come from the schematic unless stated otherwise. Results of T, E and X cases
come from `signoff run signoff/hueptat.toml` with the core and start-up
extracted from their layouts and the other blocks as schematics, except where
a case names another run. Results of E2 to E5, X4, X5 and P1 to P5 have the
mirror array and both branches extracted as well, and only the buffers and the filter timer
as schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - Reference branch out of headroom at ff, res low, 85 C, 1.62 V, where 1% of I2 is 5.5 mV of VREF.
     - Serious
     - Mirror units under W=28 L=4 cascodes, sized with the unit's inversion (T1). The VREF buffer driver has Vdsat 0.113 V at VSD 0.37 V.
     - line at fast_hot, 85 C, 1.62 V (extracted core): unit and cascode 35 mV and 56 mV above Vdsat, vref_change_mv 1.54. doc/crossings.md holds the crossings of the whole IP.
   * - R2
     - Start-up never releases at ss, -40 C, 1.98 V, so the kick sets I0.
     - Serious
     - Pull-down fed from a gate-at-vdd reference chain and copied 1:8, so it stays flat with vdd. Sense ratio at least 5, released kick at most 0.5 nA.
     - Rows startup_sense_ratio and startup_kick_leak on tempco (extracted core): lowest ratio 14.3 (fast_hot, 1.98 V), kick at most 0.010 nA (fast_hot). doc/crossings.md gives the ratio at ff, -40 C, 1.98 V, res high. Before the T cases, startup at ss, res high, -40 C, 1.98 V (`signoff sim signoff/hueptat.toml startup --corner slow_cold --at vdd=1.98`, schematic) gave 10.17 us, core 0.738 uA, kick 0.0004 nA.
   * - R3
     - Core branch 1 does not fit 1.62 V at slow_cold with plain PMOS mirrors.
     - Serious
     - Every mirror device and cascode is pfet_01v8_lvt, and MP1 uses the low-voltage cascode connection.
     - line at slow_cold, -40 C, 1.62 V (extracted core): MN1 VDS 154 mV, vref_change_mv 0.58.
   * - R4
     - Temperature-error budget did not close, with bow and drift peaking together at -40 C.
     - Serious
     - Chord-distance budget of 1.6 mV for VPTAT, 300 ppm/K for VREF under mismatch, and a sampling line in the function row.
     - tempco with 30 samples at typical: temp_error_c at most 1.18 C. vptat_chord_mv is 1.74 mV at typical and 1.90 mV at fast_hot, over its 1.6 mV budget, and stands in signoff/pending. function at slow_cold: 0.87 C.
   * - R5
     - Trim arithmetic wrong at every code as written.
     - Serious
     - Registered 28-bit product, shift by 12, signed offset, saturation, and a bench with independent expected values.
     - logic (Icarus, around the real-number model at typical): failures 0 in 1473 checks, covering codes 0, 1, 1410, 1798, 2162 and 4095, gains 0 to 65535, offsets -32768 to 32767, saturation and readings over -40 to 85 C at 1.62 to 1.98 V (largest error 0.75 C). reset: unknown_outputs 0. The planted fault logic_offset_zero_extended (the offset added without its sign) is caught by the logic row.
   * - R6
     - ready was only a timer, blind to a stopped core.
     - Minor
     - The start-up drives ok from its own sense node (T8), and ready waits 64 us of a two-flop synchronised ok, restarting whenever it falls.
     - startup_slow, every corner: after the 1 ms ramp, a 50 us dip to 1.3 V leaves the core running (0.737 uA against 0.738 uA before it at slow_cold) and both outputs are back within 1% 1.75 us into the rise; after a 50 us dip to 0 V the core restarts and both outputs are back within 10.99 us (slow_cold). ok reads high with the core under a tenth of its current for at most 1 us, on the rise after the dip to 0 V at slow_cold. That figure is now at most 2.55 us (slow_cold, extracted start-up, T8). The logic bench drops ok for 300 ns in mid-count and sees ready fall within three cycles and count the full 64 us again.
   * - R7
     - Recovery after the switch closes takes over 1 us in the VPTAT buffer.
     - Minor
     - Second stage 4.3 uA against a 2.0 uA tail, and 1.5 us allowed for recovery.
     - sample, rows ptat_buffer_recovery and ref_buffer_recovery, taken at the last exit from 5 mV (T5): VPTAT at most 1.35 us (slow_cold), VREF at most 0.44 us.
   * - R8
     - An inversion coefficient of 0.1 bends VPTAT.
     - Minor
     - MN0 units of W=96 L=1 (T4 gives their inversion coefficient and its definition). The model fits I0*R1 as a + bT plus a square term, because a straight line left 1.4 mV on VPTAT at typical (doc/notes/model_characterisation.md).
     - tempco: vptat_chord_mv at most 1.45 mV. model at every corner (extracted core): vptat_error_mv 0.128 (typical), 0.120 (slow_cold), 0.136 (fast_hot).
   * - R9
     - MN1 drain sits at I0*Rc/n, not I0*Rc.
     - Minor
     - Rc of 20 segments, so MN1's VDS stays near 8 VT.
     - tempco prints mn1_vds_vt_min (extracted core): at least 7.67 (slow_cold, 1.62 V).
   * - R10
     - Default ngspice tolerances cannot resolve 0.5 mV.
     - Minor
     - reltol 1e-5, vntol 1e-7 and a 5 ns step in sample and function, and a second run ten times tighter.
     - sample prints tolerance_shift_us (extracted core): at most 0.0036 us.
   * - R11
     - The function bench needs five transients.
     - Minor
     - Five transients at -20, 70, -40, 27 and 85 C, and the trim in bench/trim_reading.py with its own tests.
     - function at fast_hot: 0.96 C. tests/test_trim_reading.py passes.
   * - R12
     - The one-point trim had no figure.
     - Minor
     - 27 C is its own operating point, and the trim takes the ratio as proportional to absolute temperature from its 27 C value.
     - tempco at typical (extracted core): temp_error_1pt_c 1.92 C. The sweep runs in 5 C steps, which matched a 1 C sweep to five digits (doc/notes/bench_dc_restart.md).
   * - R13
     - Start-up and CI-time budgets had no margin.
     - Minor
     - 15 us for the core after the ramp, 10 us for the buffers, and planted faults aimed at short benches.
     - startup at slow_cold (extracted core): 32.4 us with the switches open and closed, longer than the first cut's 10.1 us because the 8 pF noise filters on vp and vbg settle after the core (T2). The start-up faults rerun two short benches. A whole `bash .ci/run` time is given in the README.
   * - R14
     - The pnp size decides VREF.
     - Minor
     - pnp_05v5_W3p40L3p40 (VEB 0.680 V at 1 uA) chosen first, then R2 of 54 segments.
     - tempco at typical (extracted core): VREF 1.2257 V, box drift 18.6 ppm/K.
   * - S1
     - The trim was refitted at every supply, so a supply shift of VPTAT was never measured.
     - Serious
     - tempco takes the trim points at 1.8 V and applies them to the sweep at the row's supply. A project row holds VPTAT's supply change to 0.5 mV, about 0.3 C of the margin.
     - tempco at typical, 1.98 V (extracted core): temp_error_c 0.77 C with the 1.8 V trim. line: vptat_change_mv at most 0.29 mV over every corner and temperature.
   * - S2
     - A kick on pgate alone leaves a dead core with pcasc at vdd.
     - Serious
     - hueptat_startup has a pcasc port, the kick pulls pgate and pcasc, and the sense copy is cascoded from pcasc.
     - startup_slow passes its start-up rows at every corner. The planted fault startup_kick_pgate_only, which now patches the schematic and the drawn start-up alike, leaves VREF at 0.21 V at typical after a 1 ms ramp.
   * - T1
     - The PMOS mirror units (W=4 L=2) ran in moderate inversion, gm/Id 11.5 to 18 /V, where the topology puts them in strong inversion.
     - Serious
     - Every unit on pgate is W=2 L=4 (W/L 0.5), the strongest inversion for which the cascoded reference branch keeps margin at ff, res low, 85 C, 1.62 V. W/L 0.375 left the unit 15 mV into triode there with the earlier pcasc bias (schematic). The buffers' pgate devices scale with it. tempco prints the unit's gm/Id.
     - tempco: gm/Id 11.5 /V at -40 C and 7.8 /V at 85 C at typical, 12.6 and 8.5 at slow_cold, 10.4 and 7.2 at fast_hot. line at fast_hot, 85 C, 1.62 V: unit 35 mV and cascode 56 mV above Vdsat. The lowest unit margin is 28 mV (fast_hot, -40 C).
   * - T2
     - Sampled noise had no budget line and no bench, and a reading carried 0.26 K rms.
     - Serious
     - 8 pF MIM filters on vp and vbg, a degenerated mirror load and a 2.8 pF Miller capacitor in the VPTAT buffer (three attempts in doc/notes/reading_noise.md). bench/noise.spice runs .noise with both switches closed on VPTAT less the operating-point ratio times VREF, 1 Hz to 1 GHz, over its temperature slope, and the row reading_noise holds it to 0.1 K rms at every corner. The budget books 0.3 C (three sigma) of the 0.4 C margin for it.
     - noise, an estimate from .noise: 0.082 K rms at typical, 0.069 K at slow_cold, 0.097 K at fast_hot.
   * - T3
     - MP1's low-voltage cascode MC1 was 11 mV from triode at fast_hot.
     - Serious
     - The larger VSG of the W=2 L=4 units lowers pgate against pcasc, and MPB (L=5) fed by MNB at MN0's density puts pcasc where the reference branch keeps its headroom. tempco and line print MC1's VDS above Vdsat as rows core_cascode_headroom and core_cascode_line_headroom.
     - tempco: at least 135 mV (fast_hot, 1.98 V). line: at least 135 mV (fast_hot, 85 C).
   * - T4
     - MN0 ran at an inversion coefficient of 0.12 to 0.20, not the 0.02 that the schematic comment and R8 stated, and VPTAT lay 1.90 mV from its chord against a 1.6 mV budget.
     - Minor
     - MN0, the MN1 units and MNc1 are W=96 nf=8 (twice as wide), and MNB follows them. IC is taken from gm/Id as g(IC) = 2/(1 + sqrt(1 + 4 IC)) of the weak-inversion slope, with n*UT from the MN1 units, whose IC is MN0's over 24. That gives MN0 IC 0.09 to 0.13 at W=48 and 0.075 to 0.10 at W=96 (schematic, operating point at the three corners). Four times the width would give 1.15 mV, but it took the core loop below 50 degrees.
     - tempco: vptat_chord_mv at most 1.45 mV (fast_hot), within the 1.6 mV budget. temp_error_c 0.81 C at most without mismatch.
   * - T5
     - The recovery figures took the first entry into 5 mV, which is only a pass through the band while the outputs overshoot.
     - Minor
     - sample takes the last exit from the band, checked on ringing stand-ins in both orders.
     - sample: VPTAT 1.04 us at typical, 1.35 us at slow_cold, 0.73 us at fast_hot, against 1.5 us. VREF at most 0.44 us.
   * - T6
     - No CI bench showed the core loop's stability, and the note's margins came from a loop broken inside the cell.
     - Serious
     - hueptat_core brings MC1's drain out as pdiode, which the top level joins to pgate, and stab cuts the loop there with Tian's probe. Row core_loop_pm, at least 60 degrees. The wider NMOS units loaded node B, so the pgate capacitors grew to two 44 x 44 um MIMs. doc/notes/core_loop_stability.md is updated.
     - stab: 65.1 degrees at 162 kHz (typical), 65.1 at 143 kHz (slow_cold), 64.6 at 189 kHz (fast_hot). With 38 x 38 um capacitors the extracted core gave 58.3 degrees.
   * - T7
     - The one-point trim reached 6.6 C under mismatch (1.86 C without).
     - Minor
     - Stretch row one_point_trim_mismatch with 30 samples at typical. tempco prints VPTAT at 27 C and the VPTAT buffer's offset. Over the samples, VPTAT moves by 12.6 mV rms almost without a change of slope (0.23%), because the PTAT branch units' VT mismatch (pfet_01v8_lvt, W=2 L=4) changes their current by gm/Id times the VT step, and gm/Id falls as VPTAT rises. The error follows that shift (correlation 0.90 with VPTAT's intercept), while the buffer offset (2.3 mV rms) is second. Larger units would be the fix.
     - tempco with 30 samples at typical: 1.33 to 4.62 C, missed as a stretch row. The analysis used the samples of an earlier run with W=48 NMOS units (same PMOS units).
   * - T8
     - ok says only that the core runs, while VREF leaves its 1% window below 1.37 to 1.48 V.
     - Minor
     - The README's port table says so, and that the MCU must hold readings until its own brown-out level clears. On a 1 ms ramp at fast_hot ok rose near 1.0 V before the core had a tenth of its current, for 88.5 us. ok now has its own sense node with a pull-down four times that of the kick's, so it waits for the core (doc/notes/startup_ok_slow_ramp.md), and tempco's row startup_ok_high shows it high in normal operation.
     - startup_slow on the extracted start-up: ok_dead_high_us 0.34 at typical, 2.55 at slow_cold, 1.77 at fast_hot. tempco: ok_high_min 1.0 at slow_cold, 1.98 V.
   * - E1
     - Start-up was set by the 8 pF filters on vp and vbg, about 4.5 us each against a 54-segment string: 35.3 us to 1% at ff, res and cap high, 85 C, 1.62 V, outside the crossings record.
     - Minor
     - The filters moved into the buffers as input filters. While off and until one timer cell (hueptat_filter_timer, ten long PMOS into a gate capacitor, blind to the kick) runs out 10.5 to 13 us after en or the supply rises, each filter hangs on its buffer's output, which charges it from a low impedance. Then it moves to the input. Three attempts are in doc/notes/wake_filter_precharge.md; smaller filters failed reading_noise below 6 pF. The crossing ff_high_hot is in bench/crossings.toml.
     - startup: 11.45 us (typical), 14.91 us (slow_cold), 10.11 us (fast_hot), from 27.7, 32.6 and 22.9 us. doc/crossings.md: 11.83 us at ff_high_hot, and every crossing within 15 us. noise: 0.082, 0.069 and 0.098 K rms. Costs: the recovery from a dip to 0 V is 32.9 us at slow_cold (30.4 us before), because the timer does not restart on a dip, and ok reads high ahead of the core for 5.4 us over the slow ramp and both dips at slow_cold (2.55 us before, limit 10 us).
   * - E2
     - The noise budget left out the two trim readings, which carry 1.6 times one reading's noise into a reading at -40 C (0.46 C at three sigma, estimated), while the buffers carry most of the noise.
     - Serious
     - The noise bench estimates a trimmed reading at -40 C, three sigma, with 32 readings averaged at each trim point and 16 per reading, at least 10 us apart, as the datasheet states, and the worse of the two-point and one-point trims is the row trimmed_noise. The function bench's trim still takes one reading at each temperature, since its transients carry no noise, so that part stands in signoff/pending.
     - noise (estimates from .noise): trimmed_noise 0.113 to 0.114 C over the corners against 0.3 C, and 0.36 C at typical without averaging. reading_noise 0.068 to 0.096 K rms.
   * - E3
     - The model agreed with the transistors almost by construction, since its core and branch terms came from the same connected deck, and the buffers' input levels were the typical ones at every corner.
     - Serious
     - model/characterise.py takes I0·R1 from the core with its own mirror array and start-up alone, and each branch gain and buffer offset from that branch and its buffer on a core copy of their own, at the corner's own levels. The model's two-point error less the transistors' is printed as trim_error_diff_c with the row model_trim_error. The PTAT unit fault sits inside the mirror cell that the block runs use, so it moves both alike. A second fault, top_ptat_switch_awake, wires the PTAT branch's switch to awake at the top level, which the block runs do not share (doc/notes/model_fault_ptat_unit.md).
     - model at the three corners: vptat_error_mv 0.117 to 0.134, trim_error_diff_c -0.059 to -0.068 C against 0.2 C. top_ptat_switch_awake: vptat_error_mv 638.5 and trim_error_diff_c -5.26 C at typical (schematic), caught by model_vptat in the fault run.
   * - E4
     - The one-point trim error was half systematic, from VPTAT's intercept and VREF's bow, and the rest was the slope's mismatch: 4.84 C worst under mismatch.
     - Serious
     - The trim logic adds a fixed curvature correction on the code and a one-point mode that keeps the design gain, both fixed from the typical corner by make trim-constants. Device-by-device mismatch runs found the ten mirror units to give 94% of the one-point error's variance, with MP2 alone 58% and MP3 under 1%, since a PTAT unit's mismatch is an offset on VPTAT that the trim removes (doc/notes/mismatch_slope_shares.md). The units grew from W = 2, L = 4 to W = 6, L = 12 at the same W/L, which cut the one-point error's sigma at -40 C from 0.58 to 0.31 K (30 kit samples, schematic).
     - tempco with 30 samples at each corner and both supplies: one_point_trim_mismatch at most 0.90 C (typical), 1.06 C (slow_cold, 1.98 V, sample 12) and 0.94 C (fast_hot), against 3.0 C. The 1.0 C goal was then missed at slow_cold. With the larger mirror load of the VREF buffer (P3) the row reads at most 0.71 C (typical), 0.87 C (slow_cold, 1.98 V, sample 12) and 0.78 C (fast_hot), and the goal is met. temp_error_corrected at most 0.13 C (typical), 0.14 C (slow_cold) and 0.20 C (fast_hot, 1.62 V), against 0.5 C. The plain one-point form (temp_error_1pt_c) reads 1.26 to 3.17 C under the same samples.
   * - E5
     - The mirror pairs that set the mismatch were not drawn together. MP0's centroid sat 4 um from MP1's, MP2 and MP3 sat in schematic cells, and the headroom rows ran without mismatch, while a three-sigma high VREF would take about 35 mV of the reference cascode's 56 mV at fast_hot (estimated).
     - Serious
     - The ten units (now W = 6, L = 12) and their cascodes are drawn in one n-well as hueptat_mirror: one row of thirteen columns with MP1 in the centre, MP0 and MP2 as mirror images about it, MP3 a third of a column off centre, and dummies at both ends and in the spare column (doc/layout_core.md). R2 and R3 are strings of R1's segment. Row reference_headroom_mismatch takes the lowest unit and cascode margin of the reference branch at 85 C, 1.62 V, per sample, with Vdsat from kit replicas (doc/notes/bench_headroom_replicas.md).
     - tempco with 30 samples at fast_hot (extracted core, mirror, start-up and branches): lowest margin 26.1 mV (unit, sample 30), cascodes at least 37.3 mV; 39.2 and 55.5 mV without mismatch. mirror_dc: copy ratios within 0.25% at every corner. The plain one-point form read at most 2.98 C at typical, from 4.84 C, and the corrected one-point row reads at most 1.06 C (E4).
   * - X1
     - The VREF buffer's driver stayed on in power-down and fought the output clamp, 259 uA from vdd with the planned switches.
     - Serious
     - The VREF buffer's x is held at vdd (MSX) and nb at vss (MSN), the VPTAT buffer's x at vss, both outputs at vss, and vp and vbg at vss (MSV, MSR), each by a regular-VT switch of L = 0.5 driven from sleep or awake. The planted fault buf_ref_x_pullup leaves out MSX.
     - off, averaged over 40 to 50 us after en falls: 0.67 nA (typical), 0.42 nA (slow_cold), 50.8 nA (fast_hot), against 10 nA at typical and 100 nA at every corner. Outputs at most 0.43 mV while off. The fault reads 77.7 uA at typical and is caught by off_current (faults).
   * - X2
     - Waking missed 50 us, because the start-up's sense node stayed charged and the kick waited for the pull-down.
     - Serious
     - sense and the ok sense node are held at vss while off (MSS, MSO), the kick devices are cut by their own series switch (MSK), and the reference chain's gates hang on awake, so the chain stops while off.
     - wake: 0.5 mV within 19.62 us (typical), 18.85 us (slow_cold), 18.71 us (fast_hot), switches open or closed. ok rises 0.09 to 0.25 us after en and reads high ahead of the core for at most 0.28 us. wake_cycle: after en low through the supply ramp and pulses of 1, 10 and 100 us, the worst wake-up is 19.70 us and ok never reads high while off. doc/crossings.md: at most 39.7 us at ff_high_cold, which misses the 20 us goal but not the 50 us limit.
   * - X3
     - An en from another domain could sit 0.36 V below vdd or float, leaving switches half on.
     - Serious
     - en enters through an inverter pair on vdd in the start-up, with four chain segments in series as a weak pull-down (1.0 uA from a driver holding en high), and every switch gate comes from that pair. The trim logic's en flop resets to off.
     - tempco drives en from a 1.62 V domain, so every tempco row at 1.98 V has en 0.36 V below vdd: temp_error at most 0.93 C over 30 samples at each corner (fast_hot, 1.98 V, sample 6). switch_leakage, summed over the six switches into the core and branches by kit replicas at 85 C, is 0.0145 nA (typical), 0.0114 nA (slow_cold) and 0.0207 nA (fast_hot) against 0.5 nA. The replicas take their own mismatch draw, so under tempco's mismatch samples the printed switch, kick and core currents are the replicas', not the sample's, and these rows run without samples. off with en left open: 0.30 nA (typical) and 50.7 nA (fast_hot). reset: en is 0 after reset.
   * - X4
     - The trim budgets left out the noise of the trim readings (0.46 C at three sigma at -40 C, estimated), the supply between trim and reading, and the ADC's gain error.
     - Serious
     - Both error rows trim at 1.8 V and read at 1.62 and 1.98 V as DC figures. The noise bench repeats its estimate at -40 C and at the trim points, with 32 readings averaged at each trim point and 16 per reading, at least 10 us apart, and counts the noise below each averaging window whole. The datasheet states that the ADC's gain error passes through a one-point trim.
     - tempco, 30 samples at each corner: temp_error_corrected 0.241 C (typical), 0.250 C (slow_cold), 0.376 C (fast_hot, 1.62 V, sample 30) with the W = 2, L = 4 units, and at most 0.20 C with the W = 6, L = 12 units (E4), against 0.5 C. noise: trimmed_noise 0.124, 0.126 and 0.123 C at three sigma (estimates), against 0.3 C, and 0.36 C at typical without averaging.
   * - X5
     - A curvature correction on the trimmed result would need a square and a product in series behind the critical product, and wraps a 16-bit result at the saturated ends.
     - Serious
     - The correction is computed from the code as the square of its distance to the middle of the design codes, in its own pipeline stage, at 27 bits, and saturated once after it is added to the 18-bit linear sum. Words are held at the first edge, so a reading appears four edges after its words. The one-point offset formula includes the correction at the 27 C code.
     - logic: 0 failures in 2496 checks, codes 0, 1 and 4095 and gain, offset and mode extremes in both modes, against real arithmetic. reset: 0 unknown outputs. flow: 1.029 ns setup and 0.172 ns hold slack, 0 router violations. tempco, one-point with the design gain and the correction, 30 samples at each corner: at most 2.18 C (typical), 2.56 C (slow_cold, 1.98 V, sample 1), 1.75 C (fast_hot) with the W = 2, L = 4 units, and at most 1.06 C with the W = 6, L = 12 units (E4), against 3.0 C, where the first form read up to 4.84 C.
   * - P1
     - An en pulse of 35 to 70 ns fired the kick but left the PMOS-stack timer's inner nodes charged, so the filters were released 5 to 7 us after en, and the wake-up reached 37.9 us at slow_cold and 45.4 us at ff, high passives, -40 C, 1.98 V.
     - Serious
     - The filter timer is an RC whose every node empties while ok is low: MWP cuts the resistor string from vdd and MWR holds the timing node at vss, and the string drains through it. ok falls within a few ns of en, so any pulse that fires the kick restarts the whole wait. The trim logic holds en low for at least 1 us once it falls (50 edges of its clock), however short the drop of enable (doc/notes/logic_en_hold.md).
     - wake_pulses (row wake_up_short_pulses): after pulses of 35, 50 and 70 ns the worst wake-up is 18.18 us (typical), 15.70 us (slow_cold) and 18.27 us (fast_hot), and the filters are released within 0.3 us of a clean start's. At ff_high_cold the same deck reads 19.10 us (make crossings, doc/crossings.md). logic (row en_low_time): en stays low for at least 1000 ns over drops of enable of 1, 2, 3, 25, 49, 50, 51 and 100 cycles, with 0 failures.
   * - P2
     - The PMOS-stack timer counted from en and released the filters at 7.0 us at ff, high passives, -40 C, 1.98 V, before the core had settled, so the wake-up read 39.7 to 44.0 us there.
     - Serious
     - The wait starts when ok rises, within 0.12 us of the kick's release, and is timed by 200 res_high_po segments (about 2 MOhm) charging a 56 x 56 um MIM past an lvt inverter's threshold, so it follows the filters' own RC and the core's start over process, passives, temperature and supply. A hand deck counted from the kick's own node gave the same release within 0.15 us, so the start-up keeps its ports (doc/notes/wake_filter_timer_rc.md).
     - wake (release_us): the filters are released 11.88 us (typical), 12.52 us (slow_cold) and 10.62 us (fast_hot) after en, and 14.25 us at ff_high_cold (make crossings, doc/crossings.md), where the wake-up now reads 18.12 us with switches open and 18.17 us closed. Without mismatch the wake-up is 18.10, 15.30 and 18.23 us, switches open.
   * - P3
     - Each precharged filter held its buffer's offset at the release, which decays through the branch and the filter, so under mismatch the wake-up read 14.9 to 27.8 us, 14 of 20 samples over the 20 us goal.
     - Minor
     - The VPTAT buffer's input pair is W = 48, L = 6 and the VREF buffer's mirror load W = 32, L = 4, and the filters are 6 pF (VPTAT) and 4 pF (VREF), as small as the reading noise allows. A precharge from the input side was ruled out, since the branch alone settles the filter with its own time constant (doc/notes/wake_precharge_offset.md).
     - wake with 10 samples at every corner (rows wake_up_mismatch and wake_up_mismatch_goal), with the RC timer: worst of switches open and closed 19.60 us (typical, sample 2), 20.09 us (slow_cold, sample 2) and 18.67 us (fast_hot, sample 9), from 11.90 to 22.81 us at typical before. The 20 us goal is missed by 0.09 us in one of 30 samples and stands in signoff/pending, with the attempts in the note. Without mismatch 18.10, 15.30 and 18.23 us. reading_noise 0.098 K at fast_hot, ref_buffer_pm 73.4 deg and ptat_buffer_pm 79.2 deg at fast_hot. The smaller VREF buffer offset also brought one_point_trim_mismatch to at most 0.87 C (slow_cold, 1.98 V, sample 12), under its 1.0 C goal.
   * - P4
     - The VREF buffer's filter switches were pfet_01v8 alone and passed no low level, so the filter kept its charge while off.
     - Minor
     - MFI and MFO each have an nfet_01v8 beside them (MFIN, MFON) on the opposite phase, so the filter follows the output held at vss while off. The VPTAT buffer's nfet_01v8 switches pass both of its levels.
     - off prints the higher filter node from 10 us after en falls (row off_filter_nodes, 10 mV): 0.0010 mV (typical), 0.0002 mV (slow_cold), 0.21 mV (fast_hot), from 919.7 mV at typical before.
   * - P5
     - The en pull-down, four long NMOS with their gates at vdd, drew 1.0 uA at typical and 2.0 uA at the ff crossing from the logic rail whenever en was driven high.
     - Minor
     - A keeper MEK (nfet_01v8, W = 0.42, L = 2) from en to vss with its gate on sleep holds an open en low and is off while en is driven high. MEL beside it (W = 1, L = 0.5, gate at vss) leaks only, which defines an open en on the supply ramp before the keeper has gate drive. The start-up is redrawn with both in place of the stack. The planted fault startup_keeper_awake gates the keeper from awake (doc/notes/startup_en_keeper.md).
     - en_pin (row en_pin_current), the average over 15 us with en driven high and low, from the corner's supply and from 1.62 V: at most 0.0038 nA (typical), 0.0032 nA (slow_cold) and 0.0143 nA (fast_hot), against 20 nA. off with en open: 0.27 nA (typical), 43.5 nA (fast_hot). The start-up is DRC and LVS clean, and the fault reads 27.6 uA at typical and is caught by en_pin_current (faults).
   * - W1
     - Trim table behind its generated header; en rail and ok on a ramping logic supply overstated.
     - Minor
     - Table takes the header's values; en from 1.62 V to vdd; ok read against a settled rail.
     - Documents only.
