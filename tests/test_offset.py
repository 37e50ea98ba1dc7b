"""Residual offset arithmetic tests."""

import pytest

from navset import offset


def test_residual_offset_of_a_known_transconductor():
    # Gm 4 uS, offset +10 uV: -0.04 nA at zero input, +0.36 nA at 100 uV
    assert offset.residual_offset(-0.04, 0.36, 100e-6) == pytest.approx(10e-6)


def test_residual_offset_keeps_its_sign():
    assert offset.residual_offset(0.04, 0.44, 100e-6) == pytest.approx(-10e-6)


def test_residual_offset_refuses_a_gain_of_the_wrong_sign():
    with pytest.raises(offset.OffsetError):
        offset.residual_offset(0.36, -0.04, 100e-6)
    with pytest.raises(offset.OffsetError):
        offset.residual_offset(0.1, 0.1, 100e-6)


def test_chopper_phases_break_before_make_and_window_holds_whole_periods():
    period = 10e-6
    fields = {key: float(value) for key, value in offset.chopper_timing(period).items()}
    ramp = 1e-9

    # CHOPB falls first, CHOP rises a gap later, CHOP falls before CHOPB rises
    chop_rise, chopb_fall = fields["delay"], fields["delayb"]
    chop_fall = chop_rise + ramp + fields["width"]
    chopb_rise = chopb_fall + ramp + fields["widthb"]
    assert chop_rise - chopb_fall == pytest.approx(offset.GAP)
    assert chopb_rise - chop_fall == pytest.approx(offset.GAP)
    assert chop_fall - chop_rise == pytest.approx(period / 2 - offset.GAP)

    # the window holds whole periods and starts between edges
    span = fields["to"] - fields["from"]
    assert span == pytest.approx(offset.MEASURE_PERIODS * period)
    into_period = (fields["from"] - chop_rise) % period
    assert 0.1 * period < into_period < 0.4 * period
    assert fields["to"] < fields["stop"]


def test_chopper_timing_refuses_a_period_too_short_for_its_gap():
    with pytest.raises(offset.OffsetError):
        offset.chopper_timing(50e-9)
