"""Loop gain arithmetic tests."""

import math

import pytest

from navset import gain


def test_spice_numbers_with_scales():
    assert gain.spice_number("25.8u") == pytest.approx(25.8e-6)
    assert gain.spice_number("1e-3") == pytest.approx(1e-3)
    assert gain.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(gain.GainError):
        gain.spice_number("abc")


def test_effective_units_count_co_in_full_and_output_capacitance_in_quarters():
    text = """XCo1 VOP VON cap_cmim w=10u l=10u $ unit
XCo2 VON VOP cap_cmim w=10u l=10u $ unit
XCm1 VOP VSS cap_cmim w=10u l=10u $ half
XCf1 VON vlg cap_cmim w=10u l=20u $ half of two units
XC PLATE VSS cap_cmim w=10u l=10u $ not on the outputs
"""
    assert gain.effective_units(text, 100e-12) == pytest.approx(2 + 0.25 + 0.5)


def test_effective_units_refuse_a_filter_without_output_capacitance():
    with pytest.raises(gain.GainError):
        gain.effective_units("XC PLATE VSS cap_cmim w=10u l=10u\n", 100e-12)


def test_phase_margin_of_a_pure_integrator_is_ninety_degrees():
    assert gain.phase_margin(0.01, node_a_cycles=0.0, delay_cycles=0.0) == pytest.approx(90.0, abs=1e-6)


def test_phase_margin_at_the_nominal_gain_and_its_trend():
    nominal = gain.phase_margin(1 / 16)
    crossover = 0.0
    # hand solve of K/(w sqrt(1 + (8.5 w)^2)) = 1 for K = 1/16
    for _ in range(200):
        crossover = (1 / 16) / math.hypot(1.0, 8.5 * crossover) if crossover else 1 / 16
    expected = 90 - math.degrees(math.atan(8.5 * crossover)) - math.degrees(0.5 * crossover)
    assert nominal == pytest.approx(expected, abs=0.05)
    assert 55 < nominal < 65
    assert gain.phase_margin(1.2 / 16) < nominal < gain.phase_margin(0.8 / 16)


def test_phase_margin_refuses_a_negative_gain():
    with pytest.raises(gain.GainError):
        gain.phase_margin(-0.01)


def test_loop_ratio_is_one_at_the_plan_values():
    # 3.3 uS into 25 pF with 1.2 /V, Rs*C = 1/f: K = f/16 at 750 kHz
    rs, c = 1.333e6, 1e-12
    units = 3.3e-6 * 0.3 * 1.2 / (750e3 / 16) / c
    assert gain.loop_ratio(3.3e-6, 1 / (750e3 * c), 1.2, 1.2, units) == pytest.approx(1.0, rel=1e-9)
    assert gain.loop_ratio(6.6e-6, 1 / (750e3 * c), 1.2, 1.2, units) == pytest.approx(2.0, rel=1e-9)
    assert rs > 0
