# VCO centre-current loop stability

The loop that forces VB across Rv in navset_vco runs through the amplifier XMA1/XMA2 with its mirror load, the output node OUT, the pass device XMPASS and node X, where Rv and XMA1's gate sit. It is compensated at OUT.

## First failure: oscillation at −40 °C

The first cut had 0.1 pF of cap_cmim at OUT. Near-lock runs at tt and −40 °C jittered by ±1 % from cycle to cycle and never settled, and the bias and VCO alone at zero control showed X alternating from one ring cycle to the next with growing amplitude after about 15 µs. With 0.4 pF at OUT the same 30 µs run held every period within 0.01 ns, and that value stayed in the design without a stability bench.

## Second failure: 6 to 24° of phase margin

The vco_rv bench breaks the loop at the pass device's drain and combines a series voltage injection and a shunt current injection (Middlebrook's method) into the loop gain. It runs the bias and the VCO from a 1 µA reference with PD low, VB through 333 kΩ with 50 fF, and VOP = VON = 0.55·VDDA through 100 kΩ each. With 0.4 pF at OUT it printed the following margins (dev runs of vco_rv at each corner, schematic).

| Point | tt | ss_cold | ff_hot |
|---|---|---|---|
| The corner's own temperature and supply | 12.2° at 2.9 MHz | 9.7° at 2.4 MHz | 20.3° at 3.1 MHz |
| −40 °C, 1.08 V | 9.0° | 9.7° | 8.8° |
| −40 °C, 1.32 V | 6.4° | 7.1° | 6.2° at 4.2 MHz |
| 125 °C, 1.08 V | 21.9° | 21.4° | 23.9° |
| 125 °C, 1.32 V | 18.5° | 17.9° | 20.3° |

A 10 mV step of VB through 333 kΩ made X overshoot by 66 % at tt, 1.2 V, 27 °C and by 76 % at tt, 1.32 V, −40 °C (transient of the bias and the running VCO, scratch decks outside the project, not kept). Every transient bench still passed, because a loop with a few degrees of margin does not oscillate in a noiseless run, and vco_free's period spread only catches a sustained oscillation.

## Cause

Rv is 665 kΩ of rhigh (3 µm by 1432 µm) with its distributed capacitance, and its pole at X was not far enough above the pole at OUT, so the loop crossed over at 2.4 to 4.2 MHz with nearly 180° of phase shift. A larger capacitor alone helps little, because it must push the crossover below the pole at X: 3.2 pF at OUT gave only 31.6° at worst.

## Fix

A resistor in series with the compensation capacitor adds a zero near the pole at X. XCOUT is now 1.6 pF (a 32.7 µm square) to VDDA, behind XRZ, 1 µm by 50 µm of rhigh (74 kΩ at tt and 27 °C), so the zero sits near 1.3 MHz. A scan over the same 15 points (scratch copies of the vco_rv decks, schematic) gave these lowest margins.

| Rz (rhigh 1 µm wide) | Cc | Lowest margin |
|---|---|---|
| none | 0.4 pF | 6.2° |
| none | 3.2 pF | 31.6° |
| 72 µm | 1.0 pF | 54.3° |
| 50 µm | 1.3 pF | 58.6° |
| 40 µm | 1.6 pF | 61.8° |
| 50 µm | 1.6 pF | 64.3° |
| 72 µm | 1.6 pF | 60.1° |
| 100 µm | 1.6 pF | 47.8° |
| 50 µm | 1.9 pF | 68.4° |

A longer Rz loses margin, because OUT's own capacitance (the gates of the pass device and its copy) behind Rz makes a pole that moves into the crossover. The worst point is at 1.32 V and −40 °C in every corner, where the crossover is highest.

With the fix, vco_rv gives 66.2°, 67.8° and 64.3° at tt, ss_cold and ff_hot (lowest over each corner's points, dev runs and the CI run of 24a2fd7, schematic), and five mismatch samples at tt give 64.8° to 66.3°. The same VB step now overshoots by 4 % at both points. vco_free at tt is unchanged (free_ratio 0.994 to 1.036, period spread at most 19 ppm, dev run).

In the clean-clone CI run of 24a2fd7 every row that held before the change still holds on the extracted bridge and filter: free_ratio 0.964 to 1.051 (vco_tracking), K/(f/16) within 16.1 % (loop_gain_spread), wake-up in at most 117.3 µs, loop error −47.9 to +17.9 ppm and supply sensitivity at most 292.9 ppm.
