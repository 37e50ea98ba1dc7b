# Operating point and time-step failures

## Failure

Three problems stopped the first loop runs before they produced a cycle.

1. The operating point of the whole loop (and of the VCO with the clock generator) did not converge: "Transient op failed, timestep too small". With PD held high it failed too.
2. Runs of the VCO with the clock generator at reltol 1e-4 stopped with "Timestep too small" at the first clock edges after power-up, at 0.5 to 2.5 µs, with either VCO version and with maximum steps from 1 to 50 ns.
3. The first filter and VCO drafts held their outputs and ring nodes at mid-supply while starting, so the ring's first edges came late.

## Cause

The loop holds an odd ring, cross-coupled latches and several high-impedance analog nodes at once, so a DC solution is hard to find and not unique. At reltol 1e-4 the Newton iteration does not converge through the first fast flip-flop edges that follow a slow ring edge.

## Fix

Every whole-loop run starts from a power-up transient with uic. The bench rails ramp from 0 to the corner's supply in 1 µs (bench/fixture.spice), so no operating point is needed. Near-lock runs keep PD low and preset the filter outputs and node A with .ic. All loop runs use reltol 1e-5, which the frequency meter needs anyway, and with which the same runs complete. In power-down the VCO holds its even stages low and its odd stages high, so that the ring starts from a clean edge on release.
