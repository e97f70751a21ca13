Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification, the plan, the locked limits and the tool notes. A second
reading of the plan added S1 and S2, and the review of the first transistor
level added the T cases, of which T2 and T5 are listed here so far. Each case below has its failing case,
its fix, and the run that covers it. Results name the run that made them and
come from the schematic unless stated otherwise.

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
     - Mirror units of W/L 2 (Vdsat at most 0.127 V there) under W=28 L=4 cascodes. The VREF buffer driver has Vdsat 0.113 V at VSD 0.37 V.
     - line at fast_hot, 85 C, 1.62 V: MP2 and its cascode 113 mV and 60 mV above Vdsat, vref_change_mv 1.07. At the crossing ss, res low, 85 C (line, whole IP, `make crossings`) they are 126.9 and 60.3 mV at 1.62 V, and vref_change_mv is 0.91.
   * - R2
     - Start-up never releases at ss, -40 C, 1.98 V, so the kick sets I0.
     - Serious
     - Pull-down fed from a gate-at-vdd reference chain and copied 1:8, so it stays flat with vdd. Sense ratio at least 5, released kick at most 0.5 nA.
     - Rows startup_sense_ratio and startup_kick_leak on tempco: lowest ratio 14.7 (fast_hot, 1.98 V), kick at most 0.0069 nA (fast_hot). On the core and start-up alone the lowest ratio was 11.0 at ff, -40 C, 1.98 V, res high, and on the whole IP at that crossing 10.9 (tempco, `make crossings`). startup at ss, res high, -40 C, 1.98 V (`signoff sim signoff/hueptat.toml startup --corner slow_cold --at vdd=1.98`): 10.17 us, core 0.738 uA, kick 0.0004 nA.
   * - R3
     - Core branch 1 does not fit 1.62 V at slow_cold with plain PMOS mirrors.
     - Serious
     - Every mirror device and cascode is pfet_01v8_lvt, and MP1 uses the low-voltage cascode connection.
     - line at slow_cold, -40 C, 1.62 V: MN1 VDS 159 mV, MNc1 VDS 774 mV, vref_change_mv 0.53.
   * - R4
     - Temperature-error budget did not close, with bow and drift peaking together at -40 C.
     - Serious
     - Chord-distance budget of 1.6 mV for VPTAT, 300 ppm/K for VREF under mismatch, and a sampling line in the function row.
     - tempco with 30 samples at typical: temp_error_c at most 1.18 C. vptat_chord_mv is 1.74 mV at typical and 1.90 mV at fast_hot, over its 1.6 mV budget, and stands in signoff/pending. function at slow_cold: 0.87 C.
   * - R5
     - Trim arithmetic wrong at every code as written.
     - Serious
     - Registered 28-bit product, shift by 12, signed offset, saturation, and a bench with independent expected values.
     - Open: the trim logic is not built yet (signoff/pending).
   * - R6
     - ready was only a timer, blind to a stopped core.
     - Minor
     - The start-up drives ok through an inverter pair, and ready will wait for a synchronised ok.
     - startup_slow, every corner: after the 1 ms ramp, a 50 us dip to 1.3 V leaves the core running (0.737 uA against 0.738 uA before it at slow_cold) and both outputs are back within 1% 1.75 us into the rise; after a 50 us dip to 0 V the core restarts and both outputs are back within 10.99 us (slow_cold). ok reads high with the core under a tenth of its current for at most 1 us, on the rise after the dip to 0 V at slow_cold. The logic bench that drops ok comes with the trim logic (signoff/pending).
   * - R7
     - Recovery after the switch closes takes over 1 us in the VPTAT buffer.
     - Minor
     - Second stage 4.3 uA against a 2.0 uA tail, and 1.5 us allowed for recovery.
     - sample, rows ptat_buffer_recovery and ref_buffer_recovery, taken at the last exit from 5 mV (design review T5): VPTAT 0.78 us at typical, 0.93 us at slow_cold, 0.55 us at fast_hot, VREF at most 0.45 us.
   * - R8
     - An inversion coefficient of 0.1 bends VPTAT.
     - Minor
     - MN0 units of W=48 L=1, at IC 0.020 at fast_hot. The model will fit I0*R1 as a + bT.
     - IC from a device run of the core alone at fast_hot. The model run is open.
   * - R9
     - MN1 drain sits at I0*Rc/n, not I0*Rc.
     - Minor
     - Rc of 20 segments, so MN1's VDS stays near 8 VT.
     - tempco prints mn1_vds_vt_min: 7.95 at fast_hot, 7.92 at typical.
   * - R10
     - Default ngspice tolerances cannot resolve 0.5 mV.
     - Minor
     - reltol 1e-5, vntol 1e-7 and a 5 ns step in sample and function, and a second run ten times tighter.
     - sample prints tolerance_shift_us: 0.0003 us at typical and slow_cold, 0.0043 us at fast_hot.
   * - R11
     - The function bench needs five transients.
     - Minor
     - Five transients at -20, 70, -40, 27 and 85 C, and the trim in bench/trim_reading.py with its own tests.
     - function at fast_hot: 0.96 C. tests/test_trim_reading.py passes.
   * - R12
     - The one-point trim had no figure.
     - Minor
     - 27 C is its own operating point, and the trim takes the ratio as proportional to absolute temperature from its 27 C value.
     - tempco at typical: temp_error_1pt_c 1.86 C. The sweep runs in 5 C steps, which matched a 1 C sweep to five digits (doc/notes/bench_dc_restart.md).
   * - R13
     - Start-up and CI-time budgets had no margin.
     - Minor
     - 15 us for the core after the ramp, 10 us for the buffers, and planted faults aimed at short benches.
     - startup at slow_cold: 10.13 us with the switches open and 10.15 us with both closed onto their 2 pF, so both outputs settle within 0.2 us of the ramp's end. The two planted faults rerun one short bench each (5 s in the whole run). A whole `bash .ci/run` on a clean clone took 7.2 minutes on 8 cores before the closed-switch and dip runs were added.
   * - R14
     - The pnp size decides VREF.
     - Minor
     - pnp_05v5_W3p40L3p40 (VEB 0.680 V at 1 uA) chosen first, then R2 of 54 segments.
     - tempco at typical: VREF 1.2354 V, box drift 16.6 ppm/K.
   * - S1
     - The trim was refitted at every supply, so a supply shift of VPTAT was never measured.
     - Serious
     - tempco takes the trim points at 1.8 V and applies them to the sweep at the row's supply. A project row holds VPTAT's supply change to 0.5 mV, about 0.3 C of the margin.
     - tempco at typical, 1.98 V: temp_error_c 0.91 C with the 1.8 V trim. line: vptat_change_mv at most 0.23 mV over every corner and temperature.
   * - S2
     - A kick on pgate alone leaves a dead core with pcasc at vdd.
     - Serious
     - hueptat_startup has a pcasc port, the kick pulls pgate and pcasc, and the sense copy is cascoded from pcasc.
     - startup_slow passes at every corner. The planted fault startup_kick_pgate_only leaves VREF at 0.43 V at typical and 0.19 V at slow_cold after a 1 ms ramp.
   * - T2
     - Sampled noise had no budget line and no bench.
     - Serious
     - bench/noise.spice runs .noise with both switches closed on VPTAT less the operating-point ratio times VREF, 1 Hz to 1 GHz, over its temperature slope. Project row reading_noise, at most 0.1 K rms at every corner.
     - noise: 0.26 K rms at typical, 0.23 K at slow_cold, 0.30 K at fast_hot. Missed at every corner and listed in signoff/pending until vp and vbg are band-limited.
   * - T5
     - The recovery figures took the first entry into 5 mV, which is only a pass through the band while the outputs overshoot.
     - Minor
     - sample takes the last exit from the band, checked on ringing stand-ins in both orders.
     - sample: VPTAT 0.78 us at typical (0.35 us as first entry), 0.93 us at slow_cold, 0.55 us at fast_hot. VREF at most 0.45 us.
