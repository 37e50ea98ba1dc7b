# The filter's residual offset with mismatch

## Failure

The project row mismatch_offset_line holds the filter's residual offset after chopping, as its share of the loop error (f·Rs·C at 27 °C against the line through −40 and 125 °C), to ±30 ppm in each of 10 seeded mismatch samples at tt. In the clean-clone CI run of commit bd824be (filter_offset, schematic) the samples gave −39.3 to +30.6 ppm, two outside, and the offset itself spread with σ 61, 80 and 117 µV at −40, 27 and 125 °C, against +9.9, +11.9 and +18.7 µV without mismatch.

## Cause

Dev runs of filter_offset with 10 samples at tt, each in a copy of the project whose filter schematic gives one group of devices mm_ok=0 (no mismatch), so the other devices keep theirs. Dropping a group changes the random draws of the devices after it in the netlist, so the samples are compared by their spread, not one by one:

| Devices without mismatch | σ at −40, 27, 125 °C | Share of the loop error, 10 samples |
|---|---|---|
| none (CI of bd824be) | 61, 80, 117 µV | −39.3 to +30.6 ppm |
| input chopper XMs1n to XMs4n | 71, 90, 124 µV | −12.8 to +32.9 ppm |
| demodulators XMd1 to XMd4, XMe1 to XMe4 | 68, 86, 118 µV | −9.6 to +41.4 ppm |
| PMOS cascodes XMpc1, XMpc2 | 62, 81, 118 µV | −41.1 to +27.6 ppm |
| NMOS cascodes XMc1, XMc2 and their boosters XMg1, XMg2, XMgc1, XMgc2 | 16, 25, 46 µV | −26.0 to +20.8 ppm |
| lower booster devices XMg1, XMg2 alone | 32, 49, 89 µV | −25.7 to +32.3 ppm |

The NMOS cascodes and their boosters make about nine tenths of the offset's variance. They sit after the NMOS demodulator, which is at the cascode sources, so chopping does not remove their mismatch: a difference between the cascode sources c1 and c2 reaches the pair's drains through the demodulator and changes the pair's currents by (c1 − c2)/ro in both chopper phases with the same sign after demodulation, an input offset of (c1 − c2)/(gm·ro). The boosters' 0.8 µm by 12 µm lower devices, the smallest in that path, make about half of that variance on their own, and the pair's output resistance falls with temperature, which is why the spread grows from −40 to 125 °C. That is the spread of the offset itself, and the next section shows that the row's failures come mostly from elsewhere.

## What the row judges

The row judges the offset's curvature over temperature, its value at 27 °C against the line through −40 and 125 °C, not its size. Dev runs at tt without mismatch, each with a small fixed shift on one device and the three temperatures, show that the spread's main source is not the curvature's (schematic, filter_offset, signoff sim in a copy of the project):

| Shift | Offset change at −40, 27, 125 °C | Change of the line error |
|---|---|---|
| XMg1 gate +2 mV | +68.8, +83.7, +103.4 µV | −2.9 ppm |
| XMq1 +1 mV | +14.5, +17.7, +22.2 µV | −0.2 ppm |
| XMgc1 +2 mV | +5.5, +6.6, +8.6 µV | +0.6 ppm |
| XMc1, XM1, XMla, XMe1, XMs1n | at most 1 µV | at most 0.3 ppm |
| XMd1 gate +10 mV, about one σ | −0.8, −1.9, −6.7 µV | −4.3 ppm |

The boosters set the offset's spread, because the pair's gain against the cascode source voltage is only about 25, but the offset that they cause is nearly linear in temperature. The demodulator switches XMd1 to XMd4 make the largest curvature found: their on-resistance mismatch is not chopped, and its effect grows steeply at 125 °C. The nominal line error moved by 0.2 ppm when the same run used reltol 1e-5, so solver noise does not explain it.

## Fix

Three attempts, each with filter_offset at tt and 10 samples on the schematic:

| Attempt | Line error, 10 samples | Other rows | Outcome |
|---|---|---|---|
| Lower booster devices XMg1, XMg2 at four times the area (1.6 µm by 24 µm) | failed in 7 of 10 samples at −40 °C | | The booster loop oscillates at tt and −40 °C: in a 40 µs transient c1 swings from 0.24 to 0.50 V and vcn1 from 0.37 to 0.82 V at about 2.4 MHz, with ±400 nA at the output, and the larger device also takes 12 mV from the pair's VDS. Larger boosters would need compensation and would leave the curvature as it is. |
| Demodulator switches 2 µm by 0.25 µm instead of 1 µm by 0.13 µm | −29.6 to +23.0 ppm (σ 16.5 ppm), σ of the offset 61, 81, 116 µV | DC gain 80.53 dB at ff_hot and 125 °C, CMFB margin 72.2°, loop_gain 2.78 %, filter current unchanged | Taken. The same on-resistance with half the threshold spread. |
| Demodulator switches 4 µm by 0.13 µm | −29.4 to +22.6 ppm over samples 1 to 8 | | The same worst sample (8) as the 2 µm by 0.25 µm switch, so the switches' share is used up; stopped before samples 9 and 10. |

Moving the demodulator to the cascode drains was set aside by arithmetic: swapping the drain nodes (about 5 fF each) between VOP and VON at 80 to 93 kHz acts as about 1.1 GΩ across the output, where 80 dB at a Gm of 4 µS needs more than 2.4 GΩ, and filter_ac, which holds the chopper in one phase, would not show it. A second cascode that gave the demodulator a low-impedance node does not fit, because the NMOS cascode keeps only 0.11 V of VDS at ff_hot and 125 °C.

The 2 µm by 0.25 µm switches meet the row on the schematic with 0.4 ppm to spare, so the row is met only by a hair. Sample 8 sits near −29.5 ppm whatever the switch size, so another source drives it; the degeneration and load resistors, the PMOS cascodes and the input switches' length mismatch have not been tried yet. The extraction holds one more unequal term after the demodulator: CHOPB couples 2.96 fF into c1 where every other chopper line couples at most 0.84 fF into c1 or c2, because the routing script puts CHOPB's track beside c1's for about 15 µm; a shield track or another track order would remove it. The loop configuration judges the row on the extracted filter, whose devices draw other random values from the same seeds.

In the clean-clone CI run of commit 83a5d96, with these switches and the extracted filter, the 10 samples gave −31.4 to +18.7 ppm, so sample 3 misses ±30 ppm by 1.4 ppm and the row stays pending. The same seeds on the extraction of the earlier filter with 1 µm switches (dev run of filter_offset, 10 samples) gave −32.2 to +38.8 ppm with two samples outside, and the offset spread with σ 110, 137 and 187 µV at −40, 27 and 125 °C.
