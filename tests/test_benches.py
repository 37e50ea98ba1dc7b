"""Bench arithmetic tests."""

import math

import numpy as np
import pytest

from navset import loop, meter, wakeup


# window mean

def test_window_mean_of_a_ramp_is_its_midpoint():
    t = np.array([0.0, 0.3, 1.1, 2.0, 4.0])
    assert loop.window_mean(t, 2 * t, 0.5, 3.5) == pytest.approx(4.0, rel=1e-12)


def test_window_mean_weights_by_time_not_by_sample():
    t = np.array([0.0, 0.1, 0.2, 0.3, 1.0, 1.0 + 1e-9, 4.0])
    v = np.where(t < 1.0 + 1e-10, 1.0, 3.0)
    assert loop.window_mean(t, v, 0.0, 4.0) == pytest.approx(2.5, rel=1e-6)


def test_window_mean_refuses_a_window_outside_the_record():
    t = np.linspace(0, 1, 11)
    with pytest.raises(loop.BenchError):
        loop.window_mean(t, t, 0.5, 1.5)
    with pytest.raises(loop.BenchError):
        loop.window_mean(t, t, 0.6, 0.4)


# loop error against the line

def test_line_error_of_a_bump_at_the_middle():
    assert loop.line_error_ppm((-40, 27, 125), (1.0, 1.0002, 1.0)) == pytest.approx(200.0, rel=1e-6)


def test_line_error_with_unequal_ends_and_its_sign():
    line = 1.0 + 0.0004 * 67 / 165
    expected = (1.0001 - line) / line * 1e6
    assert loop.line_error_ppm((-40, 27, 125), (1.0, 1.0001, 1.0004)) == pytest.approx(expected, rel=1e-9)
    assert expected < -60
    mirrored = 1.0004 - 0.0004 * 67 / 165
    assert loop.line_error_ppm((-40, 27, 125), (1.0004, 1.0001, 1.0)) == pytest.approx((1.0001 - mirrored) / mirrored * 1e6, rel=1e-9)


def test_line_error_refuses_temperatures_out_of_order():
    with pytest.raises(loop.BenchError):
        loop.line_error_ppm((27, -40, 125), (1.0, 1.0, 1.0))


# supply sensitivity

def test_supply_change_is_a_magnitude():
    assert loop.supply_change_ppm(1.0, 0.9992) == pytest.approx(800.0, rel=1e-9)
    assert loop.supply_change_ppm(1.0, 1.0003) == pytest.approx(300.0, rel=1e-9)


def test_supply_change_takes_the_largest_magnitude_in_either_order():
    assert loop.supply_change_ppm([1.0, 1.0], [0.9992, 1.0003]) == pytest.approx(800.0, rel=1e-9)
    assert loop.supply_change_ppm([1.0, 1.0], [1.0003, 0.9992]) == pytest.approx(800.0, rel=1e-9)


# VCO control for a target

def test_control_for_inverts_an_exponential_vco():
    controls = np.array([-0.1, 0.1])
    frequencies = 750e3 * np.exp(1.5 * controls)
    control, slope = loop.control_for(controls, frequencies, 750e3 * math.exp(0.06))
    assert control == pytest.approx(0.04, abs=1e-12)
    assert slope == pytest.approx(1.5, rel=1e-12)


def test_control_for_refuses_a_falling_vco():
    with pytest.raises(loop.BenchError):
        loop.control_for([-0.1, 0.1], [800e3, 700e3], 750e3)


# wake-up time

def edges_of(frequency_of_time, stop, start=0.0):
    """Rising-edge times of a clock whose frequency follows a function of time."""
    times = [start]
    while times[-1] < stop:
        times.append(times[-1] + 1 / frequency_of_time(times[-1]))
    return np.array(times)


def test_settle_time_of_an_exponential_approach():
    final, tau = 750e3, 40e-6
    times = edges_of(lambda t: final * (1 - 0.05 * math.exp(-(t - 2e-6) / tau)), 480e-6, 2e-6)
    settle, found = wakeup.settle_time(times)
    expected = tau * math.log(50)
    assert found == pytest.approx(final, rel=2e-5)
    assert expected - 12e-6 < settle < expected + 12e-6


def test_settle_time_from_above_equals_from_below():
    final, tau = 750e3, 40e-6
    below = edges_of(lambda t: final * (1 - 0.05 * math.exp(-(t - 2e-6) / tau)), 480e-6, 2e-6)
    above = edges_of(lambda t: final * (1 + 0.05 * math.exp(-(t - 2e-6) / tau)), 480e-6, 2e-6)
    assert wakeup.settle_time(above)[0] == pytest.approx(wakeup.settle_time(below)[0], abs=12e-6)


def test_settle_time_ignores_edges_before_release():
    times = edges_of(lambda t: 750e3 if t > 2e-6 else 10e6, 300e-6, 0.0)
    settle, _ = wakeup.settle_time(times)
    assert settle < 12e-6


def test_settle_time_refuses_a_loop_still_moving():
    times = edges_of(lambda t: 750e3 * (1 + 50.0 * t), 480e-6, 2e-6)
    with pytest.raises(meter.MeterError):
        wakeup.settle_time(times)


def test_wakeup_post_fails_on_a_missing_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    assert wakeup.main() == 1


# near-lock preset

def test_preset_splits_the_control_and_covers_every_capacitor_array():
    card = loop.preset(-0.05)
    assert card.startswith(".ic ")
    assert "v(xcore.vop)={0.6*vdd + -0.025}" in card
    assert "v(xcore.von)={0.6*vdd - -0.025}" in card
    assert sum(f"v(xcore.xbridge.xcf{k}.1)={{vdd/2}}" in card for k in range(1, 17)) == 16
    assert sum(f"v(xcore.xfilter.xco{k}.1)={{0.6*vdd + -0.025}}" in card for k in range(1, 8)) == 7
