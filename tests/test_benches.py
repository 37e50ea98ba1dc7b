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


def test_wakeup_stops_once_settled_with_the_settling_time_of_a_long_run():
    final, tau = 750e3, 40e-6
    law = lambda t: final * (1 - 0.05 * math.exp(-(t - 2e-6) / tau))
    settle = tau * math.log(50)
    group = 8 / final
    assert not wakeup.settled_for_good(edges_of(law, 2e-6 + settle + 2 * group, 2e-6))
    stopped = edges_of(law, 2e-6 + settle + 10 * group, 2e-6)
    assert wakeup.settled_for_good(stopped)
    long_run = edges_of(law, 480e-6, 2e-6)
    assert wakeup.settle_time(stopped)[0] == pytest.approx(wakeup.settle_time(long_run)[0], abs=1.01 * group)


def test_tail_of_a_geometric_approach_from_either_side():
    for sign in (1, -1):
        groups = [750e3 * (1 - sign * 1e-3 * 0.5 ** k) for k in range(3)]
        assert wakeup.tail(groups) == pytest.approx(sign * 750e3 * 1e-3 * 0.25, rel=1e-9)
    assert wakeup.tail([750e3, 750e3 + 3, 750e3 + 1]) == 0.0
    assert wakeup.tail([750e3, 750e3 + 1, 750e3 + 3]) == 0.0


def test_wakeup_does_not_stop_on_a_late_excursion():
    final = 750e3
    late = lambda t: final * (1.003 if 150e-6 < t < 160e-6 else 1.0)
    assert not wakeup.settled_for_good(edges_of(late, 175e-6, 2e-6))
    assert wakeup.settled_for_good(edges_of(late, 220e-6, 2e-6))


def test_wakeup_does_not_stop_on_a_loop_still_moving_either_way():
    for sign in (1, -1):
        times = edges_of(lambda t: 750e3 * (1 + sign * 50.0 * t), 480e-6, 2e-6)
        assert not wakeup.settled_for_good(times)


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


# near-lock runs side by side and shared between benches

HEADER = "* tt\n.lib models.lib mos_tt\n.option seed=1\n.temp 27\n.param vdd=1.2\n.param vddd=1.2\n"


def bench_conditions(tmp_path, bench="lock", corner="tt", header=HEADER, cells="* cells\n"):
    """Conditions as signoff hands them to a bench, in spec/BENCH/CORNER of a run folder."""
    folder = tmp_path / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells)
    return loop.spice.Conditions(corner, "tt", 1.2, 1.2, 27.0, folder / "header.spice", folder / "cells.spice", folder)


def fake_near_lock(conditions, name, threshold_ppm, currents=False):
    """Stands in for a near-lock run: logs each call, books CPU, fails at 125 C."""
    with open(conditions.folder.parent / "calls.txt", "a") as calls:
        calls.write(f"{conditions.temp:g} {conditions.vdd:g}\n")
    (conditions.folder / "vco_taps.txt").write_text(f"{conditions.temp:g}")
    loop.spice.CPU[name] = loop.spice.CPU.get(name, 0.0) + 1.5
    if conditions.temp == 125:
        raise loop.BenchError("125 C: not settled")
    return {"temp": conditions.temp, "vdd": conditions.vdd, "threshold": threshold_ppm, "currents": currents}


def calls(tmp_path):
    path = tmp_path / "spec" / loop.SHARED_FOLDER / "calls.txt"
    return path.read_text().split("\n")[:-1] if path.exists() else []


def test_side_by_side_keeps_order_folders_and_cpu(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "near_lock", fake_near_lock)
    monkeypatch.setattr(loop.spice, "CPU", {"before": 2.0})
    base = bench_conditions(tmp_path, "loop_temp")
    outcomes = loop.side_by_side([base.at(temp=-40), base.at(temp=27)])
    assert [result["temp"] for result, _ in outcomes] == [-40, 27]
    assert all(result["threshold"] == loop.SETTLE_PPM and result["currents"] for result, _ in outcomes)
    folders = [loop.shared_folder(base.at(temp=temp)) for temp in (-40, 27)]
    assert folders[0] != folders[1]
    assert [(folder / "vco_taps.txt").read_text() for folder in folders] == ["-40", "27"]
    assert all(folder.parent == tmp_path / "spec" / loop.SHARED_FOLDER for folder in folders)
    assert loop.spice.CPU == {"before": 2.0, "near_lock": 3.0}


def test_side_by_side_reports_a_failed_run_and_keeps_the_other(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "near_lock", fake_near_lock)
    base = bench_conditions(tmp_path, "loop_temp")
    for temps in ((27, 125), (125, 27)):
        outcomes = loop.side_by_side([base.at(temp=temp) for temp in temps])
        failed = temps.index(125)
        assert outcomes[failed] == (None, "125 C: not settled")
        assert outcomes[1 - failed][0]["temp"] == 27 and outcomes[1 - failed][1] is None
        with pytest.raises(loop.BenchError, match="125 C: not settled"):
            loop.first_error(outcomes)
    # the second round read both runs, the failed one too, from the first
    assert sorted(calls(tmp_path)) == ["125 1.2", "27 1.2"]


def test_benches_at_the_same_conditions_share_one_run(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "near_lock", fake_near_lock)
    lock = bench_conditions(tmp_path, "lock", "ss_cold")
    supply = bench_conditions(tmp_path, "supply", "ss_cold_temp_-40", header="* ss_cold temp=-40\n" + HEADER[5:])
    first = loop.shared_near_lock(lock)
    second = loop.shared_near_lock(supply.at(vdd=1.2))
    assert second == first and calls(tmp_path) == ["27 1.2"]
    loop.shared_near_lock(supply.at(vdd=1.32))
    assert calls(tmp_path) == ["27 1.2", "27 1.32"]


def test_runs_asked_at_once_are_made_once(tmp_path, monkeypatch):
    def slow(conditions, name, threshold_ppm, currents=False):
        import time
        time.sleep(0.3)
        return fake_near_lock(conditions, name, threshold_ppm, currents)

    monkeypatch.setattr(loop, "near_lock", slow)
    base = bench_conditions(tmp_path, "loop_temp")
    outcomes = loop.side_by_side([base, base, base])
    assert [result["temp"] for result, _ in outcomes] == [27, 27, 27]
    assert calls(tmp_path) == ["27 1.2"]


def test_shared_runs_differ_with_cells_header_or_seed_and_not_with_header_comments(tmp_path):
    base = loop.shared_folder(bench_conditions(tmp_path / "a"))
    assert base.name == loop.shared_folder(bench_conditions(tmp_path / "b", header="* other words\n" + HEADER)).name
    assert base.name == loop.shared_folder(bench_conditions(tmp_path / "g", cells="* The cells of bench active\n")).name
    assert base.name != loop.shared_folder(bench_conditions(tmp_path / "c", cells="* cells\nR1 a b 1k\n")).name
    assert base.name != loop.shared_folder(bench_conditions(tmp_path / "d", header=HEADER.replace("mos_tt", "mos_ss"))).name
    assert base.name != loop.shared_folder(bench_conditions(tmp_path / "e", header=HEADER.replace("seed=1", "seed=2"))).name
    assert base.name != loop.shared_folder(bench_conditions(tmp_path / "f").at(temp=125)).name


def test_shared_run_outside_a_sign_off_folder_stays_in_the_bench_folder(tmp_path):
    folder = tmp_path / "work"
    folder.mkdir()
    (folder / "h.spice").write_text(HEADER)
    (folder / "n.spice").write_text("* cells\n")
    conditions = loop.spice.Conditions("tt", "tt", 1.2, 1.2, 27.0, folder / "h.spice", folder / "n.spice", folder)
    assert loop.shared_folder(conditions).parent == folder / loop.SHARED_FOLDER


def test_shared_run_fails_on_a_missing_netlist_or_a_garbled_result(tmp_path, monkeypatch):
    conditions = bench_conditions(tmp_path)
    conditions.netlist.unlink()
    with pytest.raises(loop.BenchError, match="cannot read"):
        loop.shared_folder(conditions)
    conditions = bench_conditions(tmp_path / "x")
    folder = loop.shared_folder(conditions)
    folder.mkdir(parents=True)
    (folder / "result.json").write_text("{not json")
    monkeypatch.setattr(loop, "near_lock", fake_near_lock)
    with pytest.raises(loop.BenchError, match="not JSON"):
        loop.shared_near_lock(conditions)
