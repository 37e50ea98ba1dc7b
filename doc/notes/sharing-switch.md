# Sharing switch on-resistance

## Failure

The plan holds the on-resistance of the charge-sharing path at or below 3 kΩ at ss, 1.08 V, −40 °C, so that its drift over temperature (0.116·Ron/Rs of f·Rs·C) stays within 60 ppm of the loop error. The two lv NMOS of the sharing T-switch (2 µm by 0.3 µm each) give 15.5 kΩ there (bridge_dc at ss_cold, schematic and extracted alike), and 5.2 kΩ at tt.

## Cause

The switch's gate sees VDDA and its channel sits at VA ≈ VDDA/2, so at ss_cold it has about 0.54 V of gate drive against a threshold near 0.45 V. A PMOS half would close the gap, but its well leaks into node A at 125 °C. Widening the NMOS runs into the node A leakage row: while C is shared, the switches' gate tunnelling current flows into node A, and it grows with gate area.

## Attempts

Every figure below is from bridge_dc (schematic), Ron at ss_cold and node A's average current at ff_hot, against 3 kΩ and 80 pA.

| Switch pair | Ron at ss_cold | Node A at ff_hot | Ron × current |
|---|---|---|---|
| lv NMOS 2 µm × 0.3 µm (the design) | 15 516 Ω | 63.9 pA | 991 kΩ·pA |
| lv NMOS 8 µm × 0.3 µm | 2 424 Ω | 292.6 pA | 709 kΩ·pA |
| lv NMOS 12 µm × 0.3 µm | 1 396 Ω | 451.2 pA | 630 kΩ·pA |
| lv NMOS 8 µm × 0.15 µm | 9 011 Ω | 65.5 pA | 591 kΩ·pA |
| lv NMOS 8 µm × 0.2 µm | 3 941 Ω | 145.5 pA | 573 kΩ·pA |
| lv NMOS 8 µm × 0.25 µm | 2 808 Ω | 221.7 pA | 622 kΩ·pA |
| lv NMOS 8 µm × 0.4 µm | 2 231 Ω | 422.6 pA | 943 kΩ·pA |
| lv NMOS 8 µm × 0.5 µm | 2 270 Ω | 542.9 pA | 1 232 kΩ·pA |
| hv NMOS 8 µm × 0.45 µm | 1.55 GΩ | 8.2 pA | |
| hv NMOS 20 µm × 0.45 µm | 0.70 GΩ | 8.2 pA | |

Shorter channels lose to the reverse short-channel effect, which raises the threshold, and longer ones to gate area. Both rows together need Ron × current at most 240 kΩ·pA, and the best lv pair gives 573. The hv NMOS has no tunnelling but does not turn on with VDDA/2 of drive at ss_cold.

## Outcome

The switch stays at 2 µm × 0.3 µm, which keeps node A within its row, and sharing_ron stands in signoff/pending as out of reach with these attempts, whose records are in doc/attempts. The effect the row guards, Ron's drift over temperature, is measured directly by the loop error on the whole loop (−233.5 ppm at ss_cold on the schematic, within ±300 ppm). A boosted gate would raise the tunnelling current exponentially with its oxide voltage at ff_hot, and a PMOS well on a buffered copy of VA needs an amplifier on node A; neither was tried.
