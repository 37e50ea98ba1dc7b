# Cost of the transistor loop in ngspice

## Failure

The plan costed the near-lock benches at about 6 000 loop cycles for the whole sign-off and expected CI to fit in 30 minutes. The first runs of the whole loop showed that one loop cycle costs far more CPU than that allows.

| Run (schematic, tt, 1.2 V, 27 °C, method=gear) | Elements | Timepoints | CPU |
|---|---|---|---|
| Bridge alone with ideal clocks, reltol 1e-5 | 45 | 590 per loop cycle | 0.47 s per loop cycle |
| Clock generator alone (first cut, 16 delay cells), reltol 1e-5 | about 300 MOS | 920 per µs | 8.7 s per µs |
| Clock generator alone (two delay cells a side), reltol 1e-4 | about 240 MOS | 660 per µs | 8.6 s per µs |
| Clock generator alone (two delay cells a side), reltol 1e-5, ideal 1.5 MHz clock | about 210 MOS | 1 180 per µs | 9.6 s per µs, about 12.8 s per loop cycle |
| Lean VCO alone, reltol 1e-5, 5 µs from power-up | 93 | 1 000 per µs | 3.6 s per µs, about 4.8 s per loop cycle |
| VCO, bias and clock generator, reltol 1e-5, 6 µs from power-up | about 330 | 1 400 per µs | 26 s per µs of run, about 35 s per loop cycle |
| Whole loop (first-cut VCO), reltol 1e-5, 13 µs | about 540 | 1 760 per µs | 47 s per loop cycle |

## Cause

Every device is evaluated at every Newton iteration, whether or not it switches, and the kit's PSP and r3_cmc models run as OSDI code at about 10 µs per device and iteration here. The standard-cell clock generator alone holds about 200 transistors in its four flip-flops and delay cells, and it is the largest single cost, about 2.5 times the lean VCO. At reltol 1e-5 the ring and the clock logic keep the time step near 0.7 ns throughout the cycle, so each loop cycle takes about 2 000 timepoints of about four iterations each.

## Consequence and fix

A near-lock run of about 100 loop cycles therefore costs more than an hour of CPU, and the wake-up run at ff_hot (670 cycles) about eight hours. The whole-loop benches (lock, active, loop_temp, supply, wakeup) are kept in long/navset.toml and run by `make long`, outside CI, and their rows stand in signoff/pending with this reason. The first steps taken were a lean VCO (93 elements instead of 163) and a clock generator without the chopper's delay chain. What remains to be done is a larger cut: fewer devices in the filter and the clock generator, and near-lock starts that need fewer settling cycles.
