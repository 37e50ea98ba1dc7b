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

The start target is the bridge-alone balance (navset/bridge.py), which loads VA and VB with a 60 fF stand-in for the filter's input. At 27 °C and −40 °C the whole loop locked within 60 ppm of that balance, and at 125 °C at the tt and ss corners 220 to 440 ppm above it. The filter_offset bench, which drives the filter from the bridge's own DC source impedances (667 kΩ on VA, 333 kΩ on VB) with the chopper running, showed why. At tt and 125 °C the filter's input settled at VA − VB = −100.1 µV, against +8.4 µV at −40 °C and +15.0 µV at 27 °C (schematic, no mismatch). With both sources at a few ohms the same run gave +0.6 µV, so the offset came from DC current that the filter's inputs drew, not from the chopper's charge. An operating point at 125 °C showed 392 pA flowing into each of VA and VB, almost all of it from the n-wells of the input chopper's four PMOS switches, which sit at VDDA and leak about 100 pA into each p+ diffusion at 125 °C. Both inputs take the same current, but node A's source impedance is twice node B's, so VA ends 130 µV below VB. That is 330 ppm of f·Rs·C, and it also made up −169 ppm of the loop error at tt (its share of the line through −40 and 125 °C).

## Fix

The input chopper is NMOS only, 2 µm by 0.13 µm a switch. NMOS diffusions leak into the substrate at about 1 pA at 125 °C. filter_offset at tt now gives +10.1, +12.1 and +19.0 µV at −40, 27 and 125 °C, so the filter's residual offset moves the lock by at most 63 ppm from the bridge alone, and its share of the loop error is +5.5 ppm. The input noise at ss_cold is 101.4 nV/√Hz against 104.3 nV/√Hz with the CMOS switches (filter_ac, schematic). Two other fixes were run at tt and set aside:

| Input chopper | Offset at −40, 27, 125 °C | Share of the loop error | Why not |
|---|---|---|---|
| CMOS, 1.6 µm each (first cut) | +8.4, +15.0, −100.1 µV | −169 ppm | well leakage |
| CMOS with two PMOS replicas on VB | +8.2, +14.6, +32.2 µV | +11.2 ppm | cancels only as well as the replica leakage matches |
| NMOS, 4 µm | +18.8, +24.3, +42.2 µV | +13.3 ppm | twice the channel charge of the 2 µm switch |
| NMOS, 2 µm (the design) | +10.1, +12.1, +19.0 µV | +5.5 ppm | |

A whole-loop loop_temp run at tt with the 4 µm NMOS chopper started its 125 °C run 35 ppm from the final frequency where the CMOS chopper had started 235 ppm away; it was stopped once the filter_offset runs had chosen the 2 µm switch.

## Later: the loop on the extracted blocks

With the bridge and the filter both extracted, dev runs of lock at tt, loop_temp at ff_hot and supply at ss_cold (this round's shared near-lock runs, KLU) started 155 to 797 ppm from their final frequency, and the final frequency went on moving for 40 to 60 loop cycles (lock at tt: first chopper period 162 ppm from the running final after 25 cycles, 386 ppm after 81). The extracted loop at tt locked at f·Rs·C 0.99479 against 1.00430 on the schematics; most of that 0.95 % is the 9.9 fF of wiring on the bridge's switched plate, which adds to C, and which the bridge-alone balance also holds. The start procedure aims at that balance, and the extracted loop's lock lay 428 ppm below it (start_ppm), against 40 ppm in the same dev run on the schematics. Two dev runs on the extracted blocks narrow it down (signoff sim at tt with a scratch configuration under build/, not kept, that includes signoff/navset.toml and adds the two layouts and KLU). The bridge-alone balance on the extracted bridge gives f·Rs·C 0.99522 at 27 °C, 430 ppm above the extracted loop's 0.99479, so the start procedure aimed where it should. filter_offset on the extracted filter gives +28.8, +31.2 and +40.1 µV at −40, 27 and 125 °C against +9.9, +11.9 and +18.7 µV on the schematic; at the 2.5 to 3.3 ppm per µV found above, the static offset accounts for 80 to 100 ppm of the 430 (and for 30 to 40 ppm on the schematic). The other 330 to 350 ppm arise only with the extracted filter in the running loop, where its chopper and input wiring act on node A cycle by cycle, which neither the balance bench (a 60 fF stand-in for the filter's input) nor filter_offset (ideal DC sources) holds. That is not isolated yet, and the next section narrows it with the filter in the bridge run.

## The extracted loop's lock against the bridge-alone balance

Dev runs of this round with the bent resistors (signoff sim, extracted bridge and filter) gave these final frequencies against the bridge-alone balance that the start aims at:

| Conditions | Bridge-alone balance | Loaded balance | Loop lock | Lock against the bridge alone |
|---|---|---|---|---|
| tt, 1.2 V, 27 °C | 744 178 Hz | 743 990 Hz | 743 805 Hz | −501 ppm |
| ff, 1.32 V, −40 °C | 946 545 Hz | 946 341 Hz | 946 076 Hz | −496 ppm |
| ff, 1.32 V, 27 °C | 1 101 285 Hz | 1 101 121 Hz | 1 100 668 Hz | −560 ppm |
| ff, 1.32 V, 125 °C | 1 385 738 Hz | 1 385 537 Hz | 1 384 453 Hz | −928 ppm |

The loaded balance comes from a third bridge run at the bridge-alone balance, with the bias and the filter in place of the 60 fF stand-in and the filter's outputs held at one voltage (24 loop cycles, the first 8 skipped). It moves the balance by −145 to −253 ppm, where on the schematics at tt the same bench put the balance 17 ppm above the loop's lock, against 90 ppm for the bridge alone. On the extraction it accounts for a third to a fifth of the offset, so the rest arises with the VCO and its real clock edges in the loop and is not isolated. The loaded run cost 240 CPU-s and saved about 11 loop cycles (about 170 CPU-s) at tt, so the benches do not make it.

A second attempt took the lock from the first trial instead: the first trial ran two chopper periods, and the start aimed where their two averages head on a geometric approach with half of the remaining error taken each chopper period (dev run of lock at tt). It failed because the loop hardly moves in its first two chopper periods. Node A starts at its steady value for the balance, and it follows a frequency error only through its own pole of about 16 loop cycles, so the two averages of that trial were 743 601 and 743 602 Hz while the loop settled at 743 805 Hz. The start stays at the bridge-alone balance, so the extracted near-lock runs start about 500 to 930 ppm above their final frequency, and the settle rule's minimum alone then asks for 60 to 71 loop cycles (pending as near_lock_start).

Two dev runs of lock at tt, each with one drawn block extracted and the other on its schematic (signoff sim with scratch configurations under build/, not kept), show which block moves the lock. With the extracted bridge and the schematic filter the loop locked 116.7 ppm below the balance of the extracted bridge alone and took 41 loop cycles. With the schematic bridge and the extracted filter it locked 381.9 ppm below the schematic bridge's balance and took 57. On the schematics of both the offset was 90 ppm (CI of bd824be), and with both extracted 472.9 ppm (CI of 83a5d96). The extracted filter therefore adds about 300 ppm. The bridge run loaded by the filter with its outputs held accounts for only part of it: at tt it moved the balance by 253 ppm with both blocks extracted and by 72 ppm on the schematics, where the loop locked 90 ppm below the balance. The loop differs from that run in the filter's outputs, which move with the control and its ripple, and in clock edges from the VCO, so those are where the search goes next, together with the unequal 2.96 fF from CHOPB into c1 that the extracted filter holds after its demodulator (the note "The filter's residual offset with mismatch"). A third dev run, the same as the one with the extracted filter but with the CHOPB to c1 coupling set to the 0.83 fF of its mirror CHOP to c2 (the extracted netlist edited under build/ and given to a scratch configuration as the cell's extraction), locked 369.6 ppm below the balance against 381.9 ppm, so that coupling accounts for about 12 ppm of the offset and is not its main cause.
