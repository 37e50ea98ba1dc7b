# Operating point and time-step failures

## Failure

Three problems stopped the first loop runs before they produced a cycle.

1. The operating point of the whole loop (and of the VCO with the clock generator) did not converge: "Transient op failed, timestep too small". With PD held high it failed too.
2. Runs of the VCO with the clock generator at reltol 1e-4 stopped with "Timestep too small" at the first clock edges after power-up, at 0.5 to 2.5 µs, with either VCO version and with maximum steps from 1 to 50 ns.
3. The first near-lock run at tt went to the VCO's lower limit within two loop cycles (f·Rs·C = 0.79) and stayed there. A run that saved the filter outputs showed why: with uic, VOP and VON started at −0.35 V and 0.38 V and node A at 0 V instead of their presets.

## Cause

The loop holds an odd ring, cross-coupled latches and several high-impedance analog nodes at once, so a DC solution is hard to find and not unique. At reltol 1e-4 the Newton iteration does not converge through the first fast flip-flop edges that follow a slow ring edge. A cap_cmim is a subcircuit with a 55 mΩ resistor in front of the capacitor, and uic starts its inner node at 0 V, so an .ic on the outer node is lost at once. While the rails ramp, the PMOS drain junctions also pull preset nodes towards the rising supply.

## Fix

Every whole-loop run starts from a power-up transient with uic, so no operating point is needed. The bench rails ramp from 0 to the corner's supply in 1 µs (bench/fixture.spice), and in 10 ns for near-lock runs. Near-lock runs keep PD low and preset the filter outputs and node A with .ic, on the inner nodes of the cap_cmim arrays too (navset/loop.py). A 3 µs check at tt then kept VOP − VON at −0.054 V against a preset of −0.056 V. All loop runs use reltol 1e-5, which the frequency meter needs anyway, and with which the same runs complete. In power-down the VCO holds its even stages low and its odd stages high, so that the ring starts from a clean edge on release.

## Later: what replaced these fixes

Two of the fixes above have since been replaced. Near-lock runs no longer start with uic: the rhigh model keeps its end capacitance behind inner nodes that uic starts at 0 V, where an .ic on the outer node does not reach, so every near-lock run now starts from an operating point with the slow nodes held by .ic (navset/loop.py; the note "Bridge balance and the sharing switch's park", under "uic and the rhigh model's inner nodes"). reltol 1e-5 was replaced by reltol 1e-4 with chgtol 1e-16 C and a 2 ns maximum step, after the cause of the time-step failures was found in the kit's MOS model (the notes "Time-step collapse at the clock generator" and "Cost of the transistor loop in ngspice").
