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

The NMOS cascodes and their boosters make about nine tenths of the offset's variance. They sit after the NMOS demodulator, which is at the cascode sources, so chopping does not remove their mismatch: a difference between the cascode sources c1 and c2 reaches the pair's drains through the demodulator and changes the pair's currents by (c1 − c2)/ro in both chopper phases with the same sign after demodulation, an input offset of (c1 − c2)/(gm·ro). The boosters' 0.8 µm by 12 µm lower devices, the smallest in that path, make about half of that variance on their own, and the pair's output resistance falls with temperature, which is why the spread grows from −40 to 125 °C.

## Fix

Not made yet. A first dev try gave the lower booster devices four times the area at the same W/L (1.6 µm by 24 µm): filter_offset then failed in 7 of 10 samples at −40 °C, where the filter's output current moved the wrong way for a 100 µV input step (−0.058 nA in sample 1), so the boosters do not simply take larger devices. The candidates are larger booster devices with their loop checked again (the offset falls with the square root of their area), or moving the NMOS demodulator so that the cascodes and boosters are inside the chopper. Either changes the drawn filter, which must then pass DRC, LVS and filter_dc_gain again. The row stays pending.
