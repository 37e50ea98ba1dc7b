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
