# Clock generator

navset_clkgen turns the four ring taps of navset_vco into the bridge phases PH1 and PH2, the chopper phases CHOP and CHOPB, and the loop clock FOUT. It is hand-written static logic of 72 kit MOS with no standard cells. You can check the count with `pytest tests/test_clkgen.py`, which fails above 90.

## Phase windows

PH1 is high from the rise of TAPA to the rise of TAPB, and PH2 from the rise of TAPC to the rise of TAPD. The rising edges of the ring's taps are exactly T/9 apart whatever the rise and fall asymmetry of its stages, so PH1 lasts 3T/9, PH2 lasts 4T/9, and both non-overlaps are T/9. The tap duty cycle only sets when the taps fall, and every fall lands outside the window that the tap bounds. The closest case is TAPD, which must fall before TAPC rises, and at a duty of 0.53 it does so 0.025T early.

Both windows pass through the same three stages: an inverter on the trailing tap, an NMOS stack with the leading tap on top, and an output inverter. The stacks and pull-ups are sized so that the two paths have alike delays, because the PH2 width moves the bridge balance by about 46 ppm/ns. PD enters the PH1 gate (an AOI), which holds PH1 high in power-down. The PH2 gate takes ph1_n in place of PD, so PH2 is low whenever PH1 is high, and at release PH2 can rise only after PH1 has fallen. FOUT is TAPA through two inverters.

## Counter and chopper

The chopper runs at f/8 from a three-bit synchronous counter of PH1 windows. Each bit is a master latch, written while PH2 is high, and a slave latch, written while PH1 is high. The two phases never overlap, so the counter cannot race. Bit 1 is written only while bit 0 is high, and bit 2 only while bits 0 and 1 are high. Every latch is static (a cross-coupled pair with a weak PMOS, written by an NMOS stack), because the last bit holds each state for four loop cycles.

The slave of bit 2 is the chopper driver itself. A write pulls one output low through its stack, and the other output rises through a 0.15/1 µm PMOS only after the first has fallen, which sets the break-before-make gap. Both chopper transitions therefore start as PH1 rises and end within a few nanoseconds, far inside the 3T/9 window and T/9 away from PH2.

In power-down PD clears the three masters, and PH1, held high, copies them into the slaves. CHOP is then low and CHOPB high. After release the chopper first changes in the fourth PH1 window and then in every fourth window, so each chopper period starts on a known loop cycle.

| Port | Direction | Description |
|---|---|---|
| VDDD | supply | Logic supply, 1.08 to 1.32 V |
| VSS | ground | |
| TAPA, TAPB, TAPC, TAPD | input | Ring taps, rising at 0, 3T/9, 4T/9 and 8T/9 |
| PD | input | 1 holds PH1 high and PH2 low and parks the chopper |
| PH1, PH2 | output | Bridge phases, 3T/9 and 4T/9 wide, T/9 apart |
| CHOP, CHOPB | output | Chopper phases at f/8, both low at every change |
| FOUT | output | Loop clock, TAPA buffered for 50 fF |

## Results

The clkgen bench loads PH1 and PH2 with navset_bridge and CHOP and CHOPB with navset_filter, with the wire loads of navset_core. The taps run at 1.48 MHz (T = 675 ns), each a 0.5 ns ramp behind 2 kΩ. The bench holds PD high for 2 µs and then runs three chopper periods with a tap duty of 0.5, and a few cycles each with duties of 0.47 and 0.53. The figures below are from that bench on the schematic.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Non-overlap, smallest of every cycle and duty (nonoverlap_ns) | 74.91 ns | 74.86 ns | 74.94 ns |
| Break-before-make gap, smallest of seven edges (chopper_gap_ns) | 2.71 ns | 3.41 ns | 2.50 ns |
| Chopper period over tap period (chop_period_ratio) | 8.0000 | 8.0000 | 8.0000 |
| PH1 width over T (ph1_width_ratio), 3/9 = 0.33333 | 0.33341 | 0.33349 | 0.33338 |
| PH2 width over T (ph2_width_ratio), 4/9 = 0.44444 | 0.44458 | 0.44464 | 0.44455 |
| Largest change of a window width with duty (width_spread_ns) | 0.004 ns | 0.006 ns | 0.003 ns |
| Chopper change after PH1 rise or before its fall (chop_in_ph1_ns) | 0.30 ns | 0.53 ns | 0.22 ns |
| PH1 and PH2 in power-down (pd_ph1_v, pd_ph2_v) | 1.200 V, 0.000 V | 1.080 V, 0.000 V | 1.320 V, 0.000 V |
| VDDD current over three chopper periods (logic_current_ua) | 0.258 µA | 0.239 µA | 0.417 µA |
| VDDD current in power-down (pd_logic_current_na) | 0.77 nA | 0.20 nA | 111 nA |

PH2 is 0.07 to 0.13 ns wider than 4T/9 over the three corners, which is a few ppm of bridge balance.

The whole bench takes 189, 190 and 176 s of transient analysis time at tt, ss_cold and ff_hot (ngspice's own figures in run.log, single runs of signoff sim clkgen with the 2 ns maximum step and the wire loads). Its nominal run of 21 µs takes 44 573 time points (2 120 per µs) and 115 s at tt. A first version of the bench with a 20 ns maximum step took 139, 142 and 128 CPU-s, and once the wire loads were added it stopped with "timestep too small" at ss_cold in the sign-off run; the bench now takes the 2 ns step of the loop runs. The clock generator alone with the same taps takes 1 310 time points and 1.3 CPU-s per µs at tt.

## Failures met

### Time-step collapse at the latch writes

With ngspice's default chgtol, runs of the clock generator stopped with "timestep too small" at a tap edge, naming the first node of the netlist. In a deck of the clock generator alone, with its taps driven by kit inverters on 5 ns ramps, six runs with different maximum steps all stopped. The window gates alone never stopped (9 runs), and one bit of the counter stopped 2 runs in 6. A copy of the kit's PSP model compiled with a check on its currents showed the Newton iterates of the latch nodes leaving the rails (3 V, then 190 V, then 10^8 V) within one step that held a tap's snap and the latch writes it clocked, and the run ended in NaN. With the gate tunnelling current switched off in a scratch copy of the model, the same six runs completed. The model has no Newton voltage limiting, the gate current grows steeply outside the rails, and ngspice starts each shorter retry from the last iterate, so one runaway step ends the run.

The project's fix, chgtol = 1e-16 C, keeps the logic nodes in the truncation-error control, so steps stay short across each edge. The bench sets it. With it, the ratioed latches ran 12 of 12 bench runs over the three corners and four maximum steps, and 6 of 6 in the harsh deck. A version with transmission-gate latches and clocked feedback, which never fight a keeper, needed 86 MOS and stopped once in each set, so the 72 MOS design was kept.

The taps still matter. With each tap driven by a kit inverter on a 10 ns ramp, the tt bench stopped at a TAPB fall even at chgtol 1e-16. The bench therefore drives each tap as a 0.5 ns ramp behind 2 kΩ. The ring's restorers will present the slow case in the loop, so you should expect the loop benches to meet this hazard at some tap edges.

### Chopper edge at the start of PH1

With a chopper write stack of 1 µm devices, the falling chopper output crossed half supply only 0.09 ns after PH1 at ff_hot (0.14 ns at tt). The stack devices were cut to 0.3 µm, which moves the crossing to 0.22 ns at ff_hot and keeps the gap at 2.5 ns or more.
