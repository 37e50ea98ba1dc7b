"""Near-lock loop benches: lock, active, loop_temp and supply."""

import argparse
import math
import sys

import numpy as np

from navset import meter, spice

SETTLE_CYCLES = 160
MEASURE_GROUPS = 2
SETTLED_PPM = 5.0
STEERING_RANGE = 0.2
VCO_PROBE = 0.1

SOURCES = """
* rails, bias reference and logic drivers
XRAILA VDDA_SRC 0 bench_rail volts={vdd}
XRAILD VDDD_SRC 0 bench_rail volts={vddd}
VSENSEA VDDA_SRC VDDA 0
VSENSED VDDD_SRC VDDD 0
XRAILR VREFSUP 0 bench_rail volts={vdd} ramp=1u
XREF VREFSUP IBIAS_SRC pmic_reference iref=1u
VSENSEI IBIAS_SRC IBIAS 0
VPDIN PDIN 0 {pd_input}
VPREIN PREIN 0 0
XPDDRV PD PDIN VDDD 0 sg13g2_buf_2
XPREDRV PRE PREIN VDDD 0 sg13g2_buf_2
"""


HELD_LOW = "0"
FAST_RAMP = "10n"
CAP_PLATE = "1"
RELEASED = "pwl(0 {vddd} 1.2u {vddd} 1.2002u 0)"


def sources(pd_input=HELD_LOW, ramp="1u"):
    """Rails, bias reference and logic drivers; PD is released after the ramp where asked."""
    text = SOURCES.replace("{pd_input}", pd_input)
    return text.replace("bench_rail volts={vdd}", f"bench_rail volts={{vdd}} ramp={ramp}").replace(
        "bench_rail volts={vddd}", f"bench_rail volts={{vddd}} ramp={ramp}")


def preset(control):
    """Initial conditions near lock, on the nodes and on the inner plates of the cap_cmim arrays.

    A cap_cmim has an inner node behind its series resistor, which uic would start at 0 V, so
    the presets are given there too. The rails ramp in 10 ns, too short for the PMOS junctions
    to pull the preset outputs towards the rising supply.
    """
    op, on = f"{{0.6*vdd + {control / 2:.6g}}}", f"{{0.6*vdd - {control / 2:.6g}}}"
    nodes = {"xcore.vop": op, "xcore.von": on, "xcore.va": "{vdd/2}"}
    nodes |= {f"xcore.xfilter.xco{k}.{CAP_PLATE}": op for k in range(1, 8)}
    nodes |= {f"xcore.xfilter.xcm1.{CAP_PLATE}": op, f"xcore.xfilter.xcm2.{CAP_PLATE}": on}
    nodes |= {f"xcore.xbridge.xcf{k}.{CAP_PLATE}": "{vdd/2}" for k in range(1, 17)}
    return ".ic " + " ".join(f"v({node})={value}" for node, value in nodes.items())


class BenchError(RuntimeError):
    """A bench that can't give its figure."""


def rc_product(conditions):
    """Rs and C of the kit at these conditions, with VDDA/2 across Rs as at balance."""
    units = "\n".join(f"XRS{k} N{k} N{k + 1} 0 rhigh w=3u l=358u" for k in range(8))
    body = f"""
{units}
VTOP N0 0 {{vdd}}
VMID N8 0 {{vdd/2}}
XC CTOP 0 cap_cmim w=25.8u l=25.8u
VC CTOP 0 dc {{vdd/2}} ac 1
.control
op
let rs_ohm = (v(n0) - v(n8)) / (-i(vtop))
print rs_ohm
ac lin 1 100k 100k
let c_farad = imag(-i(vc)) / (2 * pi * 100e3)
print c_farad
.endc
"""
    found = spice.run(conditions, "rc", body, "Rs and C")
    try:
        return found["rs_ohm"], found["c_farad"]
    except KeyError as missing:
        raise BenchError(f"rc at {conditions.label} printed no {missing}") from None


def vco_frequencies(conditions, controls, dwell_cycles=16, target=None):
    """FOUT of the VCO and clock generator alone at each differential control.

    Each control is held for dwell_cycles periods of 0.7 times the target, so a VCO that
    runs slow at that control still gives one whole chopper period to measure.
    """
    guess = target or 750e3
    dwell = dwell_cycles / (0.7 * guess)
    points = []
    for index, control in enumerate(controls):
        start = 2e-6 + index * dwell
        points += [f"{start + 1e-9:.9g} {control / 2:.6g}", f"{start + dwell:.9g} {control / 2:.6g}"]
    pwl = " ".join(points)
    body = f"""
{sources(RELEASED)}
VCM CM 0 {{0.6*vdd}}
VSTEP HALF 0 pwl({pwl})
EP OPSRC CM HALF 0 1
EN ONSRC CM HALF 0 -1
ROP OPSRC VOP 100k
RON ONSRC VON 100k
XBIAS VDDA 0 IBIAS PD IBF IBV navset_bias
XVCO VDDA VDDD 0 VOP VON VB IBV PD FOSC navset_vco
VBSRC VBSRC 0 {{vdd/2}}
RVB VBSRC VB 333k
XCLK VDDD 0 FOSC PD PH1 PH2 CHOP CHOPB FOUT navset_clkgen
CPH1 PH1 0 20f
CPH2 PH2 0 20f
CCH CHOP 0 40f
CCHB CHOPB 0 40f
CFOUT FOUT 0 50f
.option method=gear reltol=1e-5
.control
save v(fout)
tran 1n {len(controls) * dwell + 2e-6:.9g} uic
set wr_singlescale
set wr_vecnames
wrdata vco_fout.txt v(fout)
.endc
"""
    spice.run(conditions, "vco", body, "VCO and clock generator")
    t, v = meter.read_wave(conditions.folder / "vco_fout.txt")
    times = meter.crossings(t, v, conditions.vddd / 2)
    found = []
    for index, control in enumerate(controls):
        window = times[(times > 2e-6 + index * dwell + dwell / 3) & (times < 2e-6 + (index + 1) * dwell)]
        groups = meter.group_frequencies(window)
        if len(groups) < 1:
            raise BenchError(f"vco at {conditions.label}: FOUT has {len(window)} edges at control {control:g} V")
        found.append(len(groups) * meter.CHOPPER_CYCLES / (window[len(groups) * meter.CHOPPER_CYCLES] - window[0]))
    return np.array(found)


def control_for(controls, frequencies, target):
    """Differential control that gives the target, from ln f linear in control."""
    controls = np.asarray(controls, dtype=float)
    logs = np.log(np.asarray(frequencies, dtype=float))
    slope, offset = np.polyfit(controls, logs, 1)
    if not slope > 0:
        raise BenchError(f"VCO frequency does not rise with control (slope {slope:.3g} /V)")
    return (math.log(target) - offset) / slope, slope


def near_lock(conditions, name, currents=False):
    """Run the loop from within 0.2 % of lock and measure FOUT over its last chopper periods."""
    rs, c = rc_product(conditions)
    target = 1 / (rs * c)
    frequencies = vco_frequencies(conditions, [-VCO_PROBE, VCO_PROBE], target=target)
    control, kv = control_for([-VCO_PROBE, VCO_PROBE], frequencies, target)
    cycles = SETTLE_CYCLES + (MEASURE_GROUPS + 1) * meter.CHOPPER_CYCLES
    vectors = "v(fout) i(vsensea) i(vsensed) i(vsensei)" if currents else "v(fout)"
    body = f"""
.include "{spice.CORE}"
{sources(ramp=FAST_RAMP)}
XCORE VDDA VDDD 0 IBIAS PD PRE FOUT navset_core
CFOUT FOUT 0 50f
{preset(control)}
.option method=gear reltol=1e-5
.control
save {vectors}
tran 1n {cycles / target + 2e-6:.9g} uic
set wr_singlescale
set wr_vecnames
wrdata {name}_wave.txt {vectors}
.endc
"""
    spice.run(conditions, name, body, "NAVSET loop from near lock")
    wave = conditions.folder / f"{name}_wave.txt"
    t, v = meter.read_wave(wave)
    times = meter.crossings(t, v, conditions.vddd / 2)
    groups = meter.group_frequencies(times)
    if len(groups) < MEASURE_GROUPS + 2:
        raise BenchError(f"{name} at {conditions.label}: {len(times)} FOUT edges, the loop did not run")
    settled, settle_ppm = meter.settling(groups, SETTLED_PPM)
    last = len(groups) * meter.CHOPPER_CYCLES
    first = last - MEASURE_GROUPS * meter.CHOPPER_CYCLES
    window = (times[first], times[last])
    frequency = (last - first) / (window[1] - window[0])
    result = {"frequency": frequency, "rs": rs, "c": c, "control": control, "kv": kv, "settle_ppm": settle_ppm,
              "settled": settled, "window": window, "start_ppm": (groups[0] / target - 1) * 1e6}
    if currents:
        for column, key in ((2, "analog"), (3, "logic"), (4, "ibias")):
            t_current, current = meter.read_wave(wave, column=column)
            result[key] = window_mean(t_current, current, *window)
    return result


def window_mean(t, v, start, stop):
    """Mean of a sampled waveform between two times, trapezoidal, with interpolated ends."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not t[0] <= start < stop <= t[-1]:
        raise BenchError(f"window {start:.6g} to {stop:.6g} s lies outside the waveform ({t[0]:.6g} to {t[-1]:.6g} s)")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    samples = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(times)) / (stop - start))


def line_error_ppm(temperatures, products):
    """Deviation of f*Rs*C at the middle temperature from the line through the two ends, in ppm."""
    (cold, middle, hot), (at_cold, at_middle, at_hot) = temperatures, products
    if not cold < middle < hot:
        raise BenchError(f"temperatures {temperatures} are not in rising order")
    line = at_cold + (at_hot - at_cold) * (middle - cold) / (hot - cold)
    return (at_middle - line) / line * 1e6


def supply_change_ppm(low, high):
    """Largest magnitude of the frequency change between supply ends, in ppm of the low-supply value."""
    pairs = list(zip(low, high)) if np.ndim(low) else [(low, high)]
    return max(abs(upper / lower - 1) * 1e6 for lower, upper in pairs)


def require_settled(result, conditions, name):
    print(f"settle_ppm = {result['settle_ppm']:.4g}")
    if not result["settled"]:
        raise BenchError(f"{name} at {conditions.label}: the last two chopper periods differ by "
                         f"{result['settle_ppm']:.3g} ppm, more than {SETTLED_PPM:g} ppm, so the loop has not settled")


def report_lock(result, prefix=""):
    product = result["frequency"] * result["rs"] * result["c"]
    print(f"{prefix}frequency_hz = {result['frequency']:.9g}")
    print(f"{prefix}frc = {product:.9g}")
    print(f"{prefix}start_ppm = {result['start_ppm']:.4g}")
    print(f"{prefix}steering_pct = {100 * result['control'] / STEERING_RANGE:.4g}")
    return product


def bench_lock(conditions):
    result = near_lock(conditions, "lock")
    product = report_lock(result)
    print(f"frc_error_pct = {abs(product - 1) * 100:.6g}")
    require_settled(result, conditions, "lock")


def bench_active(conditions):
    result = near_lock(conditions, "active", currents=True)
    report_lock(result)
    print(f"analog_current_ua = {result['analog'] * 1e6:.6g}")
    print(f"logic_current_ua = {result['logic'] * 1e6:.6g}")
    print(f"ibias_ua = {result['ibias'] * 1e6:.6g}")
    require_settled(result, conditions, "active")


def bench_loop_temp(conditions):
    temperatures = (-40.0, 27.0, 125.0)
    products = []
    for temp in temperatures:
        here = conditions.at(temp=temp)
        result = near_lock(here, f"loop_{temp:+.0f}".replace("+", "p").replace("-", "m"))
        tag = f"t{temp:+.0f}_".replace("+", "p").replace("-", "m")
        products.append(report_lock(result, tag))
        require_settled(result, here, "loop_temp")
    print(f"loop_error_ppm = {line_error_ppm(temperatures, products):.6g}")


def bench_supply(conditions):
    low = near_lock(conditions.at(vdd=1.08), "supply_low")
    report_lock(low, "low_")
    require_settled(low, conditions.at(vdd=1.08), "supply")
    high = near_lock(conditions.at(vdd=1.32), "supply_high")
    report_lock(high, "high_")
    require_settled(high, conditions.at(vdd=1.32), "supply")
    print(f"supply_ppm = {supply_change_ppm(low['frequency'], high['frequency']):.6g}")


BENCHES = {"lock": bench_lock, "active": bench_active, "loop_temp": bench_loop_temp, "supply": bench_supply}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m navset.loop", description="Near-lock NAVSET loop benches.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)
    try:
        conditions = spice.Conditions.from_environment()
        BENCHES[arguments.bench](conditions)
    except (spice.SimulationError, meter.MeterError, BenchError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu_s = {sum(spice.CPU.values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
