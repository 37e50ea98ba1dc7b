# Time-step collapse at the clock generator

## Failure

Runs of the VCO, bias and clock generator stopped with "timestep too small" a few microseconds after release, named node vdda_src, and did so at reltol 1e-4 and 2e-5 with gear and with trap. Only reltol 1e-5 ran, and there the bridge-alone balance runs still stopped in most runs. The first build's standard-cell clock generator, a hand-made static toggle flip-flop and this round's hand-written clock generator all showed it.

The runs that isolated it (schematic, tt, reltol 1e-4, maximum step 20 ns, the VCO, bias and clock generator alone for 59 µs):

| Run | Result |
|---|---|
| Clock generator with its window gates only, no counter | completes |
| Window gates and one master latch | completes |
| Window gates, one master and one slave latch | stops at 8.0 µs |
| Whole clock generator | stops at 2.4 µs |
| A static toggle flip-flop clocked by a pulse source with 2 ns edges, the VCO running beside it | completes |
| The same flip-flop clocked by the VCO's tap restorer | stops at 3.5 µs |
| Whole clock generator, 0.5 to 2 fF on every inner node | stops at 5.9 to 8.9 µs |
| Ideal resistors in place of the VCO's rhigh | stops at 2.2 µs |
| Maximum step 2 ns or 5 ns | stops at 6.5 and 4.4 µs |
| trtol 1 | stops at 25 µs |
| chgtol 1e-16 C | completes, 49 239 time points |
| chgtol 1e-16 C at reltol 2e-5 | completes |

## Cause

A Verilog-A probe compiled with OpenVAF printed the node voltages at every Newton iteration. At the failing time point, which follows a step of about 8 ns taken as a tap's restorer starts to switch, the iterates of the clock generator's nodes leave the rails at once (5 V, then 26 V, then 1e5 V) and end as NaN after about 75 iterations. ngspice starts each shorter retry from the last iterate, not from the last accepted solution, so every retry starts from NaN, and the first free node in its list (vdda_src) is reported.

The step was that long because the truncation-error control did not see the logic. ngspice limits a capacitor's charge error to reltol times the larger of its charge and chgtol, and the default chgtol of 1e-14 C is more than the whole charge of a logic node of the kit's MOS (a few fF at 1.2 V). The step was therefore set by the large capacitors and the ring's cap_cmim loads, and one step could hold a restorer's whole snap and the latches it clocks. The kit's PSP model, compiled to OSDI, has no Newton voltage limiting, so such a step can diverge. Regenerative latches make the divergence likely, which is why the combinational gates alone ran. A tight reltol only shrank the charge floor reltol·chgtol with it.

## Fix

Two settings of every transient run mend it (navset.spice.solver_options and MAX_STEP). chgtol is 1e-16 C, a tenth of the charge on a 1 fF node at 1 V, so the truncation-error control sees the logic nodes. The maximum step is 2 ns, shorter than the stretch of a ring node's ramp in which a restorer switches, so no step can hold a whole tap edge and the latches behind it.

chgtol alone was not enough. The bridge-alone balance at tt and −40 °C, whose taps come from 20 ns ramps through restorers, still stopped at 3.9 µs with it. Ten runs of that deck at −40, 0, 27, 60 and 125 °C, each from two node A presets, gave these counts of stops (schematic, reltol 1e-4):

| Settings | Runs stopped | CPU per run |
|---|---|---|
| chgtol 1e-16 C, maximum step 2 ns | 0 of 10 | 25 s |
| chgtol 1e-16 C, maximum step 1 ns | 0 of 10 | 31 s |
| chgtol 1e-16 C, trtol 3 | 1 of 10 | 27 s |
| chgtol 1e-17 C | 2 of 10 | 27 s |

The VCO, bias and clock generator run of the table above then completes at reltol 1e-4 and 2e-5. The bridge-alone balance at tt gives f·Rs·C = 1.0023447 at reltol 1e-4, 1.0023451 at 1e-5 and 1.0023452 at 1e-6 (schematic), so every loop bench runs at reltol 1e-4.
