#!/usr/bin/env python3
"""Square-wave cases for the meter tests. Every .txt file in tests/cases is written by this script."""

import sys
from pathlib import Path

import numpy as np

SEED = 20240
LOW = 0.0
HIGH = 1.2
LEVEL = 0.6
EDGE_TIME = 20e-9
FIRST_RISE = 0.4e-6

NOMINAL_HZ = 750e3
DOUBLE_HZ = 1.5e6
NOMINAL_PERIODS = 66

DUTY = 0.3
DUTY_FIRST_RISE = 0.25e-6
DUTY_PERIODS = 20

GROUP_CYCLES = 8
STEP_UP_HZ = (720e3, 745e3, 749.25e3, 749.997e3, 750e3)
STEP_DOWN_HZ = (780e3, 755e3, 750.75e3, 750.006e3, 750e3)
STEP_TAIL_PERIODS = 3


def edge_times(periods, duty):
    """Mid-level rising and falling times for a list of period lengths."""
    rises = FIRST_RISE + np.concatenate(([0.0], np.cumsum(periods)[:-1]))
    falls = rises + duty * np.asarray(periods)
    return rises, falls


def trapezoid(rises, falls, rng):
    """Sample a trapezoid wave on an uneven grid that contains every corner."""
    half = EDGE_TIME / 2
    stop = falls[-1] + 2 * EDGE_TIME

    # place corners
    corner_t = [0.0]
    corner_v = [LOW]
    for rise, fall in zip(rises, falls):
        corner_t += [rise - half, rise + half, fall - half, fall + half]
        corner_v += [LOW, HIGH, HIGH, LOW]
    corner_t.append(stop)
    corner_v.append(LOW)
    corner_t = np.array(corner_t)
    corner_v = np.array(corner_v)

    # add points inside edges and plateaus
    points = [corner_t]
    for begin, end in zip(corner_t[:-1], corner_t[1:]):
        count = rng.integers(1, 4) if np.isclose(end - begin, EDGE_TIME, rtol=1e-6) else rng.integers(2, 6)
        points.append(rng.uniform(begin, end, count))
    t = np.unique(np.concatenate(points))
    return t, np.interp(t, corner_t, corner_v)


def format_rows(names, columns, repeat=()):
    """Text in the ngspice wrdata layout with numdgt=10; rows in repeat are written twice."""
    lines = ["".join(f" {name:<16} " for name in names)]
    for index, row in enumerate(zip(*columns)):
        line = "".join(f"{value: .10e} " for value in row)
        lines.append(line)
        if index in repeat:
            lines.append(line)
    return "\n".join(lines) + "\n"


def square(frequency, periods, duty, rng, repeat_breakpoint=False):
    rises, falls = edge_times(np.full(periods, 1 / frequency), duty)
    t, v = trapezoid(rises, falls, rng)

    # repeat one corner row because ngspice can write a breakpoint twice
    repeat = ()
    if repeat_breakpoint:
        repeat = (int(np.searchsorted(t, rises[5] - EDGE_TIME / 2)),)
    return format_rows(["time", "v(fout)"], [t, v], repeat)


def stepped(group_hz, rng):
    periods = np.concatenate([np.full(GROUP_CYCLES, 1 / f) for f in group_hz])
    periods = np.concatenate((periods, np.full(STEP_TAIL_PERIODS, 1 / group_hz[-1])))
    rises, falls = edge_times(periods, 0.5)
    t, v = trapezoid(rises, falls, rng)
    return format_rows(["time", "v(fout)"], [t, v])


def duty_rises_falls():
    """Known mid-level crossings of the duty case."""
    period = 1 / NOMINAL_HZ
    rises = DUTY_FIRST_RISE + period * np.arange(DUTY_PERIODS)
    return rises, rises + DUTY * period


def complementary(rng):
    rises, falls = duty_rises_falls()
    t, v = trapezoid(rises, falls, rng)
    return format_rows(["time", "v(fout)", "v(fout_b)"], [t, v, HIGH - v])


def broken(good):
    """Faulty files made from the head of a good one."""
    lines = good.splitlines(keepends=True)[:80]
    header, rows = lines[0], lines[1:]

    text = rows[:]
    text[30] = text[30][:18] + " fout            \n"

    truncated = rows[:]
    truncated[-1] = truncated[-1][:18] + "\n"

    backwards = rows[:]
    backwards[40], backwards[41] = backwards[41], backwards[40]

    not_finite = rows[:]
    not_finite[50] = not_finite[50][:18] + " nan             \n"

    equal_time = rows[:]
    equal_time[60] = equal_time[59][:18] + f"{HIGH / 3: .10e} \n"

    return {
        "garbled_text.txt": header + "".join(text),
        "garbled_truncated.txt": header + "".join(truncated),
        "garbled_backwards.txt": header + "".join(backwards),
        "not_finite.txt": header + "".join(not_finite),
        "equal_time.txt": header + "".join(equal_time),
        "no_header.txt": "".join(rows),
        "short.txt": header + "".join(rows[:5]),
        "no_singlescale.txt": scale_per_vector(rows[:20]),
        "empty.txt": "",
    }


def scale_per_vector(rows):
    """Rows as wrdata writes them without wr_singlescale, time before every vector."""
    lines = ["".join(f" {name:<16} " for name in ("time", "v(fout)", "time", "v(fout_b)"))]
    for row in rows:
        time, value = row.split()
        lines.append(" " + "  ".join((time, value, time, value)) + " ")
    return "\n".join(lines) + "\n"


def cases():
    rng = np.random.default_rng(SEED)
    files = {
        "square_750k.txt": square(NOMINAL_HZ, NOMINAL_PERIODS, 0.5, rng, repeat_breakpoint=True),
        "square_1m5.txt": square(DOUBLE_HZ, NOMINAL_PERIODS, 0.5, rng),
        "duty30_750k.txt": complementary(rng),
        "step_up.txt": stepped(STEP_UP_HZ, rng),
        "step_down.txt": stepped(STEP_DOWN_HZ, rng),
    }
    files.update(broken(files["square_750k.txt"]))
    return files


def write_cases(directory):
    directory = Path(directory)
    for name, text in cases().items():
        (directory / name).write_text(text)
        print(f"wrote {directory / name} ({len(text)} bytes)")


if __name__ == "__main__":
    write_cases(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
