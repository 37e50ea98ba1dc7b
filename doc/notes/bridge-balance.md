# Bridge balance and the sharing switch's park

The bridge balances where the mean of VA − VB over whole loop cycles is zero. With ideal switches, Cf = 16C and the clock generator's windows (PH2 from 4T/9 to 8T/9 of the period after TAPA's rise), the exact periodic solve in navset/bridge.py gives f·Rs·C = 1.003688 at balance, against 1.000306 for ideal 50 % phases. Everything the transistors add (channel charge, junction charge, on-resistance, leakage) shows as the excess of the measured f·Rs·C over 1.003688. A constant excess is harmless. Its temperature curvature reaches the loop error row, and its change with supply reaches the supply row.

## Switches

Both switches of C are T-switches, and the bridge drives them from PH2 alone through a local sequence of four NOR gates. PH1 is not used. The sequence never lets node A see the discharge path, and it turns the node A side of the sharing switch on last and off first.

| Signal | High while | Drives |
|---|---|---|
| EMPTY | PH2 is low and PLATE_ON has fallen | discharge switch (XMS1A, XMS1B), both parks |
| PLATE_ON | PH2 is high and EMPTY has fallen, until SHARE_ON has fallen | plate side of the sharing switch (XMS2N) |
| SHARE_ON | PH2 is high and EMPTY has fallen | node A side of the sharing switch (XMS2A) |

C is therefore held empty through both gaps between the phases. While the sharing switch is open, its middle node is parked at PARK, a copy of VB from its own divider (R3 and R4, 0.44 µA at 1.2 V). The middle node of the discharge switch is parked at the bridge head while C is shared. Rs, R1 and R2 are one rhigh instance each (eight, four and four 358 µm units), because LVS merges series resistors and the model's mismatch and noise scale with area.

## Balance run

`navset.bridge.balance(conditions, name="balance", span=2e-3, cycles=8, reltol=1e-4)` runs the bridge with the real clock generator at two loop frequencies and returns a `Balance`. The deck text is bench/bridge_balance.sp. The near-lock benches call it to find where they start.

| Field | Meaning |
|---|---|
| frequency | Loop frequency at balance (Hz) |
| product | f·Rs·C at balance, with the kit's Rs and C at the run's conditions |
| va_start | VA at TAPA's rise in steady state at balance (V), where a near-lock run presets node A and Cf |
| vb | Mean VB (V) |
| rs, c | The kit's Rs and C of the bridge's own geometry, with VDDA/2 across Rs |
| ideal, ideal_measured_windows | Ideal f·Rs·C with the nominal windows and with the PH1 and PH2 windows measured at the clock generator's outputs |
| runs | Both runs: frequency, mean VA − VB and VA at TAPA's rise in steady state, VB, decay per cycle, CPU |

The four taps come from pulse sources whose ring-node ramps last 20 ns, through inverters sized like the VCO's restorers. The filter's input is two 60 fF cparasitic loads on VA and VB, which is the gate of its 4 µm × 4 µm input device at typical. A navset_filter instance would double the cost, and its open-loop outputs would rail. Each run starts from an operating point with node A held at its preset and lasts eight cycles. You do not have to wait for the node A pole (8.5 cycles): from the third cycle on, VA at TAPA's rise follows v[n+1] = a·v[n] + b, so two straight-line fits give the steady VA and the mean VA − VB there. The first run is at the ideal balance, and the second lies on the far side of the balance that the first points to, at least 0.2 % away. The balance is interpolated in 1/(1 + f·Rs·C), in which VA is nearly linear. The function raises if a run fails, if VA does not settle geometrically, or if the two runs do not bracket the balance on a line of about the head voltage's slope.

A check run at the interpolated balance (tt, 125 °C) gave a mean VA − VB of −0.03 µV, which is 0.1 ppm, and VA at TAPA's rise within 0.3 µV of the interpolated value. Estimates from six, eight, ten and twelve cycles agreed within 0.4 µV.

| Cost at tt, one thread | CPU |
|---|---|
| One run, eight cycles, with the clock generator | 29 to 31 s, 3.7 s a cycle |
| One run with the clock generator's phase gates only | 14 to 18 s, 2.0 to 2.3 s a cycle |
| One balance (two runs and the Rs and C operating point) | about 60 s |
| bridge_balance (five balances) | 347 s |

## Results

bridge_balance at tt, schematic, with the clock generator of this round:

| Conditions | f·Rs·C | Excess over 1.003688 | VA at TAPA's rise |
|---|---|---|---|
| −40 °C, 1.2 V | 1.002180 | −1502 ppm | 0.59953 V |
| 27 °C, 1.2 V | 1.002345 | −1338 ppm | 0.59862 V |
| 125 °C, 1.2 V | 1.002749 | −935 ppm | 0.59687 V |
| 27 °C, 1.08 V | 1.002352 | −1331 ppm | 0.53841 V |
| 27 °C, 1.32 V | 1.002397 | −1286 ppm | 0.65878 V |

The deviation at 27 °C from the line through −40 and 125 °C is −66 ppm, and the frequency changes by +45 ppm from 1.08 to 1.32 V. The PH2 window measured at the clock generator moves the ideal value by at most 2 ppm.

bridge_dc, schematic:

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| DC current out of node A, each phase held | −5.4 pA | −0.41 pA | −63.9 pA | 80 pA at ff_hot |
| DC current out of node B, each phase held | 0.046 pA | 0.0037 pA | 0.85 pA | 80 pA at ff_hot |
| Sharing path on-resistance at VA = VDDA/2 | 5.2 kΩ | 15.5 kΩ | 3.9 kΩ | 3 kΩ at ss_cold |

The node A figure is now the sum of every terminal current into node A, the middle node and the plate, so gate tunnelling and junction leakage count. At ff_hot it is mostly the tunnelling current of the two sharing switches' gates while they are on. The power-down current of the bridge alone at ff_hot is 37 nA, against 24 nA for the first cut (a bridge-only transient, schematic).

## Park decision

The park was judged against 100 ppm of loop error for junction charge and 200 ppm of the supply row. The sharing switch's middle node is parked on its own copy of VB. The table shows the variants, each balanced with navset.bridge.balance at tt with the clock generator's phase gates only (its chopper counter stopped the time step too often), schematic.

| Variant | Excess at 27 °C | Line deviation at 27 °C | 1.08 to 1.32 V | Node A at ff_hot |
|---|---|---|---|---|
| First cut: PH1 discharge, park at the head, transmission gate | −57 ppm | −2725 ppm | −436 ppm | −323 pA |
| C held empty through the gaps, park at the head | +4081 ppm | −103 ppm | −98 ppm | −190 pA |
| C held empty, park on the copy of VB, one gate signal | −2003 ppm | −45 ppm | −199 ppm | −64 pA |
| C held empty, park on the copy of VB, sequenced (kept) | −1339 ppm | −66 ppm | +44 ppm | −64 pA |

The park at the head returns about 6 000 ppm of charge at every PH2, and its off PMOS leaks 275 pA into node A at ff_hot while C is shared, so it fails the node A row whatever its curvature. On the copy of VB, the middle node sits within the divider's droop of VA and returns almost no charge. The supply change of the single-signal version came mostly from the plate-side switch's channel charge, which the sequence keeps off node A.

The same comparison at the other corners, with the temperature points at the corner's supply:

| Kept design | Line deviation at 27 °C | 1.08 to 1.32 V at 27 °C |
|---|---|---|
| tt, 1.2 V | −66 ppm | +44 ppm |
| ss_cold, 1.08 V | −74 ppm | −123 ppm |
| ff_hot, 1.32 V | −106 ppm | +159 ppm |

Note that these deviations hold every bridge term at once (channel charge, junction charge, on-resistance and leakage), whose loop error budgets add up to 220 ppm. At ff_hot the bridge alone uses 106 ppm of the ±300 ppm row.

## Resistor chains

At tt the merged Rs reads 1.333976 MΩ against 1.334349 MΩ for eight units in series, 280 ppm less, because the merged instance has two end contacts instead of sixteen. VB/TOP is 0.4999995 in both. At balance (27 °C, 1.2 V) f·Rs·C with each version's own Rs differs by 19 ppm, from the end capacitance that the merged instance lumps on node A. The schematic loop therefore runs about 300 ppm faster than the layout will, a constant that the trim removes. Merging saves 0.2 CPU-s per cycle in the balance run.

## Failures met

### Plate floating at 0 V in the gap after PH1

The first cut emptied C in PH1 only. With this round's clock generator the plate then floats at 0 V for T/9 before PH2, beside two switches whose gate and source are both at 0 V. At tt and 125 °C their leakage charged the plate by several mV, which moved f·Rs·C by +7 000 ppm at 125 °C and gave a line deviation of −2 725 ppm. The fix holds C empty whenever PH2 is low, through a local break-before-make sequence from PH2, so the plate's neighbours sit at 0 V too.

### Node A current without gate and junction leakage

bridge_dc summed the channel current alone and reported 0.0009 pA. Summed over every terminal, the first cut drew −323 pA into node A at ff_hot: 543 pA from the PMOS half of the transmission gate and the head park (their n-wells and the park's off current), and 147 pA of gate tunnelling. The kit's PMOS reports its terminal currents with the opposite sign to the NMOS, which you must allow for when you sum them. The fix removes every PMOS from node A, parks the middle node with an NMOS near VA, and sums terminal currents in bridge_dc.

### uic and the rhigh model's inner nodes

A run started with uic began with node A 14 mV below its preset and node B at 0.09 V. The r3_cmc model keeps its end capacitance (about 0.39 pF on node A for the merged Rs) behind inner nodes that uic starts at 0 V, where an .ic on the outer node does not reach. The balance run starts from an operating point with node A held by .ic instead, with the rails at full voltage from the start. Near-lock runs that start with uic meet the same problem.

### Time step collapse

Runs with the clock generator stopped with "timestep too small" at an ordinary tap edge, at reltol 1e-5 in most runs and at 1e-6 in about one run in five, with the failing node reported as vdda, vddd or pd. The cause and its fix are in the note on time-step collapse at the clock generator: the run steps across a tap restorer's edge and the latches it clocks, and the Newton iteration of the kit's MOS model runs away. With chgtol = 1e-16 C and a 2 ns maximum step the balance runs complete, and the repeats with a shorter step that the first version of the balance run made are gone.

### Supply change of the channel charge

With one gate signal for both sides of the sharing switch, the plate-side switch's channel charge was drawn from node A at turn-on and never returned, and its share grew with the supply: −347 ppm from 1.08 to 1.32 V at ss_cold. The sequence turns the plate side on first and off last, which gave −123 ppm at ss_cold and +44 ppm at tt.
