# NAVSET

NAVSET is a die-temperature sensor hard macro for a power-management chip on IHP SG13G2. A frequency-locked loop drives a ring oscillator until its loop frequency f equals 1/(Rs·C), where Rs is an rhigh resistor (TC1 −2300 ppm/K) and C a 1 pF cap_cmim capacitor. The loop runs near 750 kHz at 27 °C and rises about 0.23 %/K. A SystemVerilog sequencer (not built yet) turns f into a code by counting a 50 MHz reference over whole loop cycles.

```bash
make lock     # main job: the loop at typical, with its frequency and f*Rs*C (over an hour of CPU)
make test     # unit tests of the frequency meter and the bench arithmetic
```

Both commands set up what they need (a Python virtual environment with NumPy, SciPy and pytest in build/venv). The project needs the sign-off tool `signoff`, ngspice and the IHP SG13G2 kit under `$PDK_ROOT`, which the machine provides. `make signoff` runs `signoff run signoff/navset.toml`, and only a run whose last line is SIGNOFF PASS is signed off. Every open item is listed in signoff/pending, with its reason.

## Block diagram

```
 IBIAS --> navset_bias --(IBF, IBV, PD gated)------+-------------+
                                                   |             |
 +---------------------+  VA, VB  +---------------v--+ VOP,VON +-v-----------+ FOSC = 2f +-----------------+  FOUT = f
 | navset_bridge       |--------->| navset_filter    |-------->| navset_vco   |---------->| navset_clkgen   |--------->
 | Rs = 8 rhigh units  |          | chopped telescopic|        | 9-stage ring |           | /2, non-overlap,|
 | C, Cf = 16C, T-sw.  |          | gm-C with CMFB    |        | at twice f   |           | /8 chopper      |
 +---------^-----------+          +--------^---------+         +--------------+           +--+--------+-----+
           |  PH1, PH2                     |  CHOP, CHOPB                                    |        |
           +-------------------------------+-------------------------------------------------+--------+
```

The bridge compares the charge that C removes from node A at every cycle with the current that Rs delivers. Node A settles at VA = VDDA/(1 + f·Rs·C), so the filter sees VA − VB = 0 when f·Rs·C is 1 plus a small constant error. Cf of 16 units the size of C preserves the charge on node A, which makes the incomplete settling of the bridge accurate without an active driver. The filter integrates VA − VB into the VCO's control, and the clock generator divides the ring's output by two, so each bridge phase lasts exactly one ring period whatever the ring's duty cycle.

## Ports of the analog core

| Port | Direction | Description |
|---|---|---|
| VDDA | supply | Analog supply, 1.08 to 1.32 V |
| VDDD | supply | Logic supply, at the same level as VDDA |
| VSS | ground | Common ground |
| IBIAS | input | 1 µA ±20 % sunk into the macro. In power-down the path opens and the pin rises to the reference's rail. |
| PD | input | 1 powers the core down |
| PRE | input | 1 connects node A to VB and shorts VOP to VON |
| FOUT | output | Loop clock f |

## Blocks

| Block | Ports | First cut |
|---|---|---|
| navset_bridge | VDDA VSS PH1 PH2 PD PRE VA VB | Rs of 8 rhigh units 3 µm wide (1.33 MΩ), R1 and R2 of 4 units each, C and 16 Cf units of 1 pF cap_cmim, T-switches parked at the bridge head, PMOS power-down header |
| navset_filter | VDDA VSS VA VB CHOP CHOPB IBF PD PRE VOP VON | Chopped telescopic OTA, NMOS pair with rhigh degeneration and Widlar tails, regulated cascodes, CMFB to 0.6·VDDA, Co of 44 pF |
| navset_bias | VDDA VSS IBIAS PD IBF IBV | IBIAS diode behind a PMOS switch that PD opens, 0.2 µA sink for the VCO |
| navset_vco | VDDA VDDD VSS VOP VON VB IBV PD FOSC | Amplifier forcing VB across Rv, degenerated steering pair, 9 current-starved stages with 50 fF cap_cmim loads, at 2/(Rs·C) |
| navset_clkgen | VDDD VSS FOSC PD PH1 PH2 CHOP CHOPB FOUT | Kit standard cells: divide by two, non-overlap generator, ripple divide by eight, break-before-make chopper phases |
| navset_core | VDDA VDDD VSS IBIAS PD PRE FOUT | The five blocks and their wire loads |

## Results

Every figure below comes from a schematic simulation (no layout exists yet). The run that made each is named.

| Figure | tt | ss_cold | ff_hot | Limit | Run |
|---|---|---|---|---|---|
| Power-down analog current (VDDA and IBIAS pin) | | | 0.143 µA | at most 1 µA | powerdown |
| Power-down VDDA current alone | | | 0.140 µA | | powerdown |
| IBIAS pin current in power-down (pin at 1.320 V) | | | 0.0026 µA | | powerdown |
| Power-down logic current (VDDD), reported | | | 0.78 µA | | powerdown |
| CMFB phase margin | 72.4° | 74.6° | 69.4° | at least 60° | filter_ac |
| Filter DC gain | 78.0 dB | 80.0 dB | 65.5 dB | 70 dB in the plan | filter_ac |
| Filter Gm | 3.27 µS | 2.59 µS | 4.13 µS | | filter_ac |
| Filter current with CMFB | 1.24 µA | 0.78 µA | 2.32 µA | 1.5 µA in the plan | filter_ac |
| DC current out of node A, each phase held | | | 0.0009 pA | 80 pA | bridge_dc |
| Charge-sharing on-resistance at VA = VDDA/2 | | 14.8 kΩ | 3.5 kΩ | 3 kΩ at ss_cold | bridge_dc |

The corners are those of the specification: tt at 1.2 V and 27 °C, ss_cold (slow MOS, resistor and capacitor wcs) at 1.08 V and −40 °C, and ff_hot (fast MOS, resistor and capacitor bcs) at 1.32 V and 125 °C. The rows of the loop itself (lock, active current, wake-up, loop error, supply sensitivity) have no figure yet. Their benches exist (navset/loop.py and bench/wakeup.sp) but run outside CI in long/navset.toml, because a near-lock run of the transistor loop costs more than an hour of CPU. One shortened lock run at tt (24 settling cycles instead of 160, 48 loop cycles in all, 41 CPU-minutes, schematic) started 0.6 % above 1/(Rs·C), dipped to f·Rs·C = 0.988 and was still rising through 0.9955 at its end, 2 400 ppm per chopper period, so its settledness check refused it. The loop acquires in the right direction, and it needs more cycles than one CPU-hour buys to lock. The model, the resolution estimate, the trim, the sequencer and the layout are not built yet. signoff/pending lists each of these with its reason.

## Simulation cost

The CPU times below were measured on this machine with one ngspice thread, method=gear, from the schematic at tt. They set the CI budget, which aims at 30 minutes on 8 cores.

| Run | CPU |
|---|---|
| Short benches in CI (powerdown, filter_ac and bridge_dc at their corners, and the planted fault) | 3.5 CPU-minutes, 1.5 minutes on 8 cores |
| Clock generator alone, reltol 1e-5 | 9.6 s per µs, 12.8 s per loop cycle |
| VCO alone, reltol 1e-5 | 3.6 s per µs, 4.8 s per loop cycle |
| VCO, bias and clock generator from power-up, reltol 1e-5 | 26 s per µs, about 35 s per loop cycle |
| Whole loop with the first-cut VCO, reltol 1e-5 | 47 s per loop cycle |

A near-lock bench takes two short VCO runs and about 100 loop cycles, so one run costs one to two CPU-hours, and the whole-loop benches of the plan (about 3 000 loop cycles with the shorter starts) would take 25 to 40 CPU-hours. That is far beyond the 30-minute aim and the 2-hour limit of a CI run, so `make long` runs them outside CI, and `make lock` (the main job) takes more than an hour. doc/notes/loop-simulation-cost.md says where the time goes.

## Files

| Folder | Contents |
|---|---|
| circuit/ | One SPICE subcircuit a block, and navset_core (the loop) |
| bench/ | ngspice decks and the bench sources (bench/fixture.spice) |
| navset/ | Frequency meter, the near-lock loop benches and the wake-up post-processing |
| signoff/ | The sign-off configuration that CI runs, the locked limits' copy and the pending list |
| long/ | The configuration with the whole-loop benches, run by make long outside CI |
| doc/ | Design review, design notes and the sequencer rules |
| tests/ | Unit tests, tests/cases (the project's own square waves and their generator), tests/faults (planted bugs) |
