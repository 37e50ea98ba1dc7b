# Cost of the transistor loop in ngspice

## First build

The first whole loop held about 540 elements, with a standard-cell clock generator of about 210 MOS, a ring at 2f and sixteen separate rhigh units in the bridge. It cost 31.5 to 47 CPU-s per loop cycle at reltol 1e-5, so a near-lock run took one to two CPU-hours and the loop benches ran outside CI.

| Run (schematic, tt, first build, reltol 1e-5) | CPU |
|---|---|
| Clock generator alone, 1.5 MHz clock | 12.8 s per loop cycle |
| VCO alone | 4.8 s per loop cycle |
| VCO, bias and clock generator from power-up | about 35 s per loop cycle |
| Whole loop | 47 s per loop cycle |

## Where the time goes

Every kit device is evaluated at every Newton iteration, whether it switches or not. The kit's PSP model costs 4 to 7 µs per device and iteration here and an rhigh about a third of that. The loop now holds 238 MOS and 18 rhigh:

| Block | MOS | rhigh | cap_cmim |
|---|---|---|---|
| navset_bias | 7 | 0 | 0 |
| navset_bridge | 26 | 5 | 17 |
| navset_filter | 55 | 11 | 40 |
| navset_vco | 78 | 2 | 10 |
| navset_clkgen | 72 | 0 | 0 |

The cuts that got there are a hand-written clock generator (72 MOS instead of about 210), series rhigh chains as one instance each (LVS merges series resistors, and the model's mismatch and noise scale with area), and a filter of 55 MOS. The ring runs at f, but that saved fewer time points than expected: the ring's slow ramps, not the number of its edges, set the step.

## Settings

Every transient run uses gear, reltol 1e-4, chgtol 1e-16 C and a 2 ns maximum step (navset.spice). chgtol and the step limit mend the time-step collapse described in the note on time-step collapse at the clock generator. reltol was chosen from a comparison of the same near-lock run at tt, 27 °C, with the settle threshold of loop_temp (5 ppm), the balance, VCO sweep and trial runs at the same reltol (dev runs of navset.loop.near_lock, schematic):

| reltol | f·Rs·C at lock | Loop cycles | Time points per loop cycle | CPU per loop cycle |
|---|---|---|---|---|
| 1e-4 | 1.0022850 | 73 | 1 513 | 7.0 s |
| 1e-6 | 1.0022819 | 81 | 5 102 | 20.8 s |

The two agree within 3.1 ppm, inside the 5 ppm that the comparison allows, so the benches run at reltol 1e-4. The bridge-alone balance alone gives 1.0023447, 1.0023451 and 1.0023452 at reltol 1e-4, 1e-5 and 1e-6.

## Cost of a near-lock run

A near-lock run at tt and 27 °C, to the 5 ppm threshold, took 665 CPU-s in the same dev run:

| Step | CPU |
|---|---|
| Rs and C of the kit, two bridge-alone balance runs of eight cycles | 48 s |
| Operating points of bias, filter and VCO | 2.5 s |
| VCO sweep at three controls | 30 s |
| Trial runs of the loop (the first edge, then one chopper period) | 70 s |
| Loop from near lock, 73 cycles | 513 s |

The CPU of one loop cycle grows by up to half when eight runs share the machine, as in CI. The README gives each bench's CPU from the CI run.

## Over the 90 minutes: the clean-clone CI run of commit bf5d3a6

That run did not finish within CI's 7 200 s. Its lock bench took 18.5 CPU-s per loop cycle at tt, against 8.3 in the run of the round before, with the same 1 522 time points a cycle. Four causes were found in dev runs on this machine (lock bench and 4 µs runs of the loop's trial deck at tt, schematic unless named):

| Cause | What the dev runs gave | Fix |
|---|---|---|
| The machine itself | The previous round's circuit took 13.6 CPU-s a loop cycle in the lock bench, where the same bench took 8.85 in the previous round | none; the budget below assumes the slower figure |
| ngspice 45 here factors with Sparse 1.3 unless told otherwise, and Sparse 1.3 fills in badly on the extracted filter's wiring capacitors | 4 µs loop run, schematics, two runs side by side: 38.1 CPU-s with Sparse and 38.9 with KLU; with the bridge and filter extracted 413.6 with Sparse (305 s of it in factorisation, 16 ms a factorisation) and 51.9 with KLU | `options = "klu"` under [spice] in the drawn blocks' configurations; the loop configuration simulates schematics, where KLU gains nothing, and stays on Sparse 1.3 |
| 'delete all' in the stop-and-resume sessions cleared the save, so near-lock and wake-up sessions kept every node | about 40 MB a minute of ngspice memory, 600 MB after 7 minutes of a loop run, up to about 2 GB a run | the session names its saves again after each 'delete all' (navset.spice.Session.advance) |
| The same loop simulated by up to four benches | lock at each corner is loop_temp's run at that corner's temperature and supply's run at its supply; active is lock at tt | near-lock runs are shared between benches (below) |

The VCO's mirror units are now instances with m (10, 7, 3 and 3 units): 82 MOS instances instead of 101, 6.5 % less CPU in the 4 µs run (52.3 against 55.5 CPU-s, Sparse). A longer maximum step gave nothing (4 ns: 56 279 time points against 58 726; 10 ns: 57 200), and trap integration cut time points by 22 % but CPU by only 8 %, so gear and the 2 ns step stay.

KLU cannot run .noise in ngspice 45 ("Noise simulation is not (yet) supported with 'option KLU'"), which filter_ac needs, and under KLU the ring's operating point in vco_free failed with a singular matrix at a PSP noise node, two more reasons to keep the loop configuration on Sparse 1.3.

## Shared near-lock runs

lock, active, loop_temp and supply ask for 25 near-lock runs, of which 17 differ: lock at each corner is loop_temp's run at the corner's own temperature, active is lock at tt, and supply's runs at −40 °C and 1.08 V at ss_cold, at 125 °C and 1.08 V at ss_cold, at −40 °C and 1.32 V at ff_hot and at 125 °C and 1.32 V at ff_hot are loop_temp's. Each run is made once, in spec/shared_runs of the sign-off run's folder, by the first bench that asks for it; a bench that asks while it is being made waits on its lock file and reads its figures (navset.loop.shared_near_lock). The folder's name holds a digest of the corner's header without comments, the cells and the bench sources, so only identical decks are shared. The first CI attempt with shared runs made three separate runs at tt and 27 °C, because the digest took in the comment line with which the sign-off command heads each bench's cells ("* The cells of bench lock"); it was stopped, and the digest now drops comment lines from the cells as from the header (test: cells that differ only in that comment share a run). Sharing means that a bench's figure can come from a run that another bench of the same sign-off run made, at the same corner and from the same deck text; lock at tt in the CI run of bd824be printed the run that active made. A bench that makes all its own runs would add 8 near-lock runs, about 7 000 CPU-s, which the CI run of bd824be (62.4 minutes, the 8 cores nearly full) could not hold within the 75 minutes of the simulation budget.

Every near-lock run now settles to one threshold, 20 ppm between the last three chopper-period averages, with the 17·ln(1.4·e0/threshold) minimum that leaves under 15 ppm of the start error; lock and active used 50 ppm, supply 10 ppm and loop_temp 5 ppm before. The rows need far less (|f·Rs·C − 1| against 2 %, supply_ppm against 500 ppm, loop_error against 300 ppm). At 5 ppm the loop_temp runs at tt took 73 to 89 cycles in the run of bf5d3a6, and a dev run of lock at tt at 10 ppm still had 12 to 32 ppm between its last three averages after 41 to 65 cycles, because the averages wander by 10 to 30 ppm from one chopper period to the next.

The wake-up bench stops once the loop has settled for good instead of after a fixed 150 loop cycles (navset.wakeup.settled_for_good): three chopper periods within 100 ppm, less than 100 ppm of the approach left by its geometric tail, and four chopper periods inside the band after the last one outside it. The final frequency is extrapolated along that tail, so a run stopped early gives the settling time of a long run (test case: within one chopper period). It runs at most 220 loop cycles after PRE, 469 µs at ss_cold, past the 400 µs limit.

With these fixes the clean-clone CI run of commit bd824be passed in 62.4 minutes. Its 17 near-lock runs took 25 to 73 loop cycles and 304 to 1 163 CPU-s each, 9.8 to 17.9 CPU-s per loop cycle; the three wake-up runs took 1 611 to 2 200 CPU-s and stopped after 137 to 166 loop cycles. The loop error at tt came out at −126.0 ppm against −87.1 ppm at the 5 ppm threshold of the run of bf5d3a6: the −40 °C runs drift by 20 to 60 ppm for 30 to 50 loop cycles, and at 20 ppm they stop before the drift ends, so the loop error is known to about ±40 ppm.

## The loop on the extracted bridge and filter

With both drawn blocks extracted and KLU, and 9 to 11 runs on the eight cores, the first dev runs of the previous round took 19 to 23 CPU-s a loop cycle (1 548 time points a cycle at tt) and started 377 to 797 ppm from their final frequency, so they needed 81 to 89 loop cycles to the 10 ppm threshold of the dev code: lock at tt 2 520 CPU-s, loop_temp at ff_hot 6 721 CPU-s. That would have taken CI past its 90 minutes, so the loop benches stayed on the schematics for one round.

Most of the extra cost was the filter's resistors. Its layout drew each long resistor as a chain of straight 100 µm rhigh units joined on Metal1, so its extraction held 147 rhigh instances against 11 in the schematic, and the kit's rhigh is an r3_cmc device that ngspice evaluates at every iteration. A 6 µs loop run from the same near-lock presets, run side by side with KLU, took 82.8 CPU-s on the schematics, 112.6 with both blocks extracted, and 93.1 with the extracted resistor chains merged into one instance each. Each chain is now one bent rhigh PCell, and so is each half of the bridge's park divider. The bridge's 16 matched units and their two dummies stay as drawn. The extractions now hold 20 rhigh instances each, and the same 6 µs run took 81.3 CPU-s against 64.8 on the schematics (+25 %, another pair of runs side by side).

Magic reports a bent resistor's length with 2w + ps for each bend, while sign-off hands the simulator the PCell's stripe length and bend count, and the kit's model counts 2(w − 0.04 µm)/1.85 + ps for each bend. The stripes are shortened by the model's length per bend, which keeps every simulated resistance within 0.003 % of the schematic's and leaves Magic's length 0.30 to 0.49 % long, inside LVS's 1 %. The filter's tail resistor stays as two chains of three straight 3 µm units, because at that width the two counts differ by 2.8 µm a bend, 3 % of a tail half, which LVS refuses.

The loop configuration now simulates both extractions in every bench. The transient decks of the loop, wake-up, bridge balance and filter offset benches take the KLU option (navset.spice.solver_options). The deck benches, loop_gain and the VCO-only decks stay on Sparse 1.3, because KLU runs no .noise and failed the ring's operating point in vco_free. Dev runs of this round on the extracted blocks (signoff sim, five to eight runs on the eight cores):

| Bench at corner | Loop cycles | CPU-s a loop cycle | CPU-s |
|---|---|---|---|
| lock at tt | 49 | 15.15 | 1 427, of which 742 in the loop run |
| loop_temp at ff_hot, −40, 27 and 125 °C | 49, 57, 73 | 13.96, 12.78, 12.25 | 3 965 |
| wakeup at tt | 135 | 15.72 | 2 122 |

These lock and loop_temp runs also made a bridge run loaded by the filter (the note "Near-lock start"), 240 CPU-s each, which the benches no longer make. A near-lock run spends about 450 CPU-s before its loop run (two bridge-alone balance runs, the VCO sweep, operating points, the lead run and one or two trial runs of 9.5 loop cycles).

The clean-clone CI run of commit 83a5d96, the first with every loop bench on the extracted blocks, passed in 101.5 minutes, over both the 75 minutes of the simulation budget and the 90 minutes that CI may take. Its 17 near-lock runs started 296 to 856 ppm from their final frequency and took 57 to 73 loop cycles at 13 to 24 CPU-s each, and its benches printed about 44 000 CPU-s: 29 400 in lock, active, loop_temp and supply, 8 500 in the three wake-up runs, and the rest in the block benches. The README gives the table by bench. Getting back under 90 minutes needs about 6 000 CPU-s less and under 75 minutes about 12 000, and starting the near-lock runs within 100 ppm of their lock would save about 25 loop cycles, or some 8 000 CPU-s, over the 17 runs (the note "Near-lock start").

The clean-clone CI run of commit 24a2fd7, after the VCO's centre-current loop was compensated, passed in 85.2 minutes. Its near-lock runs took the same 57 to 73 loop cycles, but 13 to 21 CPU-s each (16.93 for lock at tt, with 1 551 time points a loop cycle against 1 549), and its benches printed about 36 100 CPU-s. The lower CPU per loop cycle with nearly the same time points was not traced to a cause, and the machine's speed has varied by up to 1.5 times between runs before.
