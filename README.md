# NAVSET

NAVSET is a die-temperature sensor hard macro for a power-management chip on IHP SG13G2. A frequency-locked loop drives a ring oscillator until its loop frequency f equals 1/(Rs·C), where Rs is an rhigh resistor (TC1 −2300 ppm/K) and C a 1 pF cap_cmim capacitor. The loop runs near 750 kHz at 27 °C and rises about 0.23 %/K. A SystemVerilog sequencer (not built yet) turns f into a code by counting a 50 MHz reference over whole loop cycles.

```bash
make lock     # main job: the loop at typical from near lock, with its frequency, f*Rs*C and CPU per loop cycle (about half an hour)
make test     # unit tests of the meter, the bench arithmetic and the circuits' device counts
```

Both commands set up what they need (a Python virtual environment with NumPy, SciPy and pytest in build/venv). The project needs the sign-off tool `signoff`, ngspice, Magic, Netgen, a Python with the klayout module ($PYTHON_EXE, or python3) and the IHP SG13G2 kit under `$PDK_ROOT`, which the machine provides. `make lock` and `make signoff` first draw the bridge and the filter into build/layout. `make signoff` runs `signoff run` on signoff/navset_bridge.toml, signoff/navset_filter.toml and signoff/navset.toml in turn, and only a run whose last line is SIGNOFF PASS is signed off. Every open item is listed in signoff/pending, with its reason. `make bench BENCH=wakeup CORNER=ss_cold` runs one bench at one corner.

## Block diagram

```
 IBIAS --> navset_bias --(IBF, IBV, PD gated)-------+-------------+
                                                    |             |
 +---------------------+  VA, VB  +-----------------v+ VOP,VON +--v-----------+ TAPA..TAPD +-----------------+  FOUT = f
 | navset_bridge       |--------->| navset_filter     |-------->| navset_vco   |----------->| navset_clkgen   |--------->
 | Rs, R1, R2 in rhigh |          | chopped telescopic |        | 9-stage ring |            | tap windows,    |
 | C, Cf = 16C,        |          | gm-C with CMFB     |        | at f, four   |            | /8 chopper,     |
 | switches from PH2   |          |                    |        | restored taps|            | FOUT buffer     |
 +---------^-----------+          +--------^-----------+        +--------------+            +--+--------+-----+
           |  PH2 (PH1 unused)             |  CHOP, CHOPB                                      |        |
           +-------------------------------+---------------------------------------------------+--------+
```

The bridge compares the charge that C removes from node A at every cycle with the current that Rs delivers. Node A settles at VA ≈ VDDA/(1 + f·Rs·C), so the filter sees a mean VA − VB of zero when f·Rs·C is 1 plus a small constant. Cf of 16 units the size of C preserves the charge on node A, which makes the incomplete settling of the bridge accurate without an active driver. The filter integrates VA − VB into the VCO's control. The ring runs at f, and its four restored taps rise exactly T/9 apart whatever the stages' asymmetry, so the clock generator makes PH1 (3T/9) and PH2 (4T/9) as windows between tap edges and both phases are a fixed fraction of the period. With these windows an exact periodic solve of the ideal bridge balances at f·Rs·C = 1.00369.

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

| Block | Ports | Contents |
|---|---|---|
| navset_bridge | VDDA VSS PH1 PH2 PD PRE VA VB | Rs (1.33 MΩ), R1 and R2 of 16 interleaved rhigh units 3 µm wide (one instance each in the schematic), C and 16 Cf units of 1 pF cap_cmim in one array with C in the middle, NMOS T-switches sequenced from PH2 by four NOR gates, C held empty whenever PH2 is low, the sharing switch's middle node parked on its own copy of VB, PMOS power-down header. Drawn. |
| navset_filter | VDDA VSS VA VB CHOP CHOPB IBF PD PRE VOP VON CMO CMI | Chopped telescopic OTA with an NMOS-only input chopper, NMOS pair with rhigh degeneration and a two-stage Widlar tail, regulated NMOS cascodes, tracking PMOS cascode bias, CMFB to 0.55·VDDA whose amplifier output (CMO) and load gates (CMI) are two ports that navset_core joins, Co of 32 units of 1 pF. Drawn. |
| navset_bias | VDDA VSS IBIAS PD IBF IBV | IBIAS diode behind a PMOS switch that PD opens, 0.2 µA sink for the VCO |
| navset_vco | VDDA VDDD VSS VOP VON VB IBV PD TAPA TAPB TAPC TAPD | Amplifier forcing VB across Rv with 1.6 pF behind 74 kΩ of rhigh at its output, cascoded mirrors of equal units (10 for the centre current, 7 for the fixed share, 3 for each steering tail, each share one instance with m), degenerated steering pair, 9 current-starved stages with 101 fF cap_cmim loads at f, four tap restorers on VDDD |
| navset_clkgen | VDDD VSS TAPA TAPB TAPC TAPD PD PH1 PH2 CHOP CHOPB FOUT | 72 MOS of static hand-written logic: PH1 = TAPA and not TAPB, PH2 = TAPC and not TAPD, a synchronous divide by 8 of static two-phase latches, break-before-make chopper outputs, FOUT buffer |
| navset_core | VDDA VDDD VSS IBIAS PD PRE FOUT | The five blocks and their wire loads |

## Layout

The bridge and the filter are drawn by one klayout.db script each (layout/navset_bridge.py, layout/navset_filter.py), which places the kit's PCells one at a time and wires them with plain shapes. `make layout` writes the GDS under build/layout. Both pass DRC in the kit's KLayout deck and LVS against their schematics in signoff/navset_bridge.toml and signoff/navset_filter.toml, each with one row judged on the extraction.

| Block | Size | Area | Drawing |
|---|---|---|---|
| navset_bridge | 397.3 µm × 409.3 µm | 0.1626 mm² | doc/layout_navset_bridge.png |
| navset_filter | 965.7 µm × 281.9 µm | 0.2722 mm² | doc/layout_navset_filter.png |

In the bridge the 16 rhigh units of Rs, R1 and R2 lie in one row in the order R1 Rs R2 Rs R1 Rs R2 Rs, mirrored about the middle, with a dummy at each end, and R3 and R4 of the park divider are one bent rhigh each. C sits in the middle of a 9 × 5 array of cap_cmim units with the 16 Cf units around it and a ring of dummies, and the sharing T-switch lies under the unit beside C, so the switched plate carries 9.9 fF of wiring. In the filter the input pair and its tails are 2 µm units in the order T A B T T B A T, the degeneration halves are placed A B and B A on either side, and Co with the common-mode units forms one 12 × 6 array with a ring of dummies. Each long resistor of the filter's bias and CMFB is one bent rhigh, so that the loop simulates 20 rhigh instances of each extraction rather than 147 and 26 (the note "Cost of the transistor loop in ngspice").

![navset_bridge](doc/layout_navset_bridge.png)

![navset_filter](doc/layout_navset_filter.png)

## Results

The figures come from the clean-clone CI run of commit 24a2fd7 ("CI of 24a2fd7"), which passed (.ci/run exit 0, SIGNOFF OPEN with every miss on the pending list) in 85.2 minutes. In that run every bench of signoff/navset.toml simulates the Magic extraction of the bridge and the filter with the schematics of the bias, the VCO and the clock generator, which are not drawn ("extracted core" below). The sign-off command prints such a figure as "on the schematic", because part of the circuit has no layout. lock, active, loop_temp and supply share their near-lock runs: where two of them need the loop at the same corner, temperature and supply, both figures come from one run, made by whichever bench asked first (lock at tt printed the run that active made). The last column gives the same figure on the schematics in the CI run of commit bd824be, for comparison.

| Figure | tt | ss_cold | ff_hot | Limit | Bench | Schematic, CI of bd824be |
|---|---|---|---|---|---|---|
| \|f·Rs·C − 1\| at lock | 0.521 % | 0.443 % | 0.584 % | 2 % at tt, 5 % | lock | 0.425, 0.423, 0.503 % |
| f·Rs·C at lock | 0.99479 | 0.99557 | 0.99416 | | lock | 1.00425, 1.00423, 1.00503 |
| Active analog current (VDDA) | 8.82 µA | | | 20 µA | active | 8.75 µA |
| Logic current (VDDD), reported | 0.753 µA | | | | active | 0.736 µA |
| Power-down analog current (VDDA and IBIAS pin) | | | 0.243 µA | 1 µA | powerdown | 0.257 µA |
| Wake-up, release to within 0.1 % | 102.0 µs | 117.3 µs | 57.1 µs | 400 µs | wakeup | 89.5, 181.9, 73.1 µs |
| Loop error at 27 °C against the line through −40 and 125 °C | −47.9 ppm | −33.0 ppm | +17.9 ppm | ±300 ppm (stretch ±100) | loop_temp | −126.0, −41.1, −18.5 ppm |
| Supply sensitivity, 1.08 to 1.32 V, at −40 / 125 °C | 50.8 / 182.8 ppm | 178.9 / 292.9 ppm | 137.0 / 85.6 ppm | 500 ppm | supply | 44.4 / 59.6, 176.6 / 158.5, 168.2 / 1.5 ppm |
| K/(f/16), largest deviation over IBIAS 0.8, 1.0, 1.2 µA | 9.4 % | 13.8 % | 16.1 % | 20 % (project) | loop_gain | 2.9, 3.8, 12.8 % |
| Phase margin from the loop-gain arithmetic | 64.0° | 64.9° | 65.5° | | loop_gain | 62.7°, 62.9°, 64.9° |
| VCO centre-current loop phase margin, lowest over the corner and −40 and 125 °C at 1.08 and 1.32 V | 66.2° | 67.8° | 64.3° | 45° | vco_rv, bias and VCO, schematic | |
| Filter DC gain, lowest over the corner, −40 and 125 °C | 85.4 dB | 82.0 dB | 83.3 dB | 80 dB (project) | filter_ac, extracted filter | 80.5 dB at ff_hot |
| CMFB phase margin, lowest over the corner, −40 and 125 °C | 71.8° | 74.8° | 68.2° | 60° (project) | filter_ac, extracted filter | 72.2° at ff_hot |
| Chopper break-before-make gap | 7.06 ns | 8.82 ns | 6.66 ns | 1 ns (project) | clkgen, loaded by the extracted filter | 2.84, 3.57, 2.64 ns |
| PH1 to PH2 non-overlap | 74.9 ns | 74.9 ns | 74.9 ns | 1 ns (project) | clkgen | 74.9, 74.8, 74.9 ns |
| DC current out of node A, each phase held | | 0.46 pA | 69.8 pA | 80 pA | bridge_dc, extracted bridge | 63.9 pA at ff_hot |
| VCO free-running f·Rs·C at zero control, at −40 and 125 °C, 1.08 and 1.32 V | 0.994 to 1.036 | 0.964 to 1.051 | 0.964 to 1.034 | 0.9 to 1.1 (project) | vco_free | 0.964 to 1.051 |
| Bridge alone at balance, 27 °C against the line through −40 and 125 °C | −32.7 ppm | | | ±100 ppm (project) | bridge_balance, extracted bridge | |
| The same, 10 mismatch samples, worst | −34.1 ppm | | | ±100 ppm (project) | bridge_mismatch, extracted bridge | −67.2 to −65.0 ppm |
| Filter's residual offset, its share of the loop error, 10 mismatch samples | −31.4 to +18.7 ppm | | | ±30 ppm (project, pending) | filter_offset, extracted filter | −39.3 to +30.6 ppm |

The drawn blocks' own configurations passed in the same run (SIGNOFF PASS each): the bridge's LVS caught both of its planted faults, its node A leakage is 69.8 pA at ff_hot and its area 0.1626 mm², and the filter's lowest DC gain on its own bench is 81.95 dB at ss_cold and 125 °C.

The extracted loop locks 0.9 to 1.1 % lower in f·Rs·C than the schematic one, mostly because the 9.9 fF of wiring on the bridge's switched plate adds to C. It also locks 313 to 901 ppm below the balance of the extracted bridge alone, which the start procedure aims at, so every near-lock run started 292 to 798 ppm from its final frequency and took 57 to 73 loop cycles (pending as near_lock_start, with the note "Near-lock start"). The loop error is met at every corner, and so is its stretch goal. The sharing switch's on-resistance stays out of reach (doc/attempts), and the filter's offset spread with mismatch misses by one sample (the note "The filter's residual offset with mismatch"). The crossings outside CI and their misses are in the note "Crossings".

## Simulation cost

Every transient run uses gear, reltol 1e-4, chgtol 1e-16 C and a 2 ns maximum step, with one ngspice thread. reltol was chosen from the same near-lock run at tt at reltol 1e-4 and 1e-6, whose locked f·Rs·C agreed within 3.1 ppm; chgtol and the step limit mend the time-step collapse of the kit's MOS model at the clock generator's latch writes (the notes "Cost of the transistor loop in ngspice" and "Time-step collapse at the clock generator"). The transient decks of the loop, wake-up, bridge balance and filter offset benches factor their matrices with KLU, which takes the extracted filter's wiring capacitors eight times faster than Sparse 1.3. The deck benches, loop_gain and the VCO-only decks stay on Sparse 1.3, because KLU in ngspice 45 runs no .noise and failed the ring's operating point in vco_free.

| Block in the loop | MOS | rhigh | cap_cmim | Wiring capacitors |
|---|---|---|---|---|
| navset_bias (schematic) | 7 | 0 | 0 | 1 wire load |
| navset_bridge (extracted) | 26 | 20 | 45 | 259 |
| navset_filter (extracted) | 63 | 20 | 72 | 675 |
| navset_vco (schematic) | 82 instances, 101 units | 3 | 10 | 5 wire loads |
| navset_clkgen (schematic) | 72 | 0 | 0 | 28 wire loads |

A near-lock run starts with two bridge-alone balance runs, a VCO sweep at three controls, operating points, a lead run and one or two trial runs of 9.5 loop cycles, about 450 CPU-s, and then runs the loop until three chopper-period averages agree within 20 ppm, with a minimum of 17·ln(1.4·e0/20 ppm) loop cycles for a start e0 away. The 17 different near-lock runs of lock, active, loop_temp and supply are made once each and shared between the benches; a bench that makes all its own runs would add 8 near-lock runs, more than CI can hold. CPU printed by each bench run of the CI run of 24a2fd7 (a bench that read a shared run made by another prints only its own CPU):

| Bench (corners) | CPU-s |
|---|---|
| lock (tt, ss_cold, ff_hot), active (tt) | 0, 1 686, 1 332; 1 561 |
| loop_temp (tt, ss_cold, ff_hot) | 2 785, 2 941, 2 823 |
| supply (tt, ss_cold, ff_hot at −40 and 125 °C) | 3 272 and 2 580, 1 840 and 1 453, 1 560 and 1 317 |
| wakeup (tt, ss_cold, ff_hot) | 2 256, 2 767, 2 080 |
| loop_gain (tt, ss_cold, ff_hot) | 332, 395, 227 |
| vco_rv (tt, ss_cold, ff_hot) | 15, 10, 11 |
| bridge_balance (tt) | 453 |
| filter_offset, bridge_mismatch (10 samples each at tt) | 160 to 171 and 68 to 81 a sample |
| clkgen (tt, ss_cold, ff_hot) | 369, 377 and 338 of ngspice transient analysis time |

The loop runs took 13 to 21 CPU-s a loop cycle (16.93 for lock at tt, against the stretch budget of 12, with 1 551 time points a loop cycle) and the near-lock runs 57 to 73 loop cycles, and the benches printed about 36 100 CPU-s in all. The run took 85.2 minutes. That is within the 90-minute limit but over the 70 minutes that the plan allows before the model's benches exist, and the model, resolution, trim and logic benches are still to come (pending as ci_time): the loop runs start far from their lock on the extracted blocks, and each loop cycle costs about 25 % more than on the schematics. `make lock` alone takes about half an hour.

## Files

| Folder | Contents |
|---|---|
| circuit/ | One SPICE subcircuit a block, and navset_core (the loop with its wire loads between blocks) |
| layout/ | The klayout.db scripts of navset_bridge and navset_filter |
| bench/ | ngspice decks of the deck benches (powerdown, filter_ac, filter_gain, clkgen, vco_free), the bridge_dc bench (bridge_dc.py, which finds the bridge's devices by net name in the netlist under test, and its deck text), the deck text of the command benches (loop_sources, near_lock, vco_sweep, preset_op, wakeup, loop_gain_gm, loop_gain_kv, bridge_balance, bridge_clocked, filter_offset, vco_rv) and the bench sources (fixture.spice) |
| navset/ | The command benches: near-lock loop runs (loop.py), wake-up (wakeup.py), loop gain (gain.py), bridge balance, its mismatch samples and its ideal solve (bridge.py), the filter's residual offset (offset.py), the phase margin of the VCO's centre-current loop (vco_rv.py), the ngspice runner (spice.py) and the frequency meter (meter.py) |
| signoff/ | navset.toml (the loop and block benches that CI runs), navset_bridge.toml and navset_filter.toml (each drawn block alone, DRC, LVS and one row on its extraction), crossings.toml (the crossings, run once outside CI), the locked limits' copy and the pending list |
| doc/ | Design review (design_review.rst), the sequencer's rules, the layout drawings, a note for each design failure in doc/notes/, and in doc/attempts/ the records of the three attempts behind a row that stands as out of reach |
| tests/ | Unit tests, tests/cases (the project's own square waves, their generator and a small extracted-style netlist), tests/faults (planted bugs) |
