"""Frequency meter tests."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from navset.meter import (
    MeterError,
    crossings,
    group_frequencies,
    measure,
    read_wave,
    settling,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PPM = 1e-6

# load case generator
_spec = importlib.util.spec_from_file_location("make_square_waves", CASES / "make_square_waves.py")
waves = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(waves)


def case(name):
    return CASES / name


# check generated cases

def test_regenerated_cases_match_committed_files(tmp_path):
    waves.write_cases(tmp_path)
    generated = sorted(path.name for path in tmp_path.glob("*.txt"))
    committed = sorted(path.name for path in CASES.glob("*.txt"))
    assert generated == committed, "tests/cases holds .txt files that make_square_waves.py does not write"
    for name in generated:
        assert (tmp_path / name).read_bytes() == case(name).read_bytes(), f"{name} differs from a fresh run of make_square_waves.py"


def test_committed_cases_are_small():
    for path in CASES.glob("*.txt"):
        assert path.stat().st_size < 200_000, f"{path.name} is {path.stat().st_size} bytes"


# measure nominal frequency

# The edges are straight and every corner is a sample, so interpolation is
# exact apart from rounding to 11 digits (about 1e-15 s, or 1e-4 ppm of a group).
# That leaves a wide margin under 1 ppm.

def test_750k_wave_reads_750k_within_1ppm():
    result = measure(case("square_750k.txt"), waves.LEVEL)
    error = result.frequency / waves.NOMINAL_HZ - 1
    assert abs(error) < 1 * PPM, f"750 kHz wave read {result.frequency} Hz, {error / PPM:.3f} ppm off"
    assert len(result.groups) == waves.NOMINAL_PERIODS // 8
    assert np.all(np.abs(result.groups / waves.NOMINAL_HZ - 1) < 1 * PPM), f"group error over 1 ppm: {result.groups}"


def test_750k_wave_falling_edges_read_750k_within_1ppm():
    result = measure(case("square_750k.txt"), waves.LEVEL, edge="falling")
    assert abs(result.frequency / waves.NOMINAL_HZ - 1) < 1 * PPM, f"falling edges read {result.frequency} Hz"


def test_750k_case_defeats_a_meter_without_interpolation():
    t, v = read_wave(case("square_750k.txt"))
    first_high = np.flatnonzero((v[:-1] < waves.LEVEL) & (v[1:] >= waves.LEVEL)) + 1
    groups = group_frequencies(t[first_high])
    worst = np.max(np.abs(groups / waves.NOMINAL_HZ - 1))
    assert worst > 10 * PPM, f"first-sample crossings are within {worst / PPM:.2f} ppm, the case cannot tell interpolation apart"


# catch factor of 2

def test_1m5_wave_reads_1m5_not_750k():
    result = measure(case("square_1m5.txt"), waves.LEVEL)
    assert abs(result.frequency / waves.DOUBLE_HZ - 1) < 1 * PPM, f"1.5 MHz wave read {result.frequency} Hz"
    assert result.edges == waves.NOMINAL_PERIODS, f"{result.edges} rising edges, {waves.NOMINAL_PERIODS} in the wave"


def test_750k_wave_does_not_read_1m5():
    result = measure(case("square_750k.txt"), waves.LEVEL)
    assert abs(result.frequency / waves.DOUBLE_HZ - 1) > 0.4, f"750 kHz wave read {result.frequency} Hz"
    assert result.edges == waves.NOMINAL_PERIODS, f"{result.edges} rising edges, {waves.NOMINAL_PERIODS} in the wave"


# tell edges apart

@pytest.mark.parametrize("edge, index", [("rising", 0), ("falling", 1)])
def test_30pct_duty_edges_land_on_known_times(edge, index):
    known = waves.duty_rises_falls()[index]
    t, v = read_wave(case("duty30_750k.txt"))
    found = crossings(t, v, waves.LEVEL, edge)
    assert len(found) == len(known), f"{len(found)} {edge} crossings, {len(known)} expected"
    worst = np.max(np.abs(found - known))
    assert worst < 1e-12, f"{edge} crossings are up to {worst:.3g} s from the known {edge} times"


def test_30pct_duty_second_vector_is_inverted():
    rises, falls = waves.duty_rises_falls()
    t, v = read_wave(case("duty30_750k.txt"), column=2)
    assert np.max(np.abs(crossings(t, v, waves.LEVEL, "rising") - falls)) < 1e-12, "v(fout_b) rises must match v(fout) falls"
    t, v = read_wave(case("duty30_750k.txt"), column="v(fout_b)")
    assert np.max(np.abs(crossings(t, v, waves.LEVEL, "falling") - rises)) < 1e-12, "column by name must select v(fout_b)"


# follow stepped frequency

def expected_frequency(group_hz):
    return 8 * len(group_hz) / sum(8 / f for f in group_hz)


@pytest.mark.parametrize(
    "name, group_hz, settled",
    [("step_up.txt", waves.STEP_UP_HZ, True), ("step_down.txt", waves.STEP_DOWN_HZ, False)],
)
def test_stepped_wave_groups_last_and_settling(name, group_hz, settled):
    result = measure(case(name), waves.LEVEL)
    assert np.allclose(result.groups, group_hz, rtol=1e-3 * PPM, atol=0), f"{name} groups {result.groups}, expected {group_hz}"
    assert result.last == pytest.approx(group_hz[-1], rel=1e-3 * PPM), f"{name} last group {result.last}"
    assert result.frequency == pytest.approx(expected_frequency(group_hz), rel=1e-3 * PPM), f"{name} mean {result.frequency}"

    step_ppm = abs(group_hz[-1] - group_hz[-2]) / group_hz[-2] / PPM
    assert result.settle_ppm == pytest.approx(step_ppm, rel=1e-4), f"{name} settle_ppm {result.settle_ppm}, expected {step_ppm}"
    assert settling(result.groups) == (settled, pytest.approx(step_ppm, rel=1e-4)), f"{name} settling at 5 ppm"


def test_stepped_wave_tail_is_not_a_group():
    result = measure(case("step_up.txt"), waves.LEVEL)
    assert result.edges == 8 * len(waves.STEP_UP_HZ) + waves.STEP_TAIL_PERIODS, f"{result.edges} rising edges"
    assert len(result.groups) == len(waves.STEP_UP_HZ), "the partial group at the end must be dropped"


def test_start_skips_the_first_two_groups():
    periods = np.concatenate([np.full(8, 1 / f) for f in waves.STEP_UP_HZ])
    rises, _ = waves.edge_times(periods, 0.5)
    result = measure(case("step_up.txt"), waves.LEVEL, start=rises[16] - 1e-9)
    assert np.allclose(result.groups, waves.STEP_UP_HZ[2:], rtol=1e-3 * PPM, atol=0), f"groups after start {result.groups}"


def test_measure_needs_two_whole_groups():
    late = waves.FIRST_RISE + (waves.NOMINAL_PERIODS - 12) / waves.NOMINAL_HZ
    with pytest.raises(MeterError, match="two groups"):
        measure(case("square_750k.txt"), waves.LEVEL, start=late)


# check group arithmetic

def test_group_frequencies_use_whole_groups_only():
    times = np.arange(25) * 1e-6
    assert np.allclose(group_frequencies(times), [1e6, 1e6, 1e6]), "25 crossings hold three groups of 8"
    assert len(group_frequencies(times[:24])) == 2, "24 crossings hold two groups of 8"
    assert np.allclose(group_frequencies(times, cycles=4), np.full(6, 1e6))


def test_group_frequencies_follow_each_group():
    periods = np.concatenate((np.full(8, 1e-6), np.full(8, 0.5e-6)))
    times = np.concatenate(([0.0], np.cumsum(periods)))
    assert np.allclose(group_frequencies(times), [1e6, 2e6], rtol=1e-12)


@pytest.mark.parametrize("earlier, later", [(750e3, 750.003e3), (750.003e3, 750e3)])
def test_settling_compares_last_two_groups_in_both_orders(earlier, later):
    settled, difference = settling([700e3, earlier, later])
    assert settled, f"{earlier} then {later} differ by {difference} ppm, within 5 ppm"
    assert difference == pytest.approx(abs(later - earlier) / earlier / PPM, rel=1e-9)
    assert not settling([earlier, later], ppm=3.0)[0], "4 ppm must fail a 3 ppm limit"
    assert not settling([earlier, later, 700e3])[0], "a jump in the last group must not count as settled"


def test_settling_needs_two_groups():
    with pytest.raises(MeterError):
        settling([750e3])


# find crossings

def test_sample_exactly_at_level_counts_once():
    t = np.arange(9.0)
    v = np.array([0.0, 0.6, 1.2, 0.6, 0.0, 0.6, 0.6, 1.2, 1.2])
    assert list(crossings(t, v, 0.6, "rising")) == [1.0, 5.0]
    assert list(crossings(t, v, 0.6, "falling")) == [3.0]


def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    v = np.array([0.0, 0.2, 1.0, 0.0])
    assert crossings(t, v, 0.6, "rising") == pytest.approx([2.0])
    assert crossings(t, v, 0.6, "falling") == pytest.approx([3.4])


def test_unknown_edge_name_raises():
    with pytest.raises(MeterError, match="unknown edge"):
        crossings(np.arange(3.0), np.arange(3.0), 1.0, edge="both")


# read files

def test_repeated_breakpoint_row_is_dropped():
    rows = case("square_750k.txt").read_text().splitlines()[1:]
    t, v = read_wave(case("square_750k.txt"))
    assert len(rows) - len(set(rows)) == 1, "square_750k.txt must hold one repeated row"
    assert len(t) == len(rows) - 1
    assert np.all(np.diff(t) > 0)


@pytest.mark.parametrize(
    "name, message",
    [
        ("garbled_text.txt", "not a number"),
        ("garbled_truncated.txt", "columns"),
        ("garbled_backwards.txt", "time does not increase"),
        ("equal_time.txt", "time does not increase"),
        ("not_finite.txt", "NaN or infinity"),
        ("no_header.txt", "no header"),
        ("short.txt", "samples"),
        ("no_singlescale.txt", "wr_singlescale"),
        ("empty.txt", "empty"),
        ("missing.txt", "cannot read"),
    ],
)
def test_bad_file_raises_meter_error(name, message):
    with pytest.raises(MeterError, match=message):
        read_wave(case(name))


def test_meter_error_is_a_value_error():
    assert issubclass(MeterError, ValueError)


@pytest.mark.parametrize("column", [0, 2, "v(fout_b)"])
def test_bad_column_raises(column):
    with pytest.raises(MeterError):
        read_wave(case("square_750k.txt"), column=column)


# run command line

def run_meter(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "navset.meter", *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True, timeout=30,
    )


def test_cli_prints_frequency_settling_and_groups():
    run = run_meter(case("square_750k.txt"), "--level", "0.6", "--start", "1e-6", "--cycles", "8", "--edge", "rising")
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["frequency_hz", "settle_ppm", "groups"], run.stdout
    values = dict(line.split(" = ") for line in lines)
    assert abs(float(values["frequency_hz"]) / waves.NOMINAL_HZ - 1) < 1 * PPM, run.stdout
    assert float(values["settle_ppm"]) < 1e-3, run.stdout
    assert values["groups"] == "8", run.stdout


@pytest.mark.parametrize("name", ["garbled_text.txt", "missing.txt"])
def test_cli_fails_on_bad_file(name):
    run = run_meter(case(name), "--level", "0.6")
    assert run.returncode == 1, f"exit {run.returncode} on {name}"
    assert run.stdout == ""
    assert "meter:" in run.stderr
