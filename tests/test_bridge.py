"""Bridge solve and balance arithmetic tests."""

import dataclasses
import math

import numpy as np
import pytest

from navset import bridge


def time_stepped_mean(product, k, windows, cycles=120, steps=3600):
    """Mean VA over the last period, stepping node A and the plate of C with RK4.

    The step count is a multiple of 18, so every window edge falls on a step boundary.
    """
    (ph1_start, ph1_stop), (ph2_start, ph2_stop) = windows
    dt = 1.0 / steps
    v, plate = 0.5, 0.0
    mean = 0.0
    for _ in range(cycles):
        area = 0.0
        for step in range(steps):
            t = (step + 0.5) * dt
            sharing = ph2_start <= t < ph2_stop

            # empty the plate in PH1
            if ph1_start <= t < ph1_stop:
                plate = 0.0

            # join the plate to node A as PH2 opens
            if sharing and plate != v:
                v = plate = (k * v + plate) / (k + 1)

            tau = (k + 1 if sharing else k) * product
            k1 = (1 - v) / tau
            k2 = (1 - (v + k1 * dt / 2)) / tau
            k3 = (1 - (v + k2 * dt / 2)) / tau
            k4 = (1 - (v + k3 * dt)) / tau
            start = v
            v += (k1 + 2 * k2 + 2 * k3 + k4) * dt / 6
            area += (start + v) / 2 * dt
            if sharing:
                plate = v
        mean = area
    return mean


# ideal solve

def test_half_phases_give_306_ppm():
    product = bridge.ideal_balance(16, bridge.HALF_WINDOWS)
    assert (product - 1) * 1e6 == pytest.approx(306, abs=1)


def test_clock_generator_windows_give_3690_ppm():
    product = bridge.ideal_balance(16, bridge.CLOCK_WINDOWS)
    assert (product - 1) * 1e6 == pytest.approx(3690, abs=5)


def test_time_stepping_agrees_with_the_solve():
    for windows in (bridge.HALF_WINDOWS, bridge.CLOCK_WINDOWS):
        product = bridge.ideal_balance(16, windows)
        mean = time_stepped_mean(product, 16, windows)
        print(f"windows {windows}: time-stepped mean VA {mean:.9f} at f*Rs*C {product:.9f}")
        # 0.25e-6 of the head voltage is 1 ppm of f*Rs*C
        assert mean == pytest.approx(0.5, abs=0.25e-6)


def test_time_stepping_sees_a_100_ppm_step():
    product = bridge.ideal_balance(16, bridge.CLOCK_WINDOWS) * (1 + 100e-6)
    mean = time_stepped_mean(product, 16, bridge.CLOCK_WINDOWS)
    assert 0.5 - mean == pytest.approx(0.25 * 100e-6, rel=0.1)


def test_a_wider_ph2_lowers_the_balance_by_46_ppm_per_ns():
    period = 1 / 750e3
    nominal = bridge.ideal_balance()
    (ph1, (start, stop)) = bridge.CLOCK_WINDOWS
    wider = bridge.ideal_balance(windows=(ph1, (start, stop + 1e-9 / period)))
    later = bridge.ideal_balance(windows=(ph1, (start + 1e-9 / period, stop + 1e-9 / period)))
    assert (wider - nominal) * 1e6 == pytest.approx(-46, abs=2)
    assert abs(later - nominal) * 1e6 < 0.1


def test_more_cf_lowers_the_error():
    assert bridge.ideal_balance(32) - 1 < (bridge.ideal_balance(16) - 1) / 1.8


def test_steady_state_is_a_fixed_point():
    product = 1.01
    start, mean, decay, mean_gain = bridge.periodic_node_a(product)
    end, cycle_mean = bridge.node_a_cycle(product, start)
    assert end == pytest.approx(start, abs=1e-14)
    assert cycle_mean == pytest.approx(mean, abs=1e-14)
    assert decay == pytest.approx(16 / 17 * math.exp(-(5 / 9) / (16 * product) - (4 / 9) / (17 * product)), rel=1e-12)
    shifted_end, shifted_mean = bridge.node_a_cycle(product, start + 1e-3)
    assert shifted_end - end == pytest.approx(decay * 1e-3, rel=1e-9)
    assert shifted_mean - mean == pytest.approx(mean_gain * 1e-3, rel=1e-9)


# garbled windows

@pytest.mark.parametrize("windows", [
    ((0.0, 3 / 9), (4 / 9, 1.1)),
    ((-0.1, 3 / 9), (4 / 9, 8 / 9)),
    ((0.0, 3 / 9), (8 / 9, 4 / 9)),
    ((0.0, 0.5), (0.4, 0.9)),
    ((0.5, 0.9), (0.0, 0.6)),
    ((0.0, float("nan")), (4 / 9, 8 / 9)),
    ((0.0, 3 / 9),),
    "0 3/9 4/9 8/9",
    None,
])
def test_garbled_windows_raise(windows):
    with pytest.raises(ValueError):
        bridge.ideal_balance(16, windows)


@pytest.mark.parametrize("k", [0, -16, float("inf"), float("nan")])
def test_garbled_cf_raises(k):
    with pytest.raises(ValueError):
        bridge.ideal_balance(k)


def test_garbled_product_raises():
    for product in (0.0, -1.0, float("nan")):
        with pytest.raises(ValueError):
            bridge.periodic_node_a(product)


# tap sources

def tap_rises(pulses):
    """Time of each tap's first rise from its ring node's pulse fields."""
    rises = {}
    for tap, pulse in pulses.items():
        first, _, delay, rise_time, fall_time, width, _ = pulse.split()
        delay, rise_time, fall_time, width = map(float, (delay, rise_time, fall_time, width))
        if first != "0":
            rises[tap] = delay + rise_time / 2
        else:
            rises[tap] = delay + rise_time + width + fall_time / 2
    return rises


def test_taps_rise_at_their_ninths_of_the_period():
    period = 1 / 750e3
    pulses, first_rise = bridge.tap_pulses(period)
    rises = tap_rises(pulses)
    assert first_rise == pytest.approx(0.1 * period, rel=1e-12)
    assert rises["tapa"] == pytest.approx(first_rise, rel=1e-12)
    for tap, fraction in bridge.TAP_RISES.items():
        offset = ((rises[tap] - first_rise) / period - fraction + 0.5) % 1.0 - 0.5
        print(f"{tap} rises {offset * period * 1e12:.3f} ps away from {fraction * 9:.0f}/9 of a period after TAPA")
        assert offset == pytest.approx(0.0, abs=1e-9)


def test_taps_are_high_for_half_a_period():
    period = 1 / 750e3
    pulses, _ = bridge.tap_pulses(period)
    for pulse in pulses.values():
        first, second, _, rise_time, fall_time, width, cycle = pulse.split()
        ring_high = float(width) + float(rise_time) if first == "0" else float(cycle) - float(width) - float(rise_time)
        assert ring_high == pytest.approx(period / 2, rel=1e-9)


def test_taps_refuse_a_ramp_longer_than_the_half_period():
    with pytest.raises(bridge.BridgeError):
        bridge.tap_pulses(30e-9)


# cycle figures from waves

def synthetic_waves(period=1e-6, cycles=8, va_mean=0.6, ripple=0.03, vb=0.598, points=400):
    """Clock windows with linear edges 1 % of a period long, and a sine on VA, so every figure is exact."""
    t = np.linspace(0, (cycles + 0.5) * period, int((cycles + 0.5) * points) + 1)
    phase = (t / period - 0.1) % 1.0

    def window(start, stop):
        width = stop - start
        since = (phase - start) % 1.0
        since = np.where(since > width / 2 + 0.5, since - 1.0, since)
        return 1.2 * np.clip(np.minimum(since, width - since) / 0.01 + 0.5, 0, 1)

    va = va_mean + ripple * np.sin(2 * np.pi * (phase - 0.1))
    return {"tapa": (t, window(0.0, 0.5)), "ph1": (t, window(0.0, 1 / 3)), "ph2": (t, window(4 / 9, 8 / 9)),
            "va": (t, va), "vb": (t, np.full_like(t, vb))}


def test_cycle_figures_of_a_known_sawtooth():
    waves = synthetic_waves()
    starts, va_starts, means, vb_means, windows = bridge.cycle_figures(waves, 0.6)
    assert np.diff(starts) == pytest.approx(1e-6, rel=1e-9)
    assert means == pytest.approx(0.002, abs=1e-7)
    assert vb_means == pytest.approx(0.598, abs=1e-9)
    assert va_starts == pytest.approx(0.6 - 0.03 * math.sin(0.2 * math.pi), abs=1e-5)
    assert np.array(windows[1]) == pytest.approx(np.tile([4 / 9, 8 / 9], (8, 1)), abs=1e-6)
    assert np.array(windows[0]) == pytest.approx(np.tile([0.0, 1 / 3], (8, 1)), abs=1e-6)


def test_cycle_figures_see_a_swapped_sign():
    waves = synthetic_waves(va_mean=0.596)
    means = bridge.cycle_figures(waves, 0.6)[2]
    assert means == pytest.approx(-0.002, abs=1e-7)


def test_cycle_figures_refuse_a_stopped_clock():
    waves = synthetic_waves()
    t, _ = waves["tapa"]
    waves["tapa"] = (t, np.zeros_like(t))
    with pytest.raises(bridge.BridgeError):
        bridge.cycle_figures(waves, 0.6)


def test_cycle_figures_refuse_a_missing_ph2():
    waves = synthetic_waves()
    t, _ = waves["ph2"]
    waves["ph2"] = (t, np.zeros_like(t))
    with pytest.raises(bridge.BridgeError):
        bridge.cycle_figures(waves, 0.6)


# steady state from settling cycles

def settling(start=0.5993, mean=-17e-6, decay=0.888, gain=0.94, offset=2e-3, cycles=12):
    va_starts = start + offset * decay ** np.arange(cycles + 1)
    means = mean + gain * (va_starts[:-1] - start)
    return va_starts, means


def test_steady_state_of_geometric_settling():
    va_starts, means = settling()
    start, mean, decay = bridge.steady_state(va_starts, means)
    assert start == pytest.approx(0.5993, abs=1e-10)
    assert mean == pytest.approx(-17e-6, abs=1e-10)
    assert decay == pytest.approx(0.888, abs=1e-9)


def test_steady_state_from_below_and_above():
    for offset in (-3e-3, 3e-3):
        start, mean, _ = bridge.steady_state(*settling(offset=offset, mean=40e-6))
        assert mean == pytest.approx(40e-6, abs=1e-10)
        assert start == pytest.approx(0.5993, abs=1e-10)


@pytest.mark.parametrize("change", ["short", "unequal", "growing", "nan"])
def test_steady_state_refuses_garbled_cycles(change):
    va_starts, means = settling()
    if change == "short":
        va_starts, means = va_starts[:5], means[:4]
    elif change == "unequal":
        means = means[:-2]
    elif change == "growing":
        va_starts, means = settling(decay=1.05)
    else:
        means[3] = np.nan
    with pytest.raises(bridge.BridgeError):
        bridge.steady_state(va_starts, means)


# balance between two runs

def run_at(product, head=1.2, excess=-60e-6):
    """A run of a bridge whose mean VA - VB follows the ideal one shifted by excess in f*Rs*C."""
    start, mean, decay, _ = bridge.periodic_node_a(product / (1 + excess))
    return bridge.Run(product / 1e-6, product, head * (mean - 0.5), head * start, head / 2, decay, bridge.CLOCK_WINDOWS, 12, 1.0)


def test_crossing_finds_the_shifted_balance_in_either_order():
    ideal = bridge.ideal_balance()
    first, second = run_at(ideal * 0.999), run_at(ideal * 1.001)
    for pair in ((first, second), (second, first)):
        x, start = bridge.crossing(*pair)
        assert (1 / x - 1) / ideal - 1 == pytest.approx(-60e-6, abs=0.5e-6)
        assert start == pytest.approx(1.2 * bridge.periodic_node_a(ideal)[0], abs=2e-6)


def test_crossing_refuses_runs_on_one_side():
    ideal = bridge.ideal_balance()
    with pytest.raises(bridge.BridgeError):
        bridge.crossing(run_at(ideal * 1.001), run_at(ideal * 1.003))


def test_crossing_refuses_a_line_of_the_wrong_slope():
    ideal = bridge.ideal_balance()
    first, second = run_at(ideal * 0.999), run_at(ideal * 1.001)
    doubled = dataclasses.replace(second, mean=second.mean * 2 - first.mean)
    flipped = dataclasses.replace(second, mean=-second.mean)
    for bad in (doubled, flipped):
        with pytest.raises(bridge.BridgeError):
            bridge.crossing(first, bad)


def test_preset_at_the_cycle_start_is_the_steady_start():
    product = bridge.ideal_balance()
    assert bridge.preset_for(product, 1.2, phase=1.0) == pytest.approx(1.2 * bridge.periodic_node_a(product)[0], rel=1e-12)
    assert bridge.preset_for(product, 1.2) < bridge.preset_for(product, 1.2, phase=1.0)


# command bench

def test_bench_fails_outside_signoff(monkeypatch, capsys):
    for name in ("CORNER", "PROCESS", "VDD", "TEMP", "HEADER", "NETLIST", "DIR"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert bridge.main([]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def parse_pulse(text, vddd=1.2):
    first, second, delay, rise, fall, width, period = text.split()
    level = {"0": 0.0, "{vddd}": vddd}
    return level[first], level[second], float(delay), float(rise), float(width), float(period)


def level_at(text, time, vddd=1.2):
    """Level of a pulse source at a time away from its edges."""
    first, second, delay, ramp, width, period = parse_pulse(text, vddd)
    if time < delay:
        return first
    into = (time - delay) % period
    return second if ramp <= into < ramp + width else first


def test_window_pulses_are_high_inside_their_windows_only():
    period = 1e-6
    windows = {"ph1": (0.0, 3 / 9), "ph2": (4 / 9, 8 / 9), "tapa": (0.0, 0.5)}
    pulses = bridge.window_pulses(period, windows, ramp=1e-9, phase=0.9)
    first_rise = 0.1 * period
    for name, (rise, fall) in windows.items():
        for fraction in np.linspace(0.02, 0.98, 49):
            time = first_rise + period + fraction * period
            inside = rise + 0.01 < fraction < fall - 0.01
            outside = fraction < rise - 0.01 or fraction > fall + 0.01
            if inside:
                assert level_at(pulses[name], time) == 1.2, (name, fraction)
            elif outside:
                assert level_at(pulses[name], time) == 0.0, (name, fraction)


def test_window_pulses_start_high_inside_a_window_that_holds_the_start():
    pulses = bridge.window_pulses(1e-6, {"late": (0.8, 0.95)}, ramp=1e-9, phase=0.9)
    first, second, delay, _, width, _ = parse_pulse(pulses["late"])
    assert (first, second) == (1.2, 0.0)
    assert delay == pytest.approx(0.05e-6 - 0.5e-9)
    assert width == pytest.approx(0.85e-6 - 1e-9)


def test_window_pulses_refuse_a_ramp_longer_than_the_window():
    with pytest.raises(bridge.BridgeError):
        bridge.window_pulses(1e-6, {"ph1": (0.0, 0.001)}, ramp=2e-9)
    with pytest.raises(bridge.BridgeError):
        bridge.window_pulses(1e-6, {"ph1": (0.5, 0.4)}, ramp=1e-9)
