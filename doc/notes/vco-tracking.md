# VCO tracking

At zero control the ring of navset_vco runs at a frequency set by its stage load and its current, and that current is a fixed multiple of VDDA/Rs. A starved stage swings its load between the rails, so to first order the period is 9·C_stage·VDDA/I_ring, and VDDA and the stages' switching thresholds cancel. The free-running ratio f·Rs·C therefore holds as long as every mirror between the centre current and the ring delivers its nominal share.

## Free-running bench

You run the VCO alone with the vco_free bench, which places navset_bias and navset_vco with VB at VDDA/2 and VOP = VON at 0.55·VDDA, the filter's output common mode (0.6·VDDA in the runs of the tables below, before the filter moved it; at ss_cold the ratio moved from 0.963 to 0.964). Within the same deck it measures Rs (rhigh, 3 µm by 2864 µm, VDDA/2 across) and C (cap_cmim, 25.8 µm square) at the run's corner and temperature, and it sizes its segments to that Rs·C, so every point runs the same number of cycles. The control steps to +0.05 V and −0.05 V for Kv, then returns to zero for 18 expected periods. The last eight TAPA periods give the free-running frequency, and their spread shows whether the centre-current amplifier's loop holds still. PD then rises, and the VCO's own VDDA pin current is averaged from 2 µs to 4 µs after.

| Figure | Meaning |
|---|---|
| free_ratio | TAPA frequency at zero control times Rs·C |
| period_spread_ppm | (longest − shortest)/mean of the last eight periods |
| kv_per_v | ln(f+/f−)/0.1 V, from two periods at each of ±0.05 V |
| vco_pd_current_ua | VCO's own VDDA current in power-down |

Each figure is printed only if every measure behind it succeeded. One run takes about 95 CPU-s at tt.

## Failure

With the first cut's mirrors the ratio fell to 0.852 at ss, −40 °C, 1.08 V, and rose to 1.096 at ff, −40 °C, 1.32 V (run h_vco_before, schematic). At ss and −40 °C it also moved by 16 % between 1.08 and 1.32 V.

An operating point at ss, −40 °C, 1.08 V (schematic, bias and VCO alone) showed where the current went. The centre diode carried 0.562 µA, but XMT1 (0.6 µm wide) carried 0.127 µA, 0.23 of it instead of 0.3, and PSUM got 0.503 µA, 0.89 of the centre current. The narrow tails lost current to the kit's narrow-width threshold shift, which weak inversion turns into a ratio error.

Equal 1u/4u units alone did not fix it. The ratio went to between 1.02 and 1.24, and at ss and −40 °C it still rose by 19 % with the supply (run h_vco_units1, schematic). A fixed-share unit carried 15 % more than a diode unit, because its drain sat at PSUM (0.52 V) while the diode's sat at 0.29 V. A single unit at ss and −40 °C, near 56 nA, gives 1.21, 1.16, 1.11 and 1.09 times the current at 0.52 V as at 0.29 V for a length of 2, 4, 8 and 12 µm. PSUM and the tails' sources both follow VDDA, so the shares did too.

## Mirrors

Every share is now counted in one unit, 0.5 µm by 8 µm: ten in the centre diode, seven in the fixed share and three in each steering tail. A cascode with its gate on NC sits on top of each branch, so every unit's drain sits near 0.1 V whatever PSUM, S1 and S2 do. The cascodes are wide at 1 µm length, 20 µm for the diode and 14 µm for the fixed share. The tail cascodes are 10 µm wide, because at 6 µm their units' drains sat 25 mV below the diode's. The degeneration resistor went from 1074 µm to 1180 µm to bring Kv at tt back to 1.3 /V, and the stage loads went from 8.4 µm to 8.2 µm squares to centre the ratio.

| Unit current against a diode unit (operating point, schematic) | Fixed share | Steering tail |
|---|---|---|
| ss, −40 °C, 1.08 V | −0.4 % | −0.6 % |
| ss, −40 °C, 1.32 V | +0.1 % | −0.2 % |
| tt, 27 °C, 1.2 V | +0.4 % | +0.5 % |
| ff, 125 °C, 1.32 V | +1.8 % | +2.3 % |

The VCO holds 101 MOS, against 78 before. At about 54 ms of CPU per device and loop cycle, the 23 added devices cost about 1.2 s per loop cycle of the whole loop.

## Results

Every point below is the bias and VCO alone at zero control (vco_free bench, schematic). The figures before come from runs h_vco_before and h_vco_free_tt with the first cut, and those after from runs h_vco_final and h_vco_final_tt.

| Point | free_ratio before | free_ratio after | Period spread after (ppm) | Kv before (/V) | Kv after (/V) |
|---|---|---|---|---|---|
| tt, 27 °C, 1.2 V | 1.039 | 1.030 | 2 | 1.30 | 1.30 |
| tt, −40 °C, 1.08 V | 0.986 | 1.024 | 12 | 1.47 | 1.43 |
| tt, −40 °C, 1.32 V | 1.052 | 1.034 | 9 | 1.31 | 1.31 |
| tt, 125 °C, 1.08 V | 1.006 | 1.007 | 19 | 1.18 | 1.19 |
| tt, 125 °C, 1.32 V | 1.022 | 0.991 | 5 | 1.13 | 1.14 |
| ss, −40 °C, 1.08 V | 0.852 | 0.963 | 0 | 1.48 | 1.39 |
| ss, −40 °C, 1.32 V | 0.986 | 1.050 | 12 | 1.32 | 1.28 |
| ss, 125 °C, 1.08 V | 0.965 | 1.008 | 34 | 1.17 | 1.16 |
| ss, 125 °C, 1.32 V | 1.013 | 1.021 | 24 | 1.12 | 1.12 |
| ff, −40 °C, 1.08 V | 1.075 | 1.033 | 19 | 1.47 | 1.48 |
| ff, −40 °C, 1.32 V | 1.096 | 1.007 | 0 | 1.28 | 1.32 |
| ff, 125 °C, 1.08 V | 1.013 | 0.983 | 0 | 1.16 | 1.18 |
| ff, 125 °C, 1.32 V | 1.017 | 0.962 | 0 | 1.13 | 1.14 |

The ratio now lies between 0.962 and 1.050 at every point, and its largest change with the supply is 9 % (ss, −40 °C). The loop_gain bench at tt gives Kv = 1.30 /V, K/(f/16) within 2.8 % over IBIAS ±20 % and 62.6° of phase margin (run h_vco_gain, schematic). The lock bench at tt locked at f·Rs·C = 1.00224 after 33 loop cycles, with Kv = 1.29 /V at its start (run h_vco_lock, schematic). It took 18.1 CPU-s per loop cycle with 1 521 time points each, against the 12 s budget, on a machine that other runs shared. On that machine the loop's trial run before the lock took 178 s of wall time, against 150 s with the first cut (run h_vco_lock_old, schematic), so the larger VCO costs the whole loop about a fifth more.

The period spread stays within 34 ppm at every point, against the ±1 % cycle-to-cycle jitter that the centre-current loop showed at tt and −40 °C with 0.1 pF at its output. A spread of zero means that the eight periods agree to the seven digits that a measure keeps. The bench runs about 18 cycles at zero control, so it can't see a growth slower than that. The near-lock runs remain the long check.

In power-down the VCO's own VDDA current is 0.100 µA at ff, 125 °C, 1.32 V, against 0.090 µA before (runs h_vco_final and h_vco_before, schematic). The fixed share no longer sees the full supply across one device, but the wider stack of units and cascodes leaks about as much.

## Open

The wake-up bench has not been rerun with these mirrors. After PRE at ss_cold it started the loop at 0.66 of 1/(Rs·C), while the first cut ran at 0.852 in this bench, so the free-running error explains only part of that start. Note that PRE ends while the filter's output common mode is still settling at ss_cold (see the Results section of the loop filter note). With VOP = VON at 0.3 V instead of 0.648 V, the first cut's ring current at ss, −40 °C, 1.08 V fell by only 6 % (operating point, schematic), so the low common mode is not the whole cause either.

Later the mirror units became one instance each with m (m=10, 7, 3 and 3), which the simulator evaluates once and LVS matches to the drawn units: 82 MOS instances, 6.5 % less CPU in a 4 µs loop run (the note "Cost of the transistor loop in ngspice").
