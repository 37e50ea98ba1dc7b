Design review
=============

The plan of NAVSET was reviewed before any circuit was drawn, by reviewers who saw only the requirements and the plan and worked concrete cases through it. A second review of the plan added four cases. Each finding is kept here with its failing case, its severity, the fix and the run that covers it. Figures name the run that made them, and all of them come from the schematic (no layout exists yet).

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
     - Filter Gm set by rhigh degeneration, VCO Kv by an rhigh ratio, Co of cap_cmim, so K follows f.
     - Still open. filter_ac (schematic) gives Gm of 3.27, 2.59 and 4.13 µS at tt, ss_cold and ff_hot, so Gm·Rs moves from −25 % to +15 % of its typical value, because 1/gm of the pair is about 70 % of 1/Gm within the filter's current. The VCO's Kv is 1.19 /V at tt (VCO run alone, reltol 1e-4), and has not been measured at the other corners. K/f therefore does not yet stay within ±20 %, and the model bench that computes the margin is not built.
   * - 2
     - VALID rose after the 1.6 ms read, because the gate opened on a FOUT edge and then counted a fixed 50 000 cycles.
     - blocks the read-out timing
     - All times count from the synchronised EN; the gate closes on the last FOUT edge before cycle 79 990 and VALID rises at 79 995.
     - Not built yet. The sequencer is written down in doc/sequencer.md and its bench is pending.
   * - 3
     - No switch met the leakage budget at node A: at ff, 1.32 V, 125 °C a plain switch leaks 0.15 to 7.5 nA, up to 3 660 ppm of loop error.
     - blocks loop_error
     - T-switches whose middle node is parked at the bridge head while open.
     - Fixed. The bridge_dc bench at ff_hot holds each phase and reports 0.0009 pA of average current out of node A (schematic), against 80 pA. The project row bridge_leakage keeps this case.
   * - 4
     - The VCO steering did not cover the free-running tolerance at ss, −40 °C, 1.08 V, so the filter railed and the loop opened.
     - blocks lock at the slow, cold crossing
     - Ring stages loaded with cap_cmim and a centre current proportional to VDDA/Rv, so the free-running frequency follows 1/(Rs·C); steering of ±30 %.
     - Still open. The VCO run alone (schematic, zero control, ideal IBV) gave 0.992, 0.818 and 0.965 of 2/(Rs·C) at tt, ss_cold and ff_hot with the first stage loads, which were then reduced to centre the slow, cold corner in the steering range. The full sweep over −40 and 125 °C and 1.08 and 1.32 V has not been run, and the lock and supply benches, which print the steering used (steering_pct), run outside CI.
   * - 5
     - The rhigh 1/f noise was 16 to 21 ppm in a 1 ms count with 0.5 µm units, not 3 ppm.
     - risks the resolution row
     - Bridge units 3 µm wide.
     - The units are 3 µm wide (circuit/navset_bridge.spice). The resolution bench with its .noise check of one unit is not built yet and stands in signoff/pending.
   * - 6
     - Near-lock benches were too short to settle, and at a settling length CI ran far over 30 minutes.
     - blocks the CI target
     - Start within 0.2 % from a VCO-only run, settle, and fail unless the last two chopper-period averages agree within 5 ppm. CPU time per loop cycle measured and recorded.
     - Still open. Each near-lock bench starts from a two-point VCO run, raises an error unless its last two chopper-period averages agree within 5 ppm (navset/loop.py, with its arithmetic in tests/test_benches.py), and prints its CPU time (cpu_s). The measured cost, 35 to 47 CPU-seconds per loop cycle, puts these benches far outside the CI budget, so they run in long/navset.toml (doc/notes/loop-simulation-cost.md).
   * - 7
     - The on-resistance of the charge-sharing switch was missing from the loop error (0.116·Ron/Rs, −150 ppm of loop error with a transmission gate at ss, 1.08 V, −40 °C).
     - costs margin
     - Ron at most 3 kΩ at ss, 1.08 V, −40 °C, and the term in the model.
     - Still open. bridge_dc gives 14.8 kΩ for the T-switch path at ss_cold and 3.5 kΩ at ff_hot (schematic), so the project row sharing_ron is pending. A bridge run alone with ideal clocks and 2 ns of non-overlap at tt balanced at f·Rs·C = 1.000541, against 306 ppm for the Cf = 16C term alone. The run of the bridge against the model's zero-Ron value waits for the model.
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
     - The ring runs at 2f and a flip-flop divides it by two before the non-overlap generator, so each phase lasts one ring period whatever the ring's duty cycle.
     - Fixed by construction in navset_vco (ring at 2/(Rs·C)) and navset_clkgen (a flip-flop divides by two). The supply bench that shows its effect runs outside CI and has no figure yet. Phase width in the model comes with the model.
   * - 2
     - If CLK_REF stops while EN is low, a synchronous sequencer never powers the core down and later shows the old code as valid.
     - blocks the power-down row in use
     - EN low resets the sequencer asynchronously (PD = 1, PRE = 0, VALID = 0); only the release is synchronised.
     - Not built yet. The rule is in doc/sequencer.md and the stopped-clock case stands in signoff/pending.
   * - 3
     - IBIAS could keep flowing in power-down, and the power-down row measured VDDA only.
     - blocks powerdown_current
     - PD opens the IBIAS path with a PMOS series switch, so the pin rises to the reference's rail. The powerdown bench keeps its reference on and adds the pin current to analog_current_ua.
     - Fixed. The powerdown bench at ff_hot keeps the reference on, reads 0.0026 µA into the IBIAS pin with the pin at 1.320 V, and reports 0.143 µA in all against 1 µA (schematic). The planted fault tests/faults/bridge_header_always_on.patch raises it to 2.39 µA, and the row catches it.
   * - 4
     - Rows with only an upper limit passed any negative error, because their figures were signed.
     - blocks supply_sensitivity, model_agreement, wait_settling
     - supply_ppm, model_error_ppm and wait_error_ppm are magnitudes, the largest over their runs.
     - Fixed for supply_ppm, which navset/loop.py computes as the largest magnitude, tested with a negative change larger than the positive one in both orders. model_error_ppm and wait_error_ppm come with the model, and their rule stands in signoff/pending.
