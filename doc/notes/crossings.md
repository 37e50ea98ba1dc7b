# Crossings

The three sign-off corners pair slow transistors with slow passives at the low supply and cold, and fast with fast at the high supply and hot. The crossings below pair them the other way, once, outside CI. Each block's shortest bench ran with `signoff sim signoff/crossings.toml BENCH --corner NAME` on the schematic of commit 248c876 (the first-cut CMOS input chopper in the filter, the bridge before its layout).

| Crossing | Transistors | Supply | Temperature | rhigh and cmim |
|---|---|---|---|---|
| ss_cold_typ | ss | 1.08 V | −40 °C | typical |
| ff_hot_low | ff | 1.08 V | 125 °C | bcs |
| ff_wcs_hot | ff | 1.32 V | 125 °C | wcs |
| ss_bcs_cold | ss | 1.08 V | −40 °C | bcs |

## Results

| Figure (row limit) | ss_cold_typ | ff_hot_low | ff_wcs_hot | ss_bcs_cold |
|---|---|---|---|---|
| Power-down VDDA current (1 µA) | 0.007 µA | 0.271 µA | 0.296 µA | 0.006 µA |
| Node A current (80 pA) | 0.41 pA | 21.9 pA | 63.8 pA | 0.41 pA |
| Node B current (80 pA) | 0.004 pA | 0.56 pA | 0.85 pA | 0.004 pA |
| Sharing path Ron (3 kΩ, out of reach) | 15.5 kΩ | 5.6 kΩ | 3.9 kΩ | 15.5 kΩ |
| Filter DC gain (80 dB) | 98.4 dB | **75.6 dB** | 85.1 dB | 92.8 dB |
| CMFB phase margin (60°) | 82.0° | 73.1° | 79.8° | 77.9° |
| Filter input noise | 96.8 nV/√Hz | 89.8 nV/√Hz | 105.1 nV/√Hz | 88.9 nV/√Hz |
| Filter current | 0.87 µA | 2.99 µA | 1.85 µA | 1.19 µA |
| Chopper gap (1 ns) | 3.26 ns | 3.24 ns | 2.74 ns | 3.11 ns |
| Non-overlap (1 ns) | 74.8 ns | 74.9 ns | 74.9 ns | 74.9 ns |
| Gm·Rs | 5.49 | 4.63 | 5.24 | 5.40 |
| Kv | 1.47 /V | 1.17 /V | 1.13 /V | 1.46 /V |
| K/(f/16), worst deviation over IBIAS ±20 % (20 %) | 4.8 % | **31.6 %** | 9.3 % | 2.4 % |
| Loop phase margin from the loop-gain arithmetic | 61.8° | 69.5° | 64.1° | 62.3° |

Every block works at every crossing. Two figures miss the limits that the sign-off corners hold, both at ff_hot_low, fast and hot at the low supply.

## Filter gain at ff_hot_low

The filter's DC gain falls to 75.6 dB. At 125 °C the fast devices need less gate drive but leak more through the output cascodes, and at 1.08 V the PMOS cascodes and loads are left with less headroom than at ff_hot's 1.32 V, so the output resistance falls. At 75.6 dB a control of ±0.1 V moves the lock by about 55 ppm instead of 33, which stays inside the loop error budget's 35 ppm only at the centre of the control range. The filter has since been rebuilt (NMOS-only input chopper, single-gate 10 µm cascodes, outputs at 0.55·VDDA, the note "Wide single gates and the filter's gain at 125 °C"). The same crossing on the extracted filter of commit b9dfb0f gives 73.6 dB, so the miss stands. It is not mended in this round and stands in signoff/pending as crossing_ff_hot_low.

## Loop gain at ff_hot_low

Gm·Rs falls to 4.63 and Kv to 1.17 /V, and VDDA/4 is 10 % lower than at 1.32 V, so K/(f/16) is 0.69 and the loop is 31 % slower than nominal. The phase margin rises to 69.5°, so the loop is stable, but wake-up at this crossing would take about 30 % more loop cycles than at ff_hot. With the rebuilt filter and VCO (extracted filter, commit b9dfb0f) Gm·Rs is 4.49, Kv 1.25 /V and the deviation 29.2 %, at 68.8° of margin. It stands in signoff/pending with the filter gain.
