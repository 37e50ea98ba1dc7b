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

## Rv loop oscillation at −40 °C

Near-lock runs at tt and −40 °C jittered by ±1 % from cycle to cycle and never settled. The bias and VCO alone at zero control showed why: after about 15 µs, X and the other nodes of the centre-current amplifier's loop began to alternate from one ring cycle to the next with growing amplitude, so the loop around the amplifier, the pass device and Rv had too little phase margin there. Its dominant pole was 0.1 pF of cap_cmim at the amplifier's output. With 0.4 pF (XCOUT, a 16.3 µm square) the same 30 µs run holds every period within 0.01 ns. The loop has no stability bench of its own yet, and it stands in the pending list.

## Later: tracking

The first cut's free-running frequency did not track 1/(Rs·C) within ±10 % at ss_cold, because its mirrors were ratioed by width. The mirrors are now cascoded equal units and the stage loads 8.2 µm squares, and the cause, the fix and the figures are in the note "VCO tracking". The figures in the table above are the first cut's.
