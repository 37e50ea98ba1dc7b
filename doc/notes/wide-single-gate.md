# Wide single gates and the filter's gain at 125 °C

## Failure

The first drawing of navset_filter split each PMOS cascode (XMpc1, XMpc2, 48 µm by 3 µm) into eight fingers of 6 µm, as a layout must. LVS matched, but the extracted filter gave 71.1 dB of DC gain at tt and 125 °C and 61.8 dB at ss_cold and 125 °C, against 86.1 and 83.0 dB for the schematic and a row of 80 dB. The schematic with only ng=8 added to the two cascodes gave 70.8 dB, so the wiring was not the cause.

## Cause

The kit's PSP model carries much less current per µm in one wide gate than in the same width split into fingers. At tt, 125 °C, 0.45 V of gate drive and 3 µm of length, a PMOS single gate carried 354, 341, 263 and 66 nA per µm at 6, 16, 24 and 48 µm of width, and 48 µm in eight fingers 354 nA per µm (an operating point of each device alone). The schematic's 48 µm cascode therefore behaved like a device of about 9 µm, and the filter had been sized around that. Drawn as fingers, the cascodes' source-gate voltage fell by about 0.12 V, p1 and p2 dropped from 0.945 V to 0.824 V, and the cascodes were left near the edge of saturation at 125 °C. An lv NMOS of 20 µm by 1 µm shows the opposite trend, 20 % more current per µm in one gate than in four fingers. Every other device of the filter and the bridge is at most 16 µm wide, where a single gate and fingers agree within 6 %.

## Fix

The cascodes are 10 µm single gates, and the CMFB holds the outputs at 0.55·VDDA instead of 0.6·VDDA (XRv1 3 600 µm, XRv2 4 400 µm), which moves 54 mV of headroom at 1.08 V from the NMOS side to the PMOS loads and cascodes. The width was chosen from filter_ac at 125 °C (schematic, with the NMOS-only input chopper):

| XMpc width, output common mode | tt | ss_cold | ff_hot |
|---|---|---|---|
| 3 µm, 0.6·VDDA | 70.8 dB | 70.5 dB | 64.5 dB |
| 4 µm, 0.6·VDDA | 76.1 dB | 72.8 dB | 71.1 dB |
| 6 µm, 0.6·VDDA | 80.0 dB | 73.0 dB | 78.8 dB |
| 10 µm, 0.6·VDDA | 80.8 dB | 70.8 dB | 83.3 dB |
| 16 µm, 0.6·VDDA | 79.4 dB | 68.1 dB | 84.7 dB |
| 6 µm, 0.55·VDDA | 81.9 dB | 81.0 dB | 77.8 dB |
| 10 µm, 0.55·VDDA (the design) | 83.4 dB | 80.8 dB | 80.5 dB |

At −40 °C the gain is 98 to 101 dB at every corner. The margin at 125 °C is under 1 dB at ss_cold and ff_hot, so the gain row is close to its limit there. The VCO's steering pair sees the lower common mode; at ss_cold its free-running frequency at zero control moved from 0.963 to 0.964 of 1/(Rs·C) (vco_free, schematic).

Matched devices wider than about 16 µm must be drawn and simulated as fingers of the same width in the schematic, so that the model and the layout agree.
