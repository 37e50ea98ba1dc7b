# VCO

navset_vco is a plain current-starved ring of nine stages with cap_cmim loads. An amplifier forces VB across Rv (four rhigh units in one instance), so the centre current is VB/Rv and follows the bridge's 1/Rs. A degenerated pair with three rhigh units steers 0.3 of the centre current either way on top of a fixed 0.7.

## Ring at the loop frequency

The ring runs at the loop frequency f, not at 2f, and four inverters on VDDD restore four of its nodes as taps for the clock generator. Each tap rises when its ring node falls, and the nine falling edges of a ring are exactly T/9 apart whatever the stages' rise and fall asymmetry, so the taps R0, R6, R8 and R7 give rising edges at 0, 3T/9, 4T/9 and 8T/9 (TAPA to TAPD). A ring's duty cycle departs from one half by only the stage asymmetry over 18, which keeps every tap's fall outside the windows it bounds. The stage loads were doubled to 8.4 µm squares (106 fF) to halve the frequency.

| Figure (bias and VCO alone, tt, 1.2 V, 27 °C, schematic) | Value |
|---|---|
| TAPA frequency at zero control, VB = VDDA/2 | 776 kHz, 1.038 of 1/(Rs·C) |
| At −0.1 V and +0.1 V of control | 678 and 878 kHz |
| Kv at zero control (loop_gain bench) | 1.31 /V |
| Tap rises, in units of T/9 | 3.00, 4.00 and 7.99 after TAPA |
| TAPA duty cycle | 0.496 |

Running the ring at f did not halve the time points per loop cycle. The ring's slow ramps, not its edges, set the step there, and the VCO and bias alone took about 1 100 time points per µs at either frequency with a 1 ns maximum step.

## Centre-current loop

The amplifier, the pass device and Rv form a loop that is compensated at the amplifier's output OUT by 1.6 pF of cap_cmim to VDDA behind 74 kΩ of rhigh (1 µm by 50 µm), whose zero sits near the pole of Rv at X. The vco_rv bench breaks the loop at the pass device's drain and gives at least 64.3° of phase margin (CI of 24a2fd7, schematic) over the three corners, each at its own point and at −40 and 125 °C with 1.08 and 1.32 V (row vco_rv_stability, at least 45°). The earlier values of 0.1 pF and 0.4 pF without the resistor oscillated or rang, and the note "VCO centre-current loop stability" gives their runs.

## Later: tracking

The first cut's free-running frequency did not track 1/(Rs·C) within ±10 % at ss_cold, because its mirrors were ratioed by width. The mirrors are now cascoded equal units and the stage loads 8.2 µm squares, and the cause, the fix and the figures are in the note "VCO tracking". The figures in the table above are the first cut's.
