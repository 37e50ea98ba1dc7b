# Near-lock start and the lock offset at 125 °C

## Failure

The plan asks every near-lock run to start with its first chopper period within 100 ppm of its final frequency. In the first whole sign-off run with every loop bench (schematic, `signoff run signoff/navset.toml` in the working tree on 2026-12-21, before the clean-clone CI run), 7 of the 25 near-lock runs started further away than that. All of them but one are at 125 °C at the tt or ss corner.

| Bench | Corner | Run | Final against the start target | First chopper period against the final | Loop cycles | Loop CPU |
|---|---|---|---|---|---|---|
| lock | ff_hot | − | −166 ppm | +163 ppm | 33 | 222 s |
| loop_temp | tt | 125 °C | +264 ppm | −235 ppm | 81 | 679 s |
| loop_temp | ss_cold | 125 °C | +438 ppm | −396 ppm | 89 | 747 s |
| supply | tt, 125 °C | 1.08 V | +309 ppm | −282 ppm | 81 | 704 s |
| supply | tt, 125 °C | 1.32 V | +222 ppm | −197 ppm | 73 | 653 s |
| supply | ss_cold, 125 °C | 1.08 V | +438 ppm | −396 ppm | 89 | 881 s |
| supply | ss_cold, 125 °C | 1.32 V | +331 ppm | −289 ppm | 73 | 732 s |

The other 18 runs started 9 to 74 ppm from their final frequency. The lock run at ff_hot stops at the 50 ppm threshold after 33 cycles, before its frequency has come to rest, so its two figures compare the start with a final that is still moving. The loop_temp run at the same conditions (ff, 1.32 V, 125 °C) found −42 and +39 ppm.

## Cause

The start target is the bridge-alone balance (navset/bridge.py), which loads VA and VB with a 60 fF stand-in for the filter's input. The trial periods set the VCO's control so that the loop runs at that frequency. At 27 °C and −40 °C the whole loop then locks within 60 ppm of that balance. At 125 °C at the tt and ss corners it locks 220 to 440 ppm above it, and the start misses by that much. Something the filter adds at 125 °C (its input chopper's switches on VA and VB, or its input devices' gate current) moves the loop's lock point away from the bridge's own balance. The cause is not isolated yet. It also shows in the loop error: at tt the run at 125 °C reads f·Rs·C = 1.003012 against 1.002749 for the bridge alone at balance (bridge_balance), and loop_temp gives −234 ppm against −67 ppm for the bridge alone.

## Fix

Not fixed in this round. Every near-lock bench prints start_ppm (the final against the start target) and first_ppm, and signoff/pending lists the miss as near_lock_start. The runs still settle within 100 loop cycles. Two ways forward are open: predict the offset from the filter's output drift over a whole chopper period of the trial run, or find and remove the filter's contribution at 125 °C, which would also take that share out of the loop error.
