"""Loop gain from block runs: K/f against f/16 and the phase margin of the loop."""

import math
import re
import sys

import numpy as np
from scipy.optimize import brentq

from navset import loop, meter, spice

IBIAS = (("low", "0.8u"), ("nom", "1u"), ("high", "1.2u"))
KV_CONTROL = 0.05
SETTLE_CYCLES = 3
MEASURE_CYCLES = 6
NODE_A_CYCLES = 8.5
SAMPLING_CYCLES = 0.5
NOMINAL = 1 / 16


class GainError(RuntimeError):
    """Block runs that give no loop gain."""


def effective_units(filter_text, unit_area):
    """Ceff of the filter in units of the bridge's C.

    A differential step v puts v across Co and v/2 on each output's own capacitance, so a
    capacitor from one output to elsewhere counts a quarter: half for its swing, half because
    its twin on the other output carries the other half of the current.
    """
    units = 0.0
    for line in filter_text.splitlines():
        words = line.split()
        if len(words) < 6 or words[3] != "cap_cmim":
            continue
        sizes = dict(word.split("=", 1) for word in words[4:6])
        area = spice_number(sizes["w"]) * spice_number(sizes["l"])
        plates = {words[1], words[2]}
        if plates == {"VOP", "VON"}:
            units += area / unit_area
        elif plates & {"VOP", "VON"}:
            units += area / unit_area / 4
    if units <= 0:
        raise GainError("the filter has no cap_cmim on VOP or VON")
    return units


def spice_number(text):
    """A SPICE number with its scale suffix, such as 25.8u."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise GainError(f"'{text}' is not a SPICE number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, None: 1.0}
    return float(match[1]) * scale[match[2]]


def phase_margin(k_per_cycle, node_a_cycles=NODE_A_CYCLES, delay_cycles=SAMPLING_CYCLES):
    """Phase margin in degrees of L = K/(s (1 + s tau)) exp(-s d), with K, tau and d in loop cycles."""
    if not k_per_cycle > 0:
        raise GainError(f"loop gain K/f must be positive, got {k_per_cycle}")

    def magnitude(omega):
        return k_per_cycle / (omega * math.hypot(1.0, omega * node_a_cycles)) - 1.0

    crossover = brentq(magnitude, 1e-9, 1e3)
    phase = 90.0 + math.degrees(math.atan(crossover * node_a_cycles)) + math.degrees(crossover * delay_cycles)
    return 180.0 - phase


def loop_ratio(gm, rs, vdda, kv, units):
    """K over f/16: 16 Gm Rs (VDDA/4) Kv / (Ceff/C)."""
    return 16 * gm * rs * (vdda / 4) * kv / units


def transconductances(conditions):
    values = spice.run(conditions, "gain_gm", spice.template("loop_gain_gm.sp"), "Filter Gm at three IBIAS")
    try:
        return {name: values[f"gm_{name}"] for name, _ in IBIAS}
    except KeyError as missing:
        raise GainError(f"gain_gm at {conditions.label} printed no {missing}") from None


def relative_gains(conditions, target):
    """Kv = d(ln f)/d(control) of the bias and VCO at each IBIAS, from a step of 2*KV_CONTROL."""
    dwell = (SETTLE_CYCLES + MEASURE_CYCLES + 1) / (0.7 * target)
    steps = f"0 {-KV_CONTROL / 2:.6g} {dwell:.9g} {-KV_CONTROL / 2:.6g} {dwell + 1e-9:.9g} {KV_CONTROL / 2:.6g}"
    presets = {}
    for name, _ in IBIAS:
        presets |= loop.ring_presets(f"x{name}.xvco")
    body = spice.template("loop_gain_kv.sp", steps=steps, stop=f"{2 * dwell:.9g}", tmax=spice.MAX_STEP,
                          presets=loop.ic_card(presets), options=spice.solver_options())
    spice.run(conditions, "gain_kv", body, "Bias and VCO at three IBIAS")
    gains = {}
    for name, _ in IBIAS:
        t, v = meter.read_wave(conditions.folder / "kv_taps.txt", column=f"v(x{name}.tapa)")
        times = meter.crossings(t, v, conditions.vddd / 2)
        found = []
        for begin in (0.0, dwell):
            window = times[(times > begin) & (times < begin + dwell)][SETTLE_CYCLES:]
            if len(window) < MEASURE_CYCLES + 1:
                raise GainError(f"gain_kv at {conditions.label}: {len(window)} TAPA edges at IBIAS {name}")
            found.append(MEASURE_CYCLES / (window[MEASURE_CYCLES] - window[0]))
        gains[name] = math.log(found[1] / found[0]) / (2 * KV_CONTROL)
    return gains


def bench_loop_gain(conditions):
    rs, c = loop.rc_product(conditions)
    unit = [line for line in loop.bridge_lines("XC") if re.match(r"XC\s", line)][0]
    sizes = dict(word.split("=", 1) for word in unit.split()[4:6])
    units = effective_units((spice.ROOT / "circuit" / "navset_filter.spice").read_text(),
                            spice_number(sizes["w"]) * spice_number(sizes["l"]))
    gms = transconductances(conditions)
    kvs = relative_gains(conditions, 1 / (rs * c))
    ratios = {}
    for name, _ in IBIAS:
        ratios[name] = loop_ratio(gms[name], rs, conditions.vdd, kvs[name], units)
        print(f"gm_rs_{name} = {gms[name] * rs:.5g}")
        print(f"kv_{name} = {kvs[name]:.5g}")
        print(f"k_ratio_{name} = {ratios[name]:.5g}")
    worst = max(ratios.values(), key=lambda ratio: abs(ratio - 1))
    print(f"ceff_units = {units:.5g}")
    print(f"k_deviation_pct = {abs(worst - 1) * 100:.4g}")
    print(f"pm_deg = {min(phase_margin(ratio * NOMINAL) for ratio in ratios.values()):.4g}")


def main():
    return spice.bench_main("loop_gain", bench_loop_gain, (meter.MeterError, loop.BenchError, GainError))


if __name__ == "__main__":
    sys.exit(main())
