# NAVSET

NAVSET is a die-temperature sensor hard macro for a power-management chip on IHP SG13G2. A frequency-locked loop drives a ring oscillator until its loop frequency f equals 1/(Rs·C), where Rs is an rhigh resistor (TC1 −2300 ppm/K) and C a 1 pF cap_cmim capacitor. The loop runs near 750 kHz at 27 °C and rises about 0.23 %/K. A SystemVerilog sequencer (not built yet) turns f into a code by counting a 50 MHz reference over whole loop cycles.

```bash
make lock     # main job: the loop at typical from near lock, with its frequency, f*Rs*C and CPU per loop cycle (about 15 minutes)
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
| navset_vco | VDDA VDDD VSS VOP VON VB IBV PD TAPA TAPB TAPC TAPD | Amplifier forcing VB across Rv, cascoded mirrors of equal units (10 for the centre current, 7 for the fixed share, 3 for each steering tail, each share one instance with m), degenerated steering pair, 9 current-starved stages with 101 fF cap_cmim loads at f, four tap restorers on VDDD |
| navset_clkgen | VDDD VSS TAPA TAPB TAPC TAPD PD PH1 PH2 CHOP CHOPB FOUT | 72 MOS of static hand-written logic: PH1 = TAPA and not TAPB, PH2 = TAPC and not TAPD, a synchronous divide by 8 of static two-phase latches, break-before-make chopper outputs, FOUT buffer |
| navset_core | VDDA VDDD VSS IBIAS PD PRE FOUT | The five blocks and their wire loads |

## Layout

The bridge and the filter are drawn by one klayout.db script each (layout/navset_bridge.py, layout/navset_filter.py), which places the kit's PCells one at a time and wires them with plain shapes. `make layout` writes the GDS under build/layout. Both pass DRC in the kit's KLayout deck and LVS against their schematics in signoff/navset_bridge.toml and signoff/navset_filter.toml, each with one row judged on the extraction.

| Block | Size | Area | Drawing |
|---|---|---|---|
| navset_bridge | 397.3 µm × 409.3 µm | 0.1626 mm² | doc/layout_navset_bridge.png |
| navset_filter | 965.2 µm × 281.9 µm | 0.2721 mm² | doc/layout_navset_filter.png |

In the bridge the 16 rhigh units of Rs, R1 and R2 lie in one row in the order R1 Rs R2 Rs R1 Rs R2 Rs, mirrored about the middle, with a dummy at each end, and R3 and R4 of the park divider are one bent rhigh each. C sits in the middle of a 9 × 5 array of cap_cmim units with the 16 Cf units around it and a ring of dummies, and the sharing T-switch lies under the unit beside C, so the switched plate carries 9.9 fF of wiring. In the filter the input pair and its tails are 2 µm units in the order T A B T T B A T, the degeneration halves are placed A B and B A on either side, and Co with the common-mode units forms one 12 × 6 array with a ring of dummies. Each long resistor of the filter's bias and CMFB is one bent rhigh, so that the loop simulates 20 rhigh instances of each extraction rather than 147 and 26 (the note "Cost of the transistor loop in ngspice").

![navset_bridge](doc/layout_navset_bridge.png)

![navset_filter](doc/layout_navset_filter.png)

## Results

The figures of this round come from the runs named in each row. "Extracted" means the block's Magic extraction through signoff; everything else is the schematic. "CI of bd824be" is the clean-clone .ci/run of commit bd824be, which passed in 62.4 minutes with SIGNOFF OPEN (every miss on the pending list); the loop benches there simulate every block's schematic. lock, active, loop_temp and supply share their near-lock runs: where two of them need the loop at the same corner, temperature and supply, the figures of both come from one run, made by whichever bench asked first (lock at tt printed the run that active made); the note "Cost of the transistor loop in ngspice" gives why and what separate runs would cost.

| Figure | tt | ss_cold | ff_hot | Limit | Bench, run |
|---|---|---|---|---|---|
| \|f·Rs·C − 1\| at lock | 0.425 % | 0.423 % | 0.503 % | 2 % at tt, 5 % | lock, CI of bd824be |
| f·Rs·C at lock | 1.00425 | 1.00423 | 1.00503 | | lock, CI of bd824be |
| Active analog current (VDDA) | 8.75 µA | | | 20 µA | active, CI of bd824be |
| Logic current (VDDD), reported | 0.736 µA | | | | active, CI of bd824be |
| Power-down analog current (VDDA and IBIAS pin) | | | 0.257 µA | 1 µA | powerdown, CI of bd824be |
| Wake-up, release to within 0.1 % | 89.5 µs | 181.9 µs | 73.1 µs | 400 µs | wakeup, CI of bd824be |
| Loop error at 27 °C against the line through −40 and 125 °C | −126.0 ppm | −41.1 ppm | −18.5 ppm | ±300 ppm (stretch ±100) | loop_temp, CI of bd824be, schematic (pending: extracted) |
| Supply sensitivity, 1.08 to 1.32 V, at −40 / 125 °C | 44.4 / 59.6 ppm | 176.6 / 158.5 ppm | 168.2 / 1.5 ppm | 500 ppm | supply, CI of bd824be |
| K/(f/16), largest deviation over IBIAS 0.8, 1.0, 1.2 µA | 2.9 % | 3.8 % | 12.8 % | 20 % (project) | loop_gain, CI of bd824be |
| Phase margin from the loop-gain arithmetic | 62.7° | 62.9° | 64.9° | | loop_gain, CI of bd824be |
| CMFB phase margin, lowest over the corner and −40 and 125 °C | | | 72.2° | 60° (project) | filter_ac, CI of bd824be |
| Chopper break-before-make gap | 2.84 ns | 3.57 ns | 2.64 ns | 1 ns (project) | clkgen, CI of bd824be |
| PH1 to PH2 non-overlap | 74.9 ns | 74.8 ns | 74.9 ns | 1 ns (project) | clkgen, CI of bd824be |
| DC current out of node A, each phase held | | | 69.8 pA extracted, 63.9 pA schematic | 80 pA | bridge_dc, CI of bd824be (signoff/navset_bridge.toml and signoff/navset.toml) |
| Filter DC gain, lowest over the corner, −40 and 125 °C | | 81.9 dB at 125 °C, extracted | 80.5 dB at 125 °C, schematic | 80 dB (project) | filter_gain on the extraction (signoff/navset_filter.toml) and filter_ac on the schematic, CI of bd824be |
| VCO free-running f·Rs·C at zero control, at −40 and 125 °C, 1.08 and 1.32 V | | 0.964 to 1.051 over every corner | | 0.9 to 1.1 (project) | vco_free, CI of bd824be |
| Filter residual offset at −40, 27, 125 °C, no mismatch | +9.9, +11.9, +18.7 µV | | | | filter_offset, dev run with signoff sim |
| Its share of the loop error, 10 mismatch samples | −39.3 to +30.6 ppm | | | ±30 ppm (project, pending; cause in the note "The filter's residual offset with mismatch") | filter_offset, CI of bd824be |
| Bridge alone at balance, line error, 10 mismatch samples | −67.2 to −65.0 ppm | | | ±100 ppm (project) | bridge_mismatch, CI of bd824be |

The loop error at tt, −126.0 ppm, was −87.1 ppm in the CI run of bf5d3a6, where loop_temp settled its runs to 5 ppm; now every near-lock run settles to 20 ppm, and the −40 °C runs, whose final frequency still drifts by 20 to 60 ppm for 30 to 50 loop cycles, stop before the drift ends. The figure is therefore known to about ±40 ppm, enough for the ±300 ppm limit, and the stretch goal of ±100 ppm is missed at tt in this run. The near-lock runs started within 100 ppm of their final frequency except at ff and 125 °C (215 and 269 ppm at 1.08 and 1.32 V). With the drawn bridge and filter extracted, dev runs locked at f·Rs·C 0.99479 at tt and gave a loop error of +46.7 ppm at ff_hot (pending as loop_extraction, with its cost). The crossings outside CI and their misses are in the note "Crossings".

### Previous round

The figures below come from the clean-clone CI run of commit 7c8160e, before this round's changes (schematic throughout, first-cut filter with its CMOS input chopper, first-cut VCO).

| Figure | tt | ss_cold | ff_hot | Limit | Bench |
|---|---|---|---|---|---|
| f·Rs·C at lock | 1.002234 | 1.002176 | 1.003209 | | lock |
| \|f·Rs·C − 1\| at lock | 0.223 % | 0.218 % | 0.321 % | 2 % at tt, 5 % | lock |
| Active analog current (VDDA) | 8.90 µA | | | 20 µA | active |
| Logic current (VDDD), reported | 0.736 µA | | | | active |
| Wake-up, release to within 0.1 % | 124.8 µs | not settled (138 ppm) | 36.9 µs | 400 µs | wakeup |
| Loop error at 27 °C against the line through −40 and 125 °C | −233.9 ppm | −233.5 ppm | −159.3 ppm | ±300 ppm (stretch ±100) | loop_temp |
| Supply sensitivity, 1.08 to 1.32 V, at −40 / 125 °C | 22.4 / 89.3 ppm | 192.5 / 199.6 ppm | 196.0 / 26.0 ppm | 500 ppm | supply |
| Power-down analog current (VDDA and IBIAS pin) | | | 0.279 µA | 1 µA | powerdown |
| K/(f/16), largest deviation over IBIAS 0.8, 1.0, 1.2 µA | 2.6 % | 5.7 % | 14.2 % | 20 % (project) | loop_gain |
| Phase margin from the loop-gain arithmetic | 62.6° | 61.7° | 65.2° | | loop_gain |
| Filter DC gain at −40 / corner / 125 °C | 99.2 / 95.7 / 86.1 dB | 101.5 / 83.0 dB at −40 / 125 °C | 95.1 / 83.8 dB at −40 / 125 °C | 80 dB (project) | filter_ac |
| CMFB phase margin at the corner (lowest over its temperatures) | 80.1° (77.0°) | 84.5° (79.8°) | 73.2° (73.2°) | 60° | filter_ac |
| DC current out of node A, each phase held | | 0.41 pA | 63.9 pA | 80 pA at ff_hot | bridge_dc |
| DC current out of node B, each phase held | | 0.0037 pA | 0.85 pA | 80 pA at ff_hot (project) | bridge_dc |
| Charge-sharing on-resistance at VA = VDDA/2 | | 15.5 kΩ | 3.9 kΩ | 3 kΩ at ss_cold, open | bridge_dc |
| Bridge alone at balance: 27 °C against the line through −40 and 125 °C | −66.6 ppm | | | ±100 ppm (project) | bridge_balance |
| Bridge alone at balance: 1.08 to 1.32 V at 27 °C | +46.9 ppm | | | ±200 ppm (project) | bridge_balance |
| Chopper break-before-make gap | 2.71 ns | 3.41 ns | 2.50 ns | 1 ns (project) | clkgen |
| PH1 to PH2 non-overlap | 74.9 ns | 74.8 ns | 74.9 ns | 1 ns (project) | clkgen |

The corners are those of the specification: tt at 1.2 V and 27 °C, ss_cold (slow MOS, resistor and capacitor wcs) at 1.08 V and −40 °C, and ff_hot (fast MOS, resistor and capacitor bcs) at 1.32 V and 125 °C. In that run the loop error missed its stretch goal mostly because the first-cut input chopper's wells leaked into VA and VB at 125 °C (the note "Near-lock start and the lock offset at 125 °C"), and the wake-up at ss_cold did not settle because the first-cut VCO ran at 0.85 of 1/(Rs·C) there (the note "VCO tracking"). signoff/pending lists every row and item that is still open, with its reason.

## Simulation cost

Every transient run uses gear, reltol 1e-4, chgtol 1e-16 C and a 2 ns maximum step, with one ngspice thread. reltol was chosen from the same near-lock run at tt at reltol 1e-4 and 1e-6, whose locked f·Rs·C agreed within 3.1 ppm; chgtol and the step limit mend the time-step collapse of the kit's MOS model at the clock generator's latch writes (the notes "Cost of the transistor loop in ngspice" and "Time-step collapse at the clock generator"). The loop benches simulate every block's schematic. The bridge and the filter are judged on their extraction only in their own configurations (pending as loop_extraction):

| Block in the loop | MOS | rhigh | cap_cmim | Wire loads |
|---|---|---|---|---|
| navset_bias | 7 | 0 | 0 | 1 |
| navset_bridge | 26 | 5 | 17 | 0 |
| navset_filter | 51 | 11 | 40 | 0 |
| navset_vco | 82 instances, 101 units | 2 | 10 | 5 |
| navset_clkgen | 72 | 0 | 0 | 28 |

The extracted bridge holds 26 rhigh units (16 units, 2 dummies and 8 units of the park divider), 45 cap_cmim units (28 of them dummies) and 302 wiring capacitors, and a bridge-alone run on it took 64.9 CPU-s against 49.8 for the schematic (the same 8.5 loop cycles, idle machine). The extracted filter holds 147 rhigh units and about 1 900 wiring capacitors. A clean-clone CI run with the extracted bridge in the loop (commit 0f32d3e) took 21.7 CPU-s per loop cycle at tt with the machine oversubscribed and was stopped after 41 minutes, because it was heading well past 90 minutes. The bridge's and the filter's schematics lost their few femtofarads of wire loads when they were drawn.

In the clean-clone CI run of commit 7c8160e (previous round) the lock bench at tt took 8.33 CPU-s per loop cycle (cpu_per_cycle_s, the loop run's CPU over its loop cycles, against the budget of 12) and 1 521 time points per loop cycle, with eight benches sharing the machine; alone it took 8.85 CPU-s per loop cycle (make lock below), so the figure moves by several per cent from run to run. A near-lock run starts with two bridge-alone balance runs, a VCO sweep at three controls, an operating point and one or two trial periods of the loop, about 150 to 250 CPU-s, and then runs the loop until three chopper-period averages agree (25 to 97 loop cycles).

| Bench (corners), previous round | Near-lock runs | CPU in the CI run of 7c8160e |
|---|---|---|
| lock (tt, ss_cold, ff_hot) | 3 | 532, 555 and 362 s |
| active (tt) | 1 | 534 s |
| loop_temp (tt, ss_cold, ff_hot; −40, 27 and 125 °C each) | 9 | 2 576, 3 119 and 2 367 s |
| supply (tt, ss_cold, ff_hot, each at −40 and 125 °C; 1.08 and 1.32 V each) | 12 | 1 736 and 1 456 s at tt, 1 926 and 1 580 s at ss_cold, 1 488 and 1 249 s at ff_hot |
| wakeup (tt, ss_cold, ff_hot) | 0, one run from power-down each | 1 316, 1 425 and 1 142 s |
| loop_gain (tt, ss_cold, ff_hot) | 0, block runs | 157, 163 and 108 s |
| bridge_balance (tt) | 0, bridge-alone runs | 241 s |
| clkgen (tt, ss_cold, ff_hot) | 0 | 248, 235 and 227 s of ngspice transient analysis time |
| powerdown, filter_ac, bridge_dc | 0 | no CPU figure printed; single runs of signoff sim afterwards took about 7 s a corner (powerdown), 50 s a corner with its three temperatures (filter_ac) and 2 s a corner (bridge_dc) |

The clean-clone CI run of commit bf5d3a6 did not finish within CI's 7 200 s, and the note "Cost of the transistor loop in ngspice" gives its causes and their fixes. In short: the machine ran the previous round's circuit 1.5 times slower than in the previous round (13.6 against 8.85 CPU-s per loop cycle in the lock bench); the stop-and-resume sessions kept every node, because 'delete all' also cleared their saves (up to about 2 GB a run); and the same near-lock run was simulated by up to four benches. Now the sessions give their saves again, the 17 different near-lock runs of lock, active, loop_temp and supply are made once each and shared between the benches (in spec/shared_runs of the sign-off run), every near-lock run settles to 20 ppm between its last three chopper-period averages, the wake-up stops once it has settled for good (at most 220 loop cycles after PRE), and the VCO's mirror units are instances with m (82 MOS instances instead of 101). The drawn blocks' own configurations factor their matrices with KLU, which ran the extracted filter eight times faster than Sparse 1.3 and gains nothing on the schematics; the loop configuration stays on Sparse 1.3, because KLU in ngspice 45 runs no .noise and failed the ring's operating point in vco_free.

Dev runs of this round (schematic, one bench at one corner with signoff sim, several runs sharing the machine): the lock bench at tt, at the earlier 10 ppm threshold, took 73 loop cycles, 11.8 CPU-s per loop cycle with 1 504 time points each and 1 200 CPU-s in all, and gave f·Rs·C 1.00430; the wake-up at tt settled in 89.5 µs and stopped after 137 loop cycles (1 677 CPU-s, 12.2 CPU-s per loop cycle). With both drawn blocks extracted the near-lock runs took 19 to 23 CPU-s per loop cycle and started 377 to 797 ppm from their final frequency (pending as loop_extraction).

The clean-clone CI run of commit bd824be took 62.4 minutes (3 744 s) on the 8 cores, of which the loop configuration took about 61 minutes. The 17 shared near-lock runs took 25 to 73 loop cycles (tt at 27 °C: 33 cycles, 12.6 CPU-s per loop cycle, 1 521 time points each) and 304 to 1 163 CPU-s each. CPU printed by each bench run of that CI run (a bench that read a shared run made by another prints only its own CPU):

| Bench (corners) | CPU-s |
|---|---|
| lock (tt, ss_cold, ff_hot), active (tt) | 0, 1 420, 927; 708 |
| loop_temp (tt, ss_cold, ff_hot) | 1 982, 1 901, 1 404 |
| supply (tt, ss_cold, ff_hot at −40 and 125 °C) | 2 414 and 1 463, 1 653 and 726, 1 316 and 1 159 |
| wakeup (tt, ss_cold, ff_hot) | 1 759, 2 200, 1 611 |
| loop_gain (tt, ss_cold, ff_hot) | 281, 328, 199 |
| bridge_balance (tt) | 480 |
| filter_offset, bridge_mismatch (10 samples each at tt) | 100 to 133 and 67 to 87 a sample |

## Files

| Folder | Contents |
|---|---|
| circuit/ | One SPICE subcircuit a block, and navset_core (the loop with its wire loads between blocks) |
| layout/ | The klayout.db scripts of navset_bridge and navset_filter |
| bench/ | ngspice decks of the deck benches (powerdown, filter_ac, filter_gain, clkgen, vco_free), the bridge_dc bench (bridge_dc.py, which finds the bridge's devices by net name in the netlist under test, and its deck text), the deck text of the command benches (loop_sources, near_lock, vco_sweep, preset_op, wakeup, loop_gain_gm, loop_gain_kv, bridge_balance, bridge_clocked, filter_offset) and the bench sources (fixture.spice) |
| navset/ | The command benches: near-lock loop runs (loop.py), wake-up (wakeup.py), loop gain (gain.py), bridge balance, its mismatch samples and its ideal solve (bridge.py), the filter's residual offset (offset.py), the ngspice runner (spice.py) and the frequency meter (meter.py) |
| signoff/ | navset.toml (the loop and block benches that CI runs), navset_bridge.toml and navset_filter.toml (each drawn block alone, DRC, LVS and one row on its extraction), crossings.toml (the crossings, run once outside CI), the locked limits' copy and the pending list |
| doc/ | Design review (design_review.rst), the sequencer's rules, the layout drawings, and a note for each design failure in doc/notes/ |
| tests/ | Unit tests, tests/cases (the project's own square waves, their generator and a small extracted-style netlist), tests/faults (planted bugs) |
