# Switch leakage at node A

## Failure

The first bridge drawing used plain switches between node A and the switched plate, and between the plate and VSS. While a switch is open its NMOS sees VGS = 0, because the plate sits at 0 V (during PH1) or the source is VSS (during PH2). A DC sweep of single lv switches at ff, 1.32 V, 125 °C (schematic, one device at a time) gave 10 to 33 nA per µm of width at VGS = 0, nearly independent of length, and 0.9 to 1.5 nA for long PMOS devices. A transmission gate of useful on-resistance therefore drew about 35 nA on average from node A, against 0.66 µA of Rs current at that corner. That is a 5 % frequency error at 125 °C only, which breaks both the lock row and the loop error row.

## Cause

The lv devices have a low threshold at the fast, hot corner, and neither a longer channel nor the PMOS half of the gate removes the VGS = 0 leakage path.

## Fix

Both switches are T-switches. While a switch is open, its middle node is parked at the bridge head (TOP) by a weak PMOS, so the device on the node A side sees VGS = −VA and leaks femtoamperes. The outer device still leaks, but into the parked node, whose current comes from the supply. The bridge_dc bench at ff_hot now reports 0.0009 pA of average DC current out of node A (schematic), against a budget of 80 pA.

The parked middle node of the charge-sharing switch is dumped into node A at every PH2, which is a charge of about C_mid·VDDA/2 per cycle. It scales with the supply like the signal charge, so it shows as a small constant offset of f·Rs·C rather than as supply sensitivity.

## Later: the figure above was wrong

The 0.0009 pA above summed the switches' channel current alone. Summed over every terminal, gate tunnelling and junction leakage included, the same first cut drew −323 pA into node A at ff_hot, four times the 80 pA row. The bridge has since been rebuilt with NMOS switches only on node A and the sharing switch's middle node parked on a copy of VB. The cause, the fix and the present figures are in the note "Bridge balance and the sharing switch's park", under "Node A current without gate and junction leakage".
