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
    with pytest.raises(loop.BenchError):
        loop.control_for([-0.1, 0.0, 0.1], [700e3, 760e3, 740e3], 750e3)


def test_control_for_follows_the_curvature_through_three_points():
    controls = np.array([-0.1, 0.0, 0.1])
    frequencies = 750e3 * np.exp(1.3 * controls + 2.0 * controls ** 2)
    control, slope = loop.control_for(controls, frequencies, 750e3 * math.exp(1.3 * 0.03 + 2.0 * 0.03 ** 2))
    assert control == pytest.approx(0.03, abs=1e-9)
    assert slope == pytest.approx(1.3 + 4.0 * 0.03, rel=1e-6)


def test_control_for_refuses_a_target_far_outside_the_sweep():
    with pytest.raises(loop.BenchError):
        loop.control_for([-0.1, 0.0, 0.1], 750e3 * np.exp(1.3 * np.array([-0.1, 0.0, 0.1])), 2 * 750e3)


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


# near-lock presets

def test_ring_presets_leave_one_stage_to_switch_first():
    nodes = loop.ring_presets()
    levels = [nodes[f"xcore.xvco.r{k}"] for k in range(9)]
    assert levels[0] == "{vdd}" and levels[1] == "0" and levels[8] == "{vdd}"
    inconsistent = [k for k in range(9) if (levels[k] == "0") == (levels[(k + 1) % 9] == "0")]
    assert inconsistent == [8]


def test_ic_card_writes_every_node_once():
    nodes = {f"n{k}": float(k) / 10 for k in range(14)} | {"x": "{vdd}"}
    card = loop.ic_card(nodes)
    assert all(line.startswith(".ic ") for line in card.splitlines())
    assert card.count("v(") == 15
    assert "v(n13)=1.3" in card and "v(x)={vdd}" in card


# settling of a near-lock run

def decaying_groups(first_ppm, tau_cycles, count, final=750e3):
    """Chopper-period frequencies of a first-order approach to final."""
    cycles = np.arange(count) * 8 + 4
    return final * (1 + first_ppm * 1e-6 * np.exp(-cycles / tau_cycles))


def test_settle_state_waits_for_three_close_periods():
    groups = decaying_groups(100.0, 16.0, 3)
    assert not loop.settle_state(groups, 5.0)["settled"]
    groups = decaying_groups(100.0, 16.0, 9)
    state = loop.settle_state(groups, 5.0)
    assert state["settled"]
    assert state["spread_ppm"] <= 5.0
    assert state["first_ppm"] == pytest.approx(100 * math.exp(-4 / 16), rel=0.05)


def test_settle_state_holds_off_until_the_minimum_cycles():
    groups = np.full(4, 750e3)
    groups[0] *= 1 + 1000e-6
    state = loop.settle_state(groups, 5.0)
    assert state["spread_ppm"] == pytest.approx(0.0, abs=1e-9)
    assert state["minimum_cycles"] == pytest.approx(17 * math.log(1.4 * 1000 / 5), rel=1e-3)
    assert not state["settled"]


def test_settle_state_sign_of_the_first_error():
    above = loop.settle_state(decaying_groups(+200.0, 16.0, 12), 5.0)
    below = loop.settle_state(decaying_groups(-200.0, 16.0, 12), 5.0)
    assert above["first_ppm"] > 0 > below["first_ppm"]
    assert above["minimum_cycles"] == pytest.approx(below["minimum_cycles"], rel=1e-3)


def test_settle_state_waits_on_a_plateau_away_from_the_target():
    groups = np.full(4, 750e3)
    plain = loop.settle_state(groups, 5.0)
    assert plain["settled"]
    held = loop.settle_state(groups, 5.0, target=750e3 * (1 + 200e-6))
    assert held["minimum_cycles"] == pytest.approx(17 * math.log(1.4 * 200 / 5), rel=1e-3)
    assert not held["settled"]
    below = loop.settle_state(groups, 5.0, target=750e3 * (1 - 200e-6))
    assert below["minimum_cycles"] == pytest.approx(held["minimum_cycles"], rel=1e-3)


def test_settle_state_refuses_a_bad_threshold():
    with pytest.raises(loop.BenchError):
        loop.settle_state(decaying_groups(100.0, 16.0, 5), 0.0)


def test_timepoints_reads_the_last_rusage():
    text = "Accepted timepoints = 100\nfoo\nAccepted timepoints = 2500\n"
    assert loop.timepoints(text) == 2500
    with pytest.raises(loop.BenchError):
        loop.timepoints("no usage here")


# node A preset

def test_node_a_preset_charges_back_to_the_value_at_the_rise():
    tau = 1.33e6 * 16e-12
    start = loop.node_a_preset(0.5986, 1.194, tau, 72e-9)
    assert start < 0.5986
    reached = 1.194 - (1.194 - start) * math.exp(-72e-9 / tau)
    assert reached == pytest.approx(0.5986, abs=1e-12)
    assert 0.5986 - start == pytest.approx((1.194 - 0.5986) * 72e-9 / tau, rel=0.01)


def test_node_a_preset_with_no_lead_is_the_value_itself():
    assert loop.node_a_preset(0.6, 1.2, 2e-5, 0.0) == pytest.approx(0.6, abs=1e-15)


def test_node_a_preset_refuses_impossible_inputs():
    with pytest.raises(loop.BenchError):
        loop.node_a_preset(0.6, 0.5, 2e-5, 1e-8)
    with pytest.raises(loop.BenchError):
        loop.node_a_preset(0.6, 1.2, 2e-5, -1e-8)


# near-lock runs side by side

def fake_near_lock(conditions, name, threshold_ppm):
    """Stands in for a near-lock run: writes in its folder, books CPU, fails for a name with 'bad'."""
    (conditions.folder / "vco_taps.txt").write_text(name)
    loop.spice.CPU[f"{name}_vco"] = 1.5
    if "bad" in name:
        raise loop.BenchError(f"{name}: not settled")
    return {"name": name, "folder": str(conditions.folder), "threshold": threshold_ppm}


def test_side_by_side_keeps_order_folders_and_cpu(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "near_lock", fake_near_lock)
    monkeypatch.setattr(loop.spice, "CPU", {"before": 2.0})
    base = loop.spice.Conditions("tt", "tt", 1.2, 1.2, 27.0, tmp_path / "h", tmp_path / "n", tmp_path)
    outcomes = loop.side_by_side([(base, "first", 5.0), (base, "second", 10.0)])
    assert [result["name"] for result, _ in outcomes] == ["first", "second"]
    assert [result["threshold"] for result, _ in outcomes] == [5.0, 10.0]
    assert (tmp_path / "first" / "vco_taps.txt").read_text() == "first"
    assert (tmp_path / "second" / "vco_taps.txt").read_text() == "second"
    assert loop.spice.CPU == {"before": 2.0, "first_vco": 1.5, "second_vco": 1.5}


def test_side_by_side_reports_a_failed_run_and_keeps_the_other(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "near_lock", fake_near_lock)
    base = loop.spice.Conditions("tt", "tt", 1.2, 1.2, 27.0, tmp_path / "h", tmp_path / "n", tmp_path)
    for names in (("good", "bad"), ("bad", "good")):
        outcomes = loop.side_by_side([(base, names[0], 5.0), (base, names[1], 5.0)])
        failed = names.index("bad")
        assert outcomes[failed] == (None, "bad: not settled")
        assert outcomes[1 - failed][0]["name"] == "good" and outcomes[1 - failed][1] is None
        with pytest.raises(loop.BenchError, match="bad: not settled"):
            loop.first_error(outcomes)
