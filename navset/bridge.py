"""Bridge balance."""

import argparse
import dataclasses
import math
import sys

import numpy as np
from scipy.optimize import brentq

from navset import loop, meter, spice

CF_UNITS = 16
HALF_WINDOWS = ((0.0, 0.5), (0.5, 1.0))
CLOCK_WINDOWS = ((0.0, 3 / 9), (4 / 9, 8 / 9))


class BridgeError(RuntimeError):
    """A balance run that can't give its figure."""


# ideal bridge

def check_windows(windows):
    """Return ((PH1 start, stop), (PH2 start, stop)) as floats, or raise ValueError.

    Each window is a fraction of the period from the cycle's start (TAPA's rise), inside
    [0, 1], and the two never overlap.
    """
    try:
        (ph1_start, ph1_stop), (ph2_start, ph2_stop) = windows
        ph1 = (float(ph1_start), float(ph1_stop))
        ph2 = (float(ph2_start), float(ph2_stop))
    except (TypeError, ValueError):
        raise ValueError(f"windows must be two (start, stop) pairs, got {windows!r}") from None
    for name, (start, stop) in (("PH1", ph1), ("PH2", ph2)):
        if not (math.isfinite(start) and math.isfinite(stop)):
            raise ValueError(f"{name} window {start, stop} is not finite")
        if not 0.0 <= start < stop <= 1.0:
            raise ValueError(f"{name} window {start:g} to {stop:g} must lie inside the period, start first")
    if ph1[0] < ph2[1] and ph2[0] < ph1[1]:
        raise ValueError(f"PH1 {ph1} and PH2 {ph2} overlap")
    return ph1, ph2


def _check_units(k):
    if not (math.isfinite(k) and k > 0):
        raise ValueError(f"Cf must be a positive number of C units, got {k!r}")
    return float(k)


def _charge(v, tau, duration):
    """Node A charged through Rs towards the head (1) for duration: end voltage and area under v."""
    settled = -math.expm1(-duration / tau)
    return v + (1.0 - v) * settled, duration - (1.0 - v) * tau * settled


def node_a_cycle(product, v_start, k=CF_UNITS, windows=CLOCK_WINDOWS):
    """One period of the ideal bridge from TAPA's rise: (VA at the end, mean VA).

    Voltages are fractions of the head voltage and time is in periods, so Rs*Cf is k*product
    periods. C is empty when PH2 opens (PH1 has emptied it), shares its charge with Cf at
    once, and is charged with node A until PH2 closes.
    """
    _, (share, release) = check_windows(windows)
    k = _check_units(k)
    v, area = float(v_start), 0.0

    # charge Cf alone up to PH2
    v, part = _charge(v, k * product, share)
    area += part

    # share with the empty C, then charge both
    v *= k / (k + 1)
    v, part = _charge(v, (k + 1) * product, release - share)
    area += part

    # charge Cf alone to the period's end
    v, part = _charge(v, k * product, 1.0 - release)
    area += part
    return v, area


def periodic_node_a(product, k=CF_UNITS, windows=CLOCK_WINDOWS):
    """Steady state of the ideal bridge at f*Rs*C = product.

    Returns (VA at TAPA's rise, mean VA, decay, mean_gain): one period maps VA at its start
    affinely, v_next = decay*v + offset and mean = mean_gain*v + mean_offset, so a start
    that is d away from steady state leaves decay*d after one period and moves the mean by
    mean_gain*d.
    """
    if not (math.isfinite(product) and product > 0):
        raise ValueError(f"f*Rs*C must be positive, got {product!r}")
    end_empty, mean_empty = node_a_cycle(product, 0.0, k, windows)
    end_full, mean_full = node_a_cycle(product, 1.0, k, windows)
    decay = end_full - end_empty
    mean_gain = mean_full - mean_empty
    start = end_empty / (1.0 - decay)
    return start, mean_empty + mean_gain * start, decay, mean_gain


def ideal_balance(k=CF_UNITS, windows=CLOCK_WINDOWS):
    """f*Rs*C of the ideal bridge where mean VA is half the head voltage (VB)."""
    check_windows(windows)
    _check_units(k)
    return brentq(lambda product: periodic_node_a(product, k, windows)[1] - 0.5, 0.5, 2.0, xtol=1e-14, rtol=1e-14)


# balance run of the bridge and clock generator

TAP_RISES = {"tapa": 0.0, "tapb": 3 / 9, "tapc": 4 / 9, "tapd": 8 / 9}
TAP_DUTY = 0.5
RING_RAMP = 20e-9
CLOCK_RAMP = 1e-9
BENCH_WINDOWS = {"tapa": (0.0, TAP_DUTY), "ph1": CLOCK_WINDOWS[0], "ph2": CLOCK_WINDOWS[1]}
START_PHASE = 0.9
RUN_CYCLES = 8
SKIP_CYCLES = 2
SPAN = 2e-3
SLOPE_TOLERANCE = 0.25


@dataclasses.dataclass(frozen=True)
class Run:
    """One fixed-frequency run: mean VA - VB and VA at TAPA's rise in steady state, in V."""

    frequency: float
    product: float
    mean: float
    start: float
    vb: float
    decay: float
    windows: tuple
    cycles: int
    cpu: float


@dataclasses.dataclass(frozen=True)
class Balance:
    """Balance frequency (Hz), f*Rs*C there, VA at TAPA's rise and mean VB (V), the kit's Rs (ohm)
    and C (F), the ideal f*Rs*C with nominal and with measured windows, and both runs."""

    frequency: float
    product: float
    va_start: float
    vb: float
    rs: float
    c: float
    ideal: float
    ideal_measured_windows: float
    runs: tuple


def tap_pulses(period, ramp=RING_RAMP, duty=TAP_DUTY, phase=START_PHASE):
    """Pulse fields of the four ring-node sources, with the ring at phase at t = 0.

    A ring node is low while its tap is high. Returns {tap: 'V1 V2 TD TR TF PW PER'} and the
    time of the first TAPA rise.
    """
    if not 0 < duty < 1 or not 0 < ramp < min(duty, 1 - duty) * period:
        raise BridgeError(f"tap duty {duty:g} and ramp {ramp:g} s do not fit a {period:g} s period")
    pulses = {}
    for tap, rise in TAP_RISES.items():
        if (phase - rise) % 1.0 < duty:
            edge, first, second, width = (rise + duty - phase) % 1.0, "0", "{vddd}", (1 - duty) * period - ramp
        else:
            edge, first, second, width = (rise - phase) % 1.0, "{vddd}", "0", duty * period - ramp
        delay = edge * period - ramp / 2
        if delay <= 0:
            raise BridgeError(f"{tap} has an edge {edge * period:.3g} s after the start, inside its own ramp")
        pulses[tap] = f"{first} {second} {delay:.12g} {ramp:.6g} {ramp:.6g} {width:.12g} {period:.12g}"
    return pulses, ((0.0 - phase) % 1.0) * period


def window_pulses(period, windows, ramp=CLOCK_RAMP, phase=START_PHASE):
    """Pulse fields of bench clock sources, each high inside its (rise, fall) window of the period.

    Windows are fractions of the period from TAPA's rise, and the cycle is at phase at t = 0.
    Returns {name: 'V1 V2 TD TR TF PW PER'}.
    """
    pulses = {}
    for name, (rise, fall) in windows.items():
        duty = fall - rise
        if not 0 < duty < 1 or not 0 < ramp < min(duty, 1 - duty) * period:
            raise BridgeError(f"{name} window {rise:g} to {fall:g} and ramp {ramp:g} s do not fit a {period:g} s period")
        if (phase - rise) % 1.0 < duty:
            edge, first, second, width = (fall - phase) % 1.0, "{vddd}", "0", (1 - duty) * period - ramp
        else:
            edge, first, second, width = (rise - phase) % 1.0, "0", "{vddd}", duty * period - ramp
        delay = edge * period - ramp / 2
        if delay <= 0:
            raise BridgeError(f"{name} has an edge {edge * period:.3g} s after the start, inside its own ramp")
        pulses[name] = f"{first} {second} {delay:.12g} {ramp:.6g} {ramp:.6g} {width:.12g} {period:.12g}"
    return pulses


def integral(t, v, start, stop):
    """Area under a sampled waveform from start to stop, trapezoidal, with interpolated ends."""
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    samples = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(times)))


def cycle_figures(waves, level):
    """Per cycle from TAPA rise to TAPA rise: VA at the rise, mean of VA - VB, mean VB, windows.

    waves maps tapa, ph1, ph2, va and vb to (t, v). Returns (starts, va_starts, means,
    vb_means, windows), where va_starts has one entry more than means.
    """
    starts = meter.crossings(*waves["tapa"], level)
    if len(starts) < SKIP_CYCLES + 4:
        raise BridgeError(f"{len(starts)} TAPA rises, the clock generator did not run")
    t_va, va = waves["va"]
    t_vb, vb = waves["vb"]
    va_starts = np.interp(starts, t_va, va)
    means, vb_means = [], []
    for start, stop in zip(starts[:-1], starts[1:]):
        area_vb = integral(t_vb, vb, start, stop)
        means.append((integral(t_va, va, start, stop) - area_vb) / (stop - start))
        vb_means.append(area_vb / (stop - start))

    # measure the phase windows as fractions of each cycle
    windows = []
    for phase in ("ph1", "ph2"):
        rises = meter.crossings(*waves[phase], level, "rising")
        falls = meter.crossings(*waves[phase], level, "falling")
        fractions = []
        for start, stop in zip(starts[:-1], starts[1:]):
            rise = rises[(rises >= start - 0.05 * (stop - start)) & (rises < stop)]
            fall = falls[(falls > start) & (falls <= stop + 0.05 * (stop - start))]
            if len(rise) != 1 or len(fall) != 1:
                raise BridgeError(f"{phase.upper()} has {len(rise)} rises and {len(fall)} falls in the cycle at {start:.6g} s")
            fractions.append(((rise[0] - start) / (stop - start), (fall[0] - start) / (stop - start)))
        windows.append(fractions)
    return starts, va_starts, np.array(means), np.array(vb_means), windows


def steady_state(va_starts, means, skip=SKIP_CYCLES):
    """Steady VA at TAPA's rise and mean VA - VB from cycles still settling on node A's pole.

    One cycle maps VA at its start affinely, so a line through (v[n], v[n+1]) gives the decay
    and the fixed point, and a line through (v[n], mean[n]) gives the mean there.
    Returns (start, mean, decay).
    """
    va_starts = np.asarray(va_starts, dtype=float)
    means = np.asarray(means, dtype=float)
    if len(va_starts) != len(means) + 1:
        raise BridgeError(f"{len(va_starts)} cycle starts for {len(means)} cycle means")
    if len(means) - skip < 3:
        raise BridgeError(f"{len(means)} cycles, at least {skip + 3} are needed")
    if not (np.isfinite(va_starts).all() and np.isfinite(means).all()):
        raise BridgeError("VA or its cycle means are not finite")
    now, following = va_starts[skip:-1], va_starts[skip + 1:]
    decay, offset = np.polyfit(now, following, 1)
    if not 0.5 < decay < 0.99:
        raise BridgeError(f"VA at TAPA's rise does not settle geometrically (decay {decay:.4g} a cycle)")
    start = offset / (1.0 - decay)
    gain, mean_offset = np.polyfit(now, means[skip:], 1)
    return float(start), float(gain * start + mean_offset), float(decay)


def balance_run(conditions, name, product, rc, va, cycles=RUN_CYCLES, reltol=spice.RELTOL, clocked=False):
    """One run of the bridge and clock generator at f*Rs*C = product, node A preset at va.

    The run starts from an operating point with node A held at va rather than with uic, because
    uic starts the rhigh model's inner nodes at 0 V, and the end capacitance behind them would
    pull node A and node B away from their presets. Deck text is in bench/bridge_balance.sp, or
    with clocked in bench/bridge_clocked.sp, where bench sources give PH1 and PH2 in their
    nominal windows in place of the clock generator.
    """
    frequency = product / rc
    period = 1.0 / frequency
    pulses, first_rise = tap_pulses(period)
    stop = first_rise + (cycles + 0.5) * period
    before = spice.CPU.get(name, 0.0)

    deck, title = "bridge_balance.sp", "NAVSET bridge and clock generator"
    if clocked:
        pulses = window_pulses(period, BENCH_WINDOWS)
        deck, title = "bridge_clocked.sp", "NAVSET bridge on bench clocks"
    body = spice.template(deck, va=f"{va:.9g}", options=spice.solver_options(reltol, klu=True),
                          tmax=spice.MAX_STEP, stop=f"{stop:.9g}", wave=f"{name}_wave.txt", **pulses)
    spice.run(conditions, name, body, title)
    cpu = spice.CPU[name] - before

    # measure the settling cycles
    wave = conditions.folder / f"{name}_wave.txt"
    waves = {key: meter.read_wave(wave, column=index) for index, key in enumerate(("tapa", "ph1", "ph2", "va", "vb"), 1)}
    _, va_starts, means, vb_means, windows = cycle_figures(waves, conditions.vddd / 2)
    start, mean, decay = steady_state(va_starts, means)
    measured = tuple(tuple(np.mean(np.array(fractions[SKIP_CYCLES:]), axis=0)) for fractions in windows)
    print(f"{name} at {conditions.label}: {frequency:.6g} Hz, {len(means)} cycles, {cpu:.3g} CPU-s, "
          f"{cpu / len(means):.3g} CPU-s a cycle", file=sys.stderr, flush=True)
    return Run(frequency, product, mean, start, float(np.mean(vb_means[SKIP_CYCLES:])), decay, measured, len(means), cpu)


def preset_for(product, head, k=CF_UNITS, windows=CLOCK_WINDOWS, phase=START_PHASE):
    """VA of the ideal bridge at the ring phase where a run starts, for a head voltage."""
    start, _, _, _ = periodic_node_a(product, k, windows)
    return head * (1.0 - (1.0 - start) * math.exp((1.0 - phase) / (k * product)))


def crossing(first, second):
    """Balance from two runs: (x, start), where x = 1/(1 + f*Rs*C) zeroes the mean of VA - VB.

    VA of the ideal bridge is nearly the head voltage times x, so the mean is nearly a line
    in x, and so is VA at TAPA's rise.
    """
    x1, x2 = 1 / (1 + first.product), 1 / (1 + second.product)
    if x1 == x2:
        raise BridgeError(f"both runs are at f*Rs*C = {first.product:.9g}")
    slope = (second.mean - first.mean) / (x2 - x1)
    head = first.vb + second.vb
    if not (1 - SLOPE_TOLERANCE) * head < slope < (1 + SLOPE_TOLERANCE) * head:
        raise BridgeError(f"mean VA - VB moves {slope:.4g} V per unit of 1/(1 + f*Rs*C), "
                          f"not near the head voltage {head:.4g} V, so the two runs give no usable line")
    if not (first.mean < 0) != (second.mean < 0):
        raise BridgeError(f"the runs at f*Rs*C = {first.product:.9g} and {second.product:.9g} do not bracket "
                          f"the balance (mean VA - VB {first.mean * 1e6:.4g} and {second.mean * 1e6:.4g} uV)")
    x = x1 - first.mean / slope
    start = first.start + (second.start - first.start) * (x - x1) / (x2 - x1)
    return x, start


def balance(conditions, name="balance", span=SPAN, cycles=RUN_CYCLES, reltol=spice.RELTOL, clocked=False):
    """Balance of the bridge and clock generator at these conditions.

    A first run at the ideal balance and a second beyond the balance that the first points
    to, at least span away in f*Rs*C, bracket where the mean of VA - VB over whole cycles is
    zero. Returns a Balance: the frequency there, f*Rs*C, VA at TAPA's rise in steady state,
    mean VB, the kit's Rs and C, the ideal f*Rs*C with the nominal and the measured windows,
    and both runs. Raises BridgeError, loop.BenchError or spice.SimulationError if a run
    fails or the runs give no usable line.
    """
    rs, c = loop.rc_product(conditions)
    ideal = ideal_balance()

    # run at the ideal balance
    first = balance_run(conditions, f"{name}_1", ideal, rs * c, preset_for(ideal, conditions.vdd), cycles, reltol, clocked)

    # run beyond the balance that the first run points to
    head = 2 * first.vb
    step = first.mean / (head / (1 + ideal) ** 2)
    product = ideal + math.copysign(max(2 * abs(step), span), step)
    va = preset_for(product, head) + first.start - head * periodic_node_a(ideal)[0]
    second = balance_run(conditions, f"{name}_2", product, rs * c, va, cycles, reltol, clocked)
    runs = (first, second)

    # interpolate the balance
    x, start = crossing(*runs)
    product = 1 / x - 1
    windows = tuple(tuple((a + b) / 2 for a, b in zip(*pair)) for pair in zip(first.windows, second.windows))
    return Balance(product / (rs * c), product, start, (first.vb + second.vb) / 2, rs, c, ideal,
                   ideal_balance(windows=windows), runs)


# bridge_balance bench

TEMPERATURES = (-40.0, 27.0, 125.0)
SUPPLIES = (1.08, 1.32)


def tag(temp=None, vdd=None):
    if vdd is not None:
        return "low_" if vdd < 1.2 else "high_"
    return f"t{temp:+.0f}_".replace("+", "p").replace("-", "m")


def report(result, prefix):
    """Print one balance and return its f*Rs*C."""
    print(f"{prefix}frequency_hz = {result.frequency:.9g}")
    print(f"{prefix}frc = {result.product:.9g}")
    print(f"{prefix}excess_ppm = {(result.product / result.ideal - 1) * 1e6:.5g}")
    print(f"{prefix}window_ppm = {(result.ideal_measured_windows / result.ideal - 1) * 1e6:.5g}")
    print(f"{prefix}va_start_v = {result.va_start:.7g}")
    return result.product


def bench_balance(conditions):
    print(f"ideal_frc = {ideal_balance():.9g}")
    products = []
    for temp in TEMPERATURES:
        here = conditions.at(temp=temp, vdd=1.2)
        products.append(report(balance(here, f"balance_{tag(temp)}".rstrip("_")), tag(temp)))
    print(f"line_error_ppm = {loop.line_error_ppm(TEMPERATURES, products):.5g}")

    ends = []
    for vdd in SUPPLIES:
        here = conditions.at(temp=27.0, vdd=vdd)
        result = balance(here, f"balance_{tag(vdd=vdd)}".rstrip("_"))
        report(result, tag(vdd=vdd))
        ends.append(result)
    low, high = ends
    print(f"supply_ppm = {(high.frequency / low.frequency - 1) * 1e6:.5g}")
    print(f"supply_frc_ppm = {(high.product / low.product - 1) * 1e6:.5g}")


def bench_mismatch(conditions):
    """One mismatch sample: balance at -40, 27 and 125 C at 1.2 V, on bench clocks.

    Every run of the sample draws the same mismatch, so the balance against the ideal bridge
    at 27 C gives the sample's constant offset, and the line through -40 and 125 C its share
    of the loop error. Bench clocks stand in for the clock generator, whose own mismatch
    moves only the non-overlap, and which costs twice the bridge's CPU.
    """
    products = []
    for temp in TEMPERATURES:
        here = conditions.at(temp=temp, vdd=1.2)
        products.append(report(balance(here, f"balance_{tag(temp)}".rstrip("_"), clocked=True), tag(temp)))
    print(f"balance_ppm = {(products[1] / ideal_balance() - 1) * 1e6:.5g}")
    print(f"line_error_ppm = {loop.line_error_ppm(TEMPERATURES, products):.5g}")


BENCHES = {"balance": ("bridge_balance", bench_balance), "mismatch": ("bridge_mismatch", bench_mismatch)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m navset.bridge",
                                     description="Balance of the bridge and clock generator over temperature and supply.")
    parser.add_argument("bench", nargs="?", default="balance", choices=sorted(BENCHES))
    name, bench = BENCHES[parser.parse_args(argv).bench]
    return spice.bench_main(name, bench, (meter.MeterError, BridgeError, loop.BenchError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
