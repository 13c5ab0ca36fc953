Design review
=============

This table follows each finding of the plan's review (DR-1 to DR-11) and of its second
reading (R2-1 and R2-2) and of the review of the revision (RV-1 to RV-5) through the
design. The status of DR-1 to DR-11 is that of the first cut on schematics, except DR-3,
DR-8, DR-10 and R2-2, whose status is that of the model, the noise bench and the clock
gate. The status of R2-1 and RV-1 to RV-5 is that of the revised core and bias loop in the
CI run at commit 1d14cde. Figures name the bench and corner that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 16 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-1
     - A diode-connected saturated cell device has a VDS of tens of mV at 150 C, far
       under the 4 Ut that saturation needs, so the bottom cell gives about 2 Ut.
     - high
     - Each saturated device is lifted above its gate by a source follower fed from its
       own cell, and every saturated weak-inversion device must keep 5 Ut of VDS.
     - tempsweep min_vds_ut at typ, slow and fast
     - Met at typ (4.95, just under 5) and slow (6.77). Missed at fast (0.74): at ff and
       150 C the bottom gate sits near 0 V and no VSSA-referred shift holds MS1 in
       saturation. Pending.
   * - DR-2
     - The conducting device carries the whole chain current and sits at IC 0.17 to 0.41.
     - medium
     - Each pair device is sized for its own forward current, under IC 0.1.
     - tempsweep max_ic
     - Met at typ (0.097) and slow (0.068). Missed at fast (0.119). Pending with the
       hot-end redesign.
   * - DR-3
     - A model fitted at 0 and 60 C misses the hot end by more than the agreement limit.
     - high
     - Slope and offset from runs near -12 and 122 C with leakage removed.
     - model agreement_c at typ, and a fault that gives one mirror a temperature-dependent
       ratio
     - Built, missed: agreement_c is 0.575 C at typ (CI run at commit 40ea544) against 0.3 C in four recorded ways,
       because the cells' steps carry barrier lowering and the lift's bow beyond
       Ut ln(1 + 8 m) (Design notes, Model). Pending. With agreement_c already missed, the
       model's fault (bias_pair_small) is caught by trim_error_150 at typ instead.
   * - DR-4
     - The cycle bench judged the circuit against itself, so a dead core passed.
     - high
     - Reference, final value and thresholds come from a DC operating point of the same
       netlist with PD low, and no figure is printed unless that VPTAT lies within 25 %
       of 0.93 mV/K times T. Errors and times are magnitudes. Two conversions, one each
       side of VTH.
     - cycle at every corner, known-answer tests of tools/measure/cycle.py including a
       dead core, and the no-kick fault at slow and -40 C
     - Built. The operating point is the initial point of the cycle transient, because
       Icarus runs once per ngspice process, and the transient must show VPTAT and VOUT
       alive at each sample. The no-kick fault is caught at slow and -40 C.
   * - DR-5
     - Start-up timed from the ramp's start could never pass, and from its end a core
       settled during the ramp gave no value.
     - high
     - Timed from the ramp's end, 0 when already within 0.5 C, no value when never within.
     - startup at slow -40 C and fast 150 C, tests of tools/measure/startup.py
     - Built. Met at every corner, 0 to 11.8 us (startup, CI run), and the no-kick fault
       is caught at slow and -40 C. The kick is not fully released at -40 C and holds the
       loop up at ss there (pending).
   * - DR-6
     - A powered-down comparator never used its lower trip point, so the flag toggled.
     - high
     - OT_FLAG feeds the comparator's FLAG port and selects the trip point.
     - hysteresis: back-to-back conversions at VTH + 1.5, + 0.5 and - 1.5 mV and the
       mirror sequence
     - Built. wrong_flags is 0 at typ; slow and fast run at -40 and 150 C in CI.
   * - DR-7
     - The power-down budget came from tt leakage, while the row is judged at ff, 1.32 V,
       150 C.
     - medium
     - Budget 0.7 uA at ff and 150 C, every power-down path ends in an off PMOS, kick
       device a PMOS of W/L 0.1.
     - cycle sleep_ua at fast and 150 C
     - Met: 0.185 uA at fast and 150 C (cycle, fast). At ff, 1.32 V and 150 C one off
       10/1 um nMOS leaks 1.28 uA, two in series 0.42 uA, the pMOS 21.5 nA
       (Device data, Power-down leakage at the hot corner).
   * - DR-8
     - The noise budget was under the sample capacitor's own kT/C.
     - low
     - Root-sum-square of kT/C, buffer and core under 0.1 C rms.
     - noise at typ, slow and fast at -40 and 150 C, .noise at VOUT into the real load
       with kT/C of the sample capacitor
     - Built, judged on the sample capacitor. Met at -40 C (0.084 to 0.093 C rms),
       missed at 150 C (0.109 to 0.131 C), after the buffer's Miller capacitor, output
       capacitor and bias filter (Design notes, Sampled noise). Pending.
   * - DR-9
     - The CI estimate left out faults and mismatch runs, and a transistor controller is
       slow.
     - medium
     - Mismatch samples run operating points only; the slow -40 C channel transient is
       timed, with d_cosim as the fallback.
     - A timed CI run, recorded in the README
     - The transistor controller ran at about 9 CPU-s per simulated us and stopped on a
       too small timestep, so the benches use d_cosim (61 CPU-s for a cycle run at slow
       and -40 C). The CI time is in the README.
   * - DR-10
     - The average current left out the controller's clock.
     - low
     - The model counts VDDD; in SLEEP only the START detector is clocked, through the
       kit's clock gate.
     - model at fast, with the controller's current from the cycle bench
     - Built. The kit's sg13g2_lgcp_1 gates every flip-flop but the START detector, and the
       controller draws 0.043 uA in sleep against 0.252 uA without the gate (ctrl_gates on
       transistors, typ). The model counts it from the same deck, because the cycle bench
       runs the controller in d_cosim and has no VDDD current. Average current 0.91 uA at
       typ (model).
   * - DR-11
     - The ADC load was wired permanently, so the sample kick was never seen.
     - low
     - The bench switches the kit MIM capacitor through a kit nMOS driven by SAMPLE,
       from 0 V after a reset.
     - cycle sample_error_c at slow and -40 C
     - Met: 0.112 C at slow and -40 C (cycle, slow).
   * - R2-1
     - The binding nonlinearity row is judged on a schematic core, so wiring and unequal
       junction areas of the drawn core can never fail it.
     - high
     - A drawn ptat_core with DRC and LVS, a configuration of kind analog, and every
       temperature sweep on the freshly extracted core, failing if it is missing.
     - tempsweep on the extracted core
     - Done. The core is drawn, make core-layout gives DRC 0, an LVS match and 0.60, 0.62
       and 0.65 C on the extracted core (core_alone_tempsweep), and signoff/therm.toml
       simulates the extraction in every bench, the locked nonlinearity row's included.
       tempsweep takes the pair currents from unit counts and a measured core unit.
   * - R2-2
     - Trim errors printed as magnitudes understate their 3-sigma spread.
     - medium
     - The trim_error figures are printed signed; the magnitude rule applies only to
       figures judged one run at a time.
     - A test of the model with samples of both signs and a known sigma
     - Built. The model prints signed errors, and
       test_trim_code_spread_over_samples_of_both_signs holds it.
   * - RV-1
     - An active drive on cell 1 works in deep triode at ff and 150 C, so its local loop
       is about 400 times slower there than at ss and -40 C.
     - high
     - The active drive, a lift and a higher inversion level for cell 1 are compared on
       one cell before the chain changes. A kept drive needs 45 degrees at ss and -40 C
       and a time constant under 1 us at ff and 150 C.
     - Device sweep at ff and 150 C, and the copy of the channel in Design notes,
       Bottom cell at ff and 150 C
     - Done with a lift. The comparison ruled out the drive and the higher inversion
       level, because G1 must sit at or below 0 V for IC under 0.1. The kept core stands
       on a triode lift of about 0.8 Ut. Every cell loop keeps 60.5 degrees or more and a
       time constant of 0.60 us or less (core_cells at every corner at -40 and 150 C),
       and min_vds_ut and max_ic hold at every corner and at ff, 1.08 V (rows
       pair_headroom and pair_inversion). VPTAT is 1.10 to 1.14 times 0.93 mV/K times T,
       listed as open.
   * - RV-2
     - Barrier lowering, not MS1's headroom, makes most of the bow at typ and slow.
     - high
     - Each saturated device's VDS is held flat over temperature, or the saturated
       devices alone are lengthened. The bow budget is 0.2 mV per cell.
     - tempsweep prints every MS's VDS at -40, 27 and 150 C (vds_ms1_m40_mv and so on),
       and ms_vds_bow_mv
     - Confirmed. With ideal current sources, an ideal held VDS of 0.2 V gave 0.25 C at
       tt, against 6.8 C with the follower's VDS, and four-times-longer MS devices gave
       6.0 C. The kept core holds every MS drain with a cascode and gives 0.60, 0.62 and
       0.65 C at typ, slow and fast (tempsweep), with the held-level bias loop. The bow per
       cell was 0.1 to 0.5 mV at fast on the schematic at commit 373fcdd. On the
       extracted core the CI run gives ms_vds_bow_mv of 5.0, 4.8 and 7.8 mV, so the
       0.2 mV budget is not met, and the difference is not traced yet. Pending.
   * - RV-3
     - A 3 % loop-current bound uses the whole line budget before the copies and
       followers.
     - medium
     - The loop current moves 1.5 % or less over the supply, and the copy and follower
       terms are budgeted.
     - line at typ, slow and fast
     - Open. The redesigned loop moves 1.89, 1.97 and 1.95 % at typ, slow and fast
       (line), against 47 % in the first cut. line_c is 1.19, 3.35 and 0.82 C; at slow
       the top cells' copies are near triode at 1.08 V. Pending.
   * - RV-4
     - The slope spread was blamed on the PMOS copies, which can only shift a step by a
       constant.
     - high
     - Mismatch is switched off one device group at a time. rise_mv and fall_mv are
       held at a sigma of 0.67 mV over 30 samples at each corner.
     - tempsweep rise_mv and fall_mv with 30 samples
     - Done. The rows rise_spread and fall_spread give 0.18 to 0.27 mV at every corner.
       The group-by-group runs (Design notes, Slope spread by device group) show the
       bias loop as the main source at typ, and the slope spread is 0.19 to 0.24 %.
   * - RV-5
     - The crossing list named ff at 1.08 V and -40 C, while the hardest case is ff at
       1.08 V and 150 C.
     - medium
     - The crossings are ff at 1.08 V and 150 C, ss at 150 C, sf, fs, and passives
       against transistors.
     - Crossings document
     - Machinery built (make crossings, doc/crossings.rst), run on the held-level bias
       loop and the stacked buffer mirror at commit d2d719f. The results are in the
       crossings document and pending.
   * - DS-1
     - The documents implied two supply rails, wake and sample figures after any sleep,
       1 mV of hysteresis and any ramp.
     - medium
     - Name one rail, sleeps under 15 us, trip points 1 mV each side, 100 us ramp.
     - none
     - Done.
