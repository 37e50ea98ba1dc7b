# Loop filter

The loop filter is a chopped, fully differential telescopic OTA that integrates VA − VB into Co. An NMOS pair with an rhigh degeneration resistor Rd between its sources drives NMOS cascodes, PMOS cascodes and degenerated PMOS loads. The input chopper swaps VA and VB, and the demodulators sit at the cascode sources. A continuous-time CMFB holds VOP and VON at 0.55·VDDA, the VCO's input level (0.6·VDDA in the first cut; the note "Wide single gates and the filter's gain at 125 °C" says why it moved).

## How Gm follows 1/Rs

The loop integrator gain is K = Gm·(VDDA/4)·Kv/Ceff, and the loop frequency is f = 1/(Rs·C). Kv·VDDA is set by an rhigh ratio in the VCO and Ceff/C by a count of cap_cmim units, so the filter has to hold Gm·Rs constant. Rd is rhigh, and the pair's tail current comes from a two-stage Widlar chain:

1. XMa, a Widlar output on the IBIAS pin reference, sets about 40 nA in XRa.
2. That current is copied into XMnr, a long NMOS in strong inversion, on which the tail XMt is a second Widlar stage with XRt.

The second stage sees a reference current that already follows UT/R, so the tail current follows UT/R closely and moves with IBIAS by only ±2 %. The tail runs at the pair's current density. Where the pair drifts into moderate inversion (ff and 125 °C), XMnr's strong inversion raises the tail current by about as much as the pair's gm/I falls. XMnr is 75 µm long. At 90 µm the whole Gm·Rs spread sat 0.5 % lower and reached −10.3 % at ff_hot with IBIAS at 0.8 µA, partly because gate leakage on nref (about 15 pA/µm² at ff and 125 °C) takes a few percent of XMnr's current there.

## Headroom above the outputs

At ss, 1.08 V and 125 °C only 0.42 V is left between the outputs and VDDA, and the loads and the PMOS cascodes need about 0.15 V and 0.14 V of it to saturate. The gain depends on how the rest is shared, so the cascode gate vcp is tied to the loads rather than to a fixed bias:

- XMsp pushes a copy of the first Widlar current (20 nA at typical) into the load gate node, and XMsn draws the same current out through XRsh, so vcp sits a drop below the load gates. The drop is a Widlar current times an rhigh, so it rises with temperature and hardly follows the resistor corner (0.21 V at ss_cold, 0.22 V at tt, 0.27 V at ss and 125 °C).
- Because vcp follows the loads' own gate voltage, the loads keep 20 to 65 mV above their saturation voltage at every corner and temperature, and the cascodes get the rest.
- The loads are W/L 4 (16 µm by 4 µm), near weak inversion, so their saturation voltage stays low at 125 °C.
- Each load has an rhigh in its source (XRla, XRlb, 56 kΩ, 30 mV at typical). With gm·R near 0.6 it takes about half of the loads' noise power and raises their output resistance, at the cost of the drop.
- The PMOS cascodes are single 10 µm by 3 µm gates, long for their gm/gds close to the edge of saturation (48 µm in the first cut, which the model did not carry as drawn; see the note "Wide single gates and the filter's gain at 125 °C").

## Other parts

| Part | Devices | Note |
|---|---|---|
| NMOS cascode boosters | XMg, XMgc, XMh, XMbs, XMq | Self-cascoded NMOS boosters with their source on bs, a follower of the pair's common source node sm |
| PMOS cascodes | XMpc1, XMpc2 | Each in its own n-well tied to its source |
| Cascode gate | XMsp, XRsh, XMsn | vcp a fixed-current drop below the load gates |
| CMFB | XMca, XMcb, XMcr, XMct, XRct | Tail is a Widlar copy of the pair's tail with its own resistor |
| CMFB mirror input | XMdl, XRdl | 1/20 of the loads, with the same source drop; 3.35 µm by 16 µm so that the ratio holds within 5 % |
| CMFB feedforward | XCf1, XCf2 | 0.5 pF from each output to vlg, above the pole of the load gates |
| Common-mode reference | XMhd, XRv1, XRv2 | vref = 0.55·VDDA, 50 nA |
| Preset | XMpp | PMOS only, 64 kΩ at ss_cold, outputs equal within a few µs |
| Power-down | XMkc and the PD header | pref to VDDA turns the PMOS mirrors off, and IBF low turns every NMOS mirror off |

The first cut's input chopper was CMOS, 1.6 µm a switch. At 0.8 µm they made 48 % of the noise power at ss_cold, where VA and VB sit at VDDA/2 and both halves are weak. The net charge that a switch pair injects into a 16 pF node is about 0.5 fC per edge at 1.6 µm (0.24 fC at 0.8 µm, tt).

The block holds 51 MOS and 11 rhigh instances.

## Co

Co is sized for K = f/16 at typical with Kv = 1.3 /V:

Ceff = Co + (Cm + Cf)/2 = 16·Gm·Rs·C·(VDDA/4)·Kv = 33.4 pF at Gm·Rs = 5.36.

Co is 32 units of the bridge's 1 pF cap_cmim unit between VOP and VON. Each output has 3 more units to VSS for the CMFB, and the two feedforward capacitors add 0.25 pF, so Ceff is 33.75 pF. When Kv is measured, you resize Co by whole units: one unit moves K by 3 %.

## Results

filter_ac, schematic, IBIAS 1.0 µA unless noted. gm_rs is Gm times the kit's Rs (an rhigh of the bridge's Rs geometry in the deck), at IBIAS 0.8, 1.0 and 1.2 µA. The noise is the input-referred density at 100 kHz from .noise with the chopper held in one phase. The common-mode error is (VOP + VON)/2 − 0.6·VDDA (output_cm_error_mv).

| Corner | Temperature | DC gain | Gm | Gm·Rs at 0.8 / 1.0 / 1.2 µA | CMFB margin | Current | Noise | CM error |
|---|---|---|---|---|---|---|---|---|
| tt | 27 °C | 95.7 dB | 4.02 µS | 5.26 / 5.36 / 5.44 | 80.1° at 160 kHz | 1.37 µA | 89.6 nV/√Hz | −1.8 mV |
| tt | −40 °C | 99.2 dB | 3.53 µS | 5.37 / 5.47 / 5.56 | 81.8° | 0.91 µA | 83.0 nV/√Hz | 0.0 mV |
| tt | 125 °C | 86.1 dB | 4.73 µS | 4.94 / 5.02 / 5.08 | 77.0° | 2.37 µA | 98.7 nV/√Hz | −0.8 mV |
| ss_cold | −40 °C | 101.5 dB | 2.84 µS | 5.41 / 5.51 / 5.60 | 84.5° at 109 kHz | 0.68 µA | 104.3 nV/√Hz | +3.3 mV |
| ss_cold | 125 °C | 83.0 dB | 3.70 µS | 4.84 / 4.90 / 4.94 | 79.8° | 1.73 µA | 112.0 nV/√Hz | +6.8 mV |
| ff_hot | 125 °C | 83.8 dB | 6.19 µS | 4.83 / 4.92 / 5.00 | 73.2° at 261 kHz | 3.30 µA | 87.0 nV/√Hz | −6.4 mV |
| ff_hot | −40 °C | 95.1 dB | 4.63 µS | 5.28 / 5.39 / 5.48 | 78.4° | 1.22 µA | 72.1 nV/√Hz | −4.0 mV |

Over tt, ss_cold and ff_hot at their own temperatures and IBIAS ±20 %, Gm·Rs stays within −9.8 % and +4.5 % of its typical value. One filter_ac run takes about 18 CPU-s at tt. Its operating point needs about 1300 Newton iterations against about 1000 before, and each analysis repeats it. A 60 µs transient of the filter alone with the chopper running costs the same as before (4.2 CPU-s).

The DC gain above is at zero differential output. It falls as the outputs swing, because the swing takes headroom from one side. This table is from a DC sweep of the input (bench deck of filter_ac's copy A alone, schematic):

| Corner | Temperature | Gain at ±0.1 V | Gain at ±0.15 V | Gain at ±0.2 V |
|---|---|---|---|---|
| tt | 27 °C | 96.3 dB | 95.5 dB | 92.5 dB |
| ss_cold | −40 °C | 102.5 dB | 102.1 dB | 100.5 dB |
| ss_cold | 125 °C | 82.5 dB | 74.2 dB | 47 dB |
| tt | 125 °C | 82.7 dB | 73.0 dB | 39 dB |
| ff_hot | 125 °C | 79.2 dB | 68.3 dB | not reached |

Before this rework the gain at ±0.15 V was 75.4 dB at ss and 125 °C and 74.9 dB at tt and 125 °C, so at 125 °C a lock point beyond ±0.12 V loses a little of the previous margin. At ff_hot the lower output runs out of NMOS cascode headroom first, as before.

In power-down the filter alone draws 170 nA at ff_hot (own deck of the filter and bias, schematic), against 67 nA before. The wider loads leak because vlg floats only about 0.2 V below VDDA. The powerdown bench gives 0.28 µA for the whole core there, against the row's 1 µA, so no clamp on vlg was added. One would remove about 0.12 µA at the cost of a MOS in every loop cycle.

From power-down, with the outputs starting near ground, the output common mode reaches 0.6·VDDA within 5 mV after 54 µs at tt and 89 µs at ss_cold (filter and bias alone, schematic), against 42 µs and 66 µs before. The CMFB tail slews the larger load gates.

The loop's preset operating point (a plain .op of bias, filter and VCO with the outputs held by a floating source at 0 and ±0.2 V) converges at tt, ss_cold and ff_hot, each at −40 and 125 °C as well.

## DC gain row, attempts

| Attempt | DC gain at ss, 1.08 V, 125 °C | DC gain at tt, 125 °C | What limited it |
|---|---|---|---|
| 1 | 69.8 dB | 80.3 dB | Fixed diode bias for vcp left 0.3 V on the loads and 0.11 V on the PMOS cascodes |
| 2 | 83.0 dB | 86.1 dB | Met. At ss and 125 °C, vcp sits 21 mV from the best fixed vcp of an ideal sweep (83.6 dB) |

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| Gm·Rs moved −25 % to +15 % (first cut) | One Widlar stage on the pin reference, whose ratio to the tail drifts with the corner and with IBIAS, and a pair whose gm/I falls in moderate inversion | Two-stage Widlar chain, tail at the pair's density, strong-inversion reference XMnr |
| Noise 139 nV/√Hz with strong degeneration | Load noise is referred through 1/Gm, and weak-inversion loads have the highest gm/I | Loads at W/L 1 with Vov near 0.1 V, 2/gm at about 70 % of 1/Gm |
| Operating point with one output at 0.44 V and 21 dB of gain | A booster on the pair's source that cut off left its current to the other side, a latch | Boosters on bs, a follower of sm, which takes no signal current from the pair |
| Outputs collapsed to ground in several trial sizes | The CMFB could not make the loads carry the pair current, so a state with every cascode in triode was a DC solution | CMFB tail and XMdl sized so the loads can reach about twice the pair current at every corner |
| DC gain 70 dB at ff_hot with the cascodes saturated | The PMOS cascode drain junction to an n-well on VDDA leaked about 0.1 nS per µm of width into the output at 125 °C | Cascode wells tied to their sources, preset switch narrowed to 0.5 µm |
| CMFB loop gain negative at DC | The CMFB tail shared the pair's tail resistor, so the output common mode moved the pair current and gave the output a negative common-mode conductance | CMFB tail with its own resistor XRct |
| Middlebrook loop gain disagreed with an LC break | The bench copies shared the input divider and drivers, so the current injection of one copy reached the other | Every copy in filter_ac has its own supply, bias, drivers and source |
| CMFB margin 26° | The load gates put a pole near 100 kHz on vlg | Feedforward capacitors XCf1 and XCf2 from the outputs to vlg |
| filter_ac needed a uic transient and 1 F holding capacitors (first cut) | Two dividers fed the open-loop pair, and the CMFB was broken with a held load gate | One source a copy, and the CMFB broken by the filter's own zero-valued probes; a plain operating point converges |
| DC gain 69.8 dB at ss and 125 °C | The vcp diode (XMpa at 5 times the loads' density) gave the loads 0.1 V more than they need at 125 °C and the cascodes 27 mV less | vcp a drop below the load gates |
| A lower-density vcp diode plus a resistor drop gave 81 dB at ss and 125 °C but 77 dB at ff_hot | The diode's current comes from the first Widlar stage, whose ratio to the load current moves by 2.5 times over the corners, so the loads' margin moved with the process | vcp derived from the load gate node itself |
| The drop taken from a second device on XRct was 50 % larger at ff_hot than at ss and 125 °C | The second Widlar stage's drop follows XMnr's strong inversion, not UT | Drop current copied from the first Widlar stage |
| Output common mode moved with the drop current | XMsn's current flowed through XMdl, and it does not track the load current | XMsp feeds the same current into vlgx |
| Common-mode error −18 to +19 mV with narrow CMFB mirror inputs | XMdl 0.3 µm or 0.75 µm wide followed the loads within only ±20 % over the corners (narrow-width threshold shift, worst in weak inversion at −40 °C) | XMdl 3.35 µm by 16 µm, error now −6.4 to +6.8 mV |
| Outputs fell to ground without XRdl | An undegenerated mirror input does not keep its ratio to degenerated loads | XRdl at 20 times XRla, the same drop as the loads |
| Noise 107 nV/√Hz at tt with W/L 4 loads | Wider loads have a higher gm/I | Source degeneration XRla and XRlb, 89.6 nV/√Hz |
| Gain 91 dB and loads in triode at ss_cold with a 0.15 µm XMsn | The narrow copy of XMnr drew a different share than XMsp at −40 °C, so the drop fell | XMsn 0.3 µm wide, the width of XMnr |
| Gm·Rs −10.3 % at ff_hot with IBIAS at 0.8 µA | Gm·Rs spread centred low, with gate leakage on nref at ff and 125 °C | XMnr, XMbs and XMsn shortened from 90 to 75 µm (from 180 to 150 µm for XMsn), −9.8 % now; Co resized to 32 units |

## Open

The gain at 125 °C falls quickly once the outputs swing beyond ±0.12 V differential (table above). If the VCO needs a larger control voltage at hot corners to lock, the gain at the lock point is lower than the row's figure at zero output. The power-down current and the wake-up time of the filter rose with the wider loads, both well inside their rows for the whole core.

The input chopper is now NMOS only, 2 µm by 0.13 µm a switch, because the CMOS switches' n-wells leaked into VA and VB at 125 °C (the note "Near-lock start and the lock offset at 125 °C").
