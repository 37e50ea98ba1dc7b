Design review
=============

The plan of NAVSET was reviewed before any circuit was drawn, by reviewers who saw only the requirements and the plan and worked concrete cases through it. A second review of the plan added four cases, a review of the first build added eight (B1 to B8), a review of the revised plan five more (R1 to R5), the corner and layout round four (L1 to L4), and a stability bench of the VCO one (L5). Each finding is kept here with its failing case, its severity, the fix and the run that covers it. Every figure names the run that made it and comes from the schematic unless it says extracted. "CI" means the sign-off run of signoff/navset.toml that .ci/run makes, whose figures the README lists.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - 1
     - Loop gain spread. With a weak-inversion pair on a fixed bias current and Kv following 1/(VDDA − VGS), K reached 47 000 s⁻¹ at ss_cold with IBIAS +20 % (36 to 40° of margin) and fell to 19 700 s⁻¹ at ff_hot, where wake-up and the 600 µs wait failed.
     - blocks loop_stability, wakeup_time, wait_settling
     - Filter Gm set by rhigh degeneration behind a two-stage Widlar tail, VCO Kv by an rhigh ratio, Co of cap_cmim, so K follows f.
     - Fixed, see B5. The loop_gain bench gives K/(f/16) at IBIAS 0.8, 1.0 and 1.2 µA at every corner (row loop_gain_spread, at most 20 %). The model bench that computes the margin with its own loop is not built.
   * - 2
     - VALID rose after the 1.6 ms read, because the gate opened on a FOUT edge and then counted a fixed 50 000 cycles.
     - blocks the read-out timing
     - All times count from the synchronised EN; the gate closes on the last FOUT edge before cycle 79 990 and VALID rises at 79 995.
     - Not built yet. The sequencer is written down in doc/sequencer.md and its bench is pending.
   * - 3
     - No switch met the leakage budget at node A: at ff, 1.32 V, 125 °C a plain switch leaks 0.15 to 7.5 nA, up to 3 660 ppm of loop error.
     - blocks loop_error
     - T-switches, NMOS only on node A, C held empty whenever PH2 is low, and the sharing switch's middle node parked on a copy of VB.
     - Fixed. bridge_dc sums every terminal current into node A with each phase held and reads −63.9 pA at ff_hot against 80 pA (row bridge_leakage). The first build's 0.0009 pA counted channel current only and was wrong.
   * - 4
     - The VCO steering did not cover the free-running tolerance at ss, −40 °C, 1.08 V, so the filter railed and the loop opened.
     - blocks lock at the slow, cold crossing
     - Ring stages loaded with cap_cmim and a centre current proportional to VB/Rv, so the free-running frequency follows 1/(Rs·C); steering of ±30 %.
     - Still open. The lock bench locks at all three corners in CI and prints the steering used (steering_pct). The ±10 % tracking sweep over −40 and 125 °C and both supply ends is not built and stands in the pending list (vco_tracking).
   * - 5
     - The rhigh 1/f noise was 16 to 21 ppm in a 1 ms count with 0.5 µm units, not 3 ppm.
     - risks the resolution row
     - Bridge units 3 µm wide.
     - The units are 3 µm wide. The resolution bench with its .noise check of one unit is not built yet and stands in the pending list.
   * - 6
     - Near-lock benches were too short to settle, and at a settling length CI ran far over 30 minutes.
     - blocks the CI target
     - Starts found inside the bench run, settle check of three chopper periods, CPU per loop cycle measured, see B1 and B7.
     - Fixed. Every loop bench runs in CI (signoff/navset.toml) and prints its cycles and CPU.
   * - 7
     - The on-resistance of the charge-sharing switch was missing from the loop error (0.116·Ron/Rs, −150 ppm of loop error with a transmission gate at ss, 1.08 V, −40 °C).
     - costs margin
     - Ron at most 3 kΩ at ss, 1.08 V, −40 °C, and the term in the model.
     - Still open. bridge_dc gives 15.5 kΩ at ss_cold (row sharing_ron, pending). Its temperature dependence is inside the bridge-alone balance's line deviation, −66 ppm at tt (bridge_balance).
   * - 8
     - CODE_LOOP wrapped at 11 bits when the loop rails high.
     - minor
     - CODE_LOOP[11:0] saturating at 4095 and an OVR flag.
     - Not built yet. The rule is in doc/sequencer.md and the logic bench is pending.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - 1
     - The bridge phases took their widths from the ring's duty cycle, and C samples node A on its ramp, so a 12 ns change of PH2 width between supplies would move f by about 550 ppm.
     - blocks supply_sensitivity
     - The ring runs at f, and its phases are windows between rising edges of its taps, which are exactly T/9 apart whatever the stages' asymmetry.
     - Fixed. The clkgen bench gives PH2 widths of 0.44458, 0.44464 and 0.44455 of the period at tt, ss_cold and ff_hot (4/9 = 0.44444), and a change of at most 0.006 ns over tap duties of 0.47 to 0.53. The supply bench prints the frequency change at every corner in CI.
   * - 2
     - If CLK_REF stops while EN is low, a synchronous sequencer never powers the core down and later shows the old code as valid.
     - blocks the power-down row in use
     - EN low resets the sequencer asynchronously (PD = 1, PRE = 0, VALID = 0); only the release is synchronised.
     - Not built yet. The rule is in doc/sequencer.md and the stopped-clock case stands in the pending list.
   * - 3
     - IBIAS could keep flowing in power-down, and the power-down row measured VDDA only.
     - blocks powerdown_current
     - PD opens the IBIAS path with a PMOS series switch, so the pin rises to the reference's rail. The powerdown bench keeps its reference on and adds the pin current to analog_current_ua.
     - Fixed. powerdown at ff_hot in CI, and the planted fault tests/faults/bias_input_switch_on.patch, which ties the PMOS switch's gate to VSS so that the pin keeps sinking its current (1.254 µA at ff_hot in a dev run of the patched copy), must fail it. The bridge's header fault (tests/faults/bridge_header_always_on.patch) changes only the bridge's schematic, which the loop configuration no longer simulates, so the bridge's own LVS catches it.
   * - 4
     - Rows with only an upper limit passed any negative error, because their figures were signed.
     - blocks supply_sensitivity, model_agreement, wait_settling
     - supply_ppm, model_error_ppm and wait_error_ppm are magnitudes, the largest over their runs.
     - Fixed for supply_ppm (tests/test_benches.py). model_error_ppm and wait_error_ppm come with the model.

Cases of the review of the first build
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - B1
     - The whole loop cost 31.5 to 47 CPU-s per loop cycle, so the loop rows' benches sat outside CI and lock_typical had never been shown.
     - blocks every loop row in CI
     - Ring at f with tap windows, a hand-written static clock generator of 72 MOS, series rhigh chains as one instance each, a filter of 55 MOS, starts found inside each bench run, settings chosen from measured runs (gear, reltol 1e-4, chgtol 1e-16 C, 2 ns maximum step). Every loop bench is in signoff/navset.toml.
     - Fixed. The lock bench at tt prints cpu_per_cycle_s: 8.33 CPU-s with 1 521 time points per loop cycle in the clean-clone CI run, with eight benches sharing the machine (7.0 CPU-s in a dev run alone), for 238 MOS and 18 rhigh in the loop. The whole CI run took 54 minutes on 8 cores, and every loop bench runs in it at its rows' corners.
   * - B2
     - The VCO, bias and clock generator stopped with "timestep too small" at node vdda at reltol 1e-4 and 2e-5.
     - costs CPU, risks a stop at another corner
     - The Newton iterates of the clock generator's nodes ran away to NaN in a step that held a whole tap edge, because the kit's MOS model has no voltage limiting and the default chgtol hid the logic nodes from the truncation-error control; ngspice then retried every shorter step from NaN. Every run now takes chgtol = 1e-16 C and a 2 ns maximum step (see the note on time-step collapse).
     - Fixed. The same VCO, bias and clock generator run completes at reltol 1e-4 and 2e-5, and ten bridge-alone balance runs from −40 to 125 °C complete where two of ten stopped with chgtol alone.
   * - B3
     - The sharing T-switch's middle node was parked at the bridge head and returned C_mid·(TOP − VA) to node A at every PH2.
     - costs loop_error and supply margin
     - Measured with bridge-alone balance runs. The park at the head returned about 6 000 ppm of charge and its PMOS leaked 275 pA into node A at ff_hot, so the middle node is parked on its own copy of VB, never on node B.
     - bridge_balance at tt: −66 ppm from the line through −40 and 125 °C and +45 ppm from 1.08 to 1.32 V (rows balance_line and balance_supply). bridge_dc at ff_hot: 0.85 pA out of node B (row node_b_leakage).
   * - B4
     - The filter's DC gain was 65.5 dB at ff_hot, 0.3 µV per ppm at the loop's input, so 0.1 V of control cost 105 ppm.
     - costs loop_error margin
     - Loads of W/L 4 with source resistors, a PMOS cascode bias that follows the load gates, cascode wells tied to their sources.
     - Fixed. filter_ac gives 83.0 dB at its lowest, at ss and 125 °C, and at least 83.8 dB at every corner at −40 and 125 °C (row filter_dc_gain).
   * - B5
     - With Gm = 3.27 µS, Kv = 1.19 /V and Co = 44 pF, 1/K was about 28 loop cycles, and Gm moved −21 % to +26 % over the corners.
     - costs CPU and wake-up time
     - Gm·Rs held within −9.8 to +4.5 % over the corners and IBIAS ±20 % by a two-stage Widlar tail, and Co resized to 32 units from the measured Gm·Rs and Kv.
     - loop_gain at tt: K/(f/16) = 0.980, 0.998 and 1.009 at IBIAS 0.8, 1.0 and 1.2 µA, 62.6° from the loop-gain arithmetic (integrator, node A pole of 8.5 cycles, half a cycle of sampling delay). Every corner in CI, row loop_gain_spread.
   * - B6
     - filter_ac held the CMFB load gate of one filter copy with an ideal controlled source, and its operating point converged only by the transient fallback.
     - weakens the stability evidence
     - Middlebrook's double injection through the filter's own zero-valued probe sources at the CMFB output (a short and an open in layout), two copies with their own supplies, from a plain operating point.
     - Fixed. filter_ac at every corner (row cmfb_stability), 73 to 85° over the corners at −40, 27 and 125 °C.
   * - B7
     - The shortened near-lock run started 0.6 % above 1/(Rs·C) and dipped to 0.988 before it recovered, because only Co, Cf and node A were preset.
     - costs CPU and honesty of the start
     - The start is found inside each bench run: a bridge-alone balance at two frequencies, a VCO-alone sweep, an operating point of bias, filter and VCO at that control for every slow node, and a trial chopper period of the loop that times the first edge, reads the loop's own VB and corrects the control. Node A is preset so that it reaches the bridge's steady value at the first TAPA rise.
     - Partly met. In the clean-clone CI run loop_temp at tt started +21, −37 and −235 ppm from its final frequency at 27, −40 and 125 °C and settled to 5 ppm in 81, 73 and 81 loop cycles. Over all 25 near-lock runs of that run, 18 started within 74 ppm and 7 further than 100 ppm, six of them at 125 °C at tt and ss, where the whole loop locks 220 to 440 ppm away from the bridge-alone balance (pending row near_lock_start, the note on the near-lock start). Every run settled within 97 loop cycles. Each bench prints start_ppm, first_ppm, cycles and its CPU.
   * - B8
     - The main job (make lock) ran for more than an hour.
     - blocks a new user
     - As B1 and B7.
     - Fixed. make lock ran the lock bench at tt in 10.1 minutes (606 CPU-s) on this machine after the clean-clone CI run, within the 20 minutes allowed.

Cases of the review of the revised plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - R1
     - Parking the T-switch's middle node on node B draws the outer switches' leakage out of node B, so VB falls 3 to 10 mV at 125 °C.
     - blocks loop_error, lock, supply
     - The middle node is parked on its own divider's copy of VB.
     - bridge_dc at ff_hot: 0.85 pA out of node B against 80 pA (row node_b_leakage).
   * - R2
     - A two-average settle check stops on the overshoot.
     - costs loop_error and supply margin
     - Three chopper-period averages within the threshold, and not before 17·ln(1.4·e0/threshold) loop cycles, with e0 the larger of the first period's distance from the final and from the bench's own target, so a run that starts on a plateau waits too. Each supply end is its own near-lock run.
     - navset/loop.py, tests/test_benches.py (settle_state). Every near-lock bench prints first_ppm, spread_ppm and cycles.
   * - R3
     - At 54 ms per kit device per loop cycle, 12 s allowed about 220 devices, and the first build already held 171 MOS and 37 rhigh.
     - blocks the CI budget
     - 238 MOS and 18 rhigh in the loop: series rhigh chains as one instance, a ring at f, a 72-MOS clock generator. The devices cost less than the plan's 54 ms each, because the loop takes about 1 400 time points per cycle at reltol 1e-4.
     - The lock bench prints cpu_per_cycle_s and timepoints_per_cycle, and the README gives the CI wall time.
   * - R4
     - Sixty MOS cannot hold the clock generator's flip-flops, which must be static.
     - costs the budget
     - A synchronous counter of static two-phase latches written by PH1 and PH2, 72 MOS in all.
     - tests/test_clkgen.py fails above 90 MOS. The clkgen bench at every corner (rows chopper_gap and nonoverlap).
   * - R5
     - Co was sized for Kv = 1.2 /V while the measured Kv spanned 1.16 to 1.69 /V.
     - minor
     - Co sized from the measured Gm·Rs (5.36) and Kv (1.3 /V): 32 units, Ceff 33.75 units of C.
     - loop_gain at every corner in CI.

Cases of the corner and layout round
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - L1
     - A Cf unit whose top plate is left off node A's strap loop leaves Cf at 15 units. The ideal bridge then balances 259 ppm higher, a constant that the lock row (2 %) and the loop error line would both pass.
     - blocks every figure of the drawn bridge
     - LVS of the drawn bridge against its schematic.
     - The planted fault tests/faults/bridge_cf_unit_open.patch, run by signoff/navset_bridge.toml, fails LVS (one cap_cmim top plate unmatched).
   * - L2
     - At 125 °C the whole loop locked 220 to 440 ppm above the bridge alone, and most of the loop error came from there.
     - costs loop_error and every near-lock start at 125 °C
     - The filter's input chopper is NMOS only. The CMOS switches' n-wells at VDDA leaked about 0.4 nA into each of VA and VB at tt and 125 °C, and node A's source impedance is twice node B's.
     - filter_offset (samples = 10 in CI, row mismatch_offset_line) and, without mismatch, +10.1, +12.1 and +19.0 µV at −40, 27 and 125 °C against +8.4, +15.0 and −100.1 µV before. The note "Near-lock start and the lock offset at 125 °C".
   * - L3
     - The schematic's 48 µm single-gate PMOS cascodes carried a fifth of the current per µm that their fingered layout carries, so the drawn filter had 71 dB at tt and 125 °C.
     - blocks filter_dc_gain on the extracted filter
     - Single 10 µm cascode gates and the outputs at 0.55·VDDA.
     - filter_gain in signoff/navset_filter.toml (extracted): at least 81.9 dB. The note "Wide single gates and the filter's gain at 125 °C".
   * - L4
     - The VCO's free-running frequency at ss, 1.08 V, −40 °C was 0.85 of 1/(Rs·C), because its mirrors were ratioed by width and their weak-inversion units followed their drain voltage.
     - blocks wakeup_time at ss_cold
     - Cascoded mirrors of equal units, 10 for the centre diode, 7 for the fixed share and 3 for each steering tail.
     - vco_free at every corner and at −40 and 125 °C, 1.08 and 1.32 V (row vco_tracking): 0.963 to 1.051. The note "VCO tracking".

   * - L5
     - The VCO's centre-current loop had 6 to 24° of phase margin, and X overshot a VB step by 76 %.
     - blocks vco_rv_stability
     - 74 kΩ of rhigh in series with 1.6 pF at OUT.
     - vco_rv in CI, at least 64.3°, note "VCO centre-current loop stability".
