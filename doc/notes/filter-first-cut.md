# Filter and bias first cut

The first cut of the chopped telescopic filter met its CMFB phase margin (69 to 75° at the three corners) but not every budget. These failures were met on the way, each with its cause and fix.

| Failure | Cause | Fix |
|---|---|---|
| CMFB saturated, outputs stuck at 0.17 V | The Widlar tail came out at 0.71 µA because the reference runs in moderate inversion, more than four times what the CMFB diode could carry | Rt of two units, CMFB tails as scaled copies of the main tails, a cascoded mirror input |
| Output common mode about 40 mV low | Narrow rhigh loses 0.08 µm of width to the model's offsets, so a 0.5 µm resistor was 10 % high | Divider length 412 µm, and the CMFB tail and diode widths set in simulation |
| DC gain 55.6 dB | The lv NMOS gives gm·ro of only 20 to 40 at these drain voltages | Regulated NMOS cascodes with a booster whose source sits on the pair's source |
| DC gain 37 dB at ff_hot after the boosters | The booster's VGS fell to 20 mV and pushed the pair into triode | Booster and PMOS cascode biased from their own Widlar source, booster W/L of 0.5 |
| filter_ac failed to find its operating point at ss_cold | Two separate dividers fed the open-loop pair, and the 1 F holding capacitors broke the transient fallback | One shared divider, the load gate held from a quiet twin instance, and a power-up transient before the AC run |
| Power-down leakage at ff_hot | An lv NMOS at VGS = 0 leaks 7 nA/µm at minimum length and 14 to 46 nA/µm at 0.5 to 5 µm | Every power-down path is cut by an off PMOS; off NMOS are used only with negative VGS or in stacks |

Still open after the first cut (filter_ac and dev runs, schematic): the DC gain is 65.5 dB at ff_hot (limit 70 dB in the plan), Gm·Rs moves −28 % to +17 % over the corners and IBIAS ±20 %, so K/f does not stay within ±20 %, and the output common mode moves +34 mV at a ±200 mV swing at ss_cold. Co is 44 pF rather than 70 pF, because the pair reaches 3.3 µS rather than 5 µS within the current budget.
