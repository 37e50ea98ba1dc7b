"""FOUT frequency meter."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

EDGES = ("rising", "falling")
MINIMUM_SAMPLES = 16
CHOPPER_CYCLES = 8


class MeterError(ValueError):
    """A waveform that cannot be measured."""


@dataclass(frozen=True)
class Measurement:
    frequency: float
    groups: np.ndarray
    last: float
    settle_ppm: float
    edges: int


def read_wave(path, column=1, minimum_samples=MINIMUM_SAMPLES):
    """Return (t, v) from an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    column is the vector index after time (1 is the first vector) or its name.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeterError(f"{path}: cannot read ({error.strerror})") from None
    lines = text.splitlines()
    if not text.strip():
        raise MeterError(f"{path}: empty file")

    # read header
    names = lines[0].split()
    if _is_number(names[0]):
        raise MeterError(f"{path}: no header line of vector names")
    if len(names) < 2:
        raise MeterError(f"{path}: header names no vector after {names[0]}")
    if names[0] in names[1:]:
        raise MeterError(f"{path}: scale repeats in the header, write it with 'set wr_singlescale'")
    index = _column_index(path, names, column)

    # parse rows
    rows = []
    numbers = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeterError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeterError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        numbers.append(number)
    if not rows:
        raise MeterError(f"{path}: header but no samples")
    data = np.array(rows)
    numbers = np.array(numbers)

    # reject NaN and infinity
    bad = ~np.isfinite(data).all(axis=1)
    if bad.any():
        raise MeterError(f"{path}:{numbers[bad][0]}: NaN or infinity")

    # drop repeated breakpoints
    t = data[:, 0]
    v = data[:, index]
    repeat = np.concatenate(([False], (np.diff(t) == 0) & (np.diff(v) == 0)))
    t, v, numbers = t[~repeat], v[~repeat], numbers[~repeat]

    # check time order
    step = np.diff(t)
    if (step <= 0).any():
        number = numbers[1:][step <= 0][0]
        raise MeterError(f"{path}:{number}: time does not increase")

    if len(t) < minimum_samples:
        raise MeterError(f"{path}: {len(t)} samples, at least {minimum_samples} are needed")
    return t, v


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def _column_index(path, names, column):
    if isinstance(column, str):
        if column not in names[1:]:
            raise MeterError(f"{path}: no vector named {column}, header has {' '.join(names)}")
        return names.index(column, 1)
    if not 1 <= column < len(names):
        raise MeterError(f"{path}: column {column} out of range, header has {' '.join(names)}")
    return column


def crossings(t, v, level, edge="rising"):
    """Times where v crosses level on the given edge, linearly interpolated.

    A sample exactly at level counts as high, so a crossing that passes
    through a sample is found once.
    """
    if edge not in EDGES:
        raise MeterError(f"unknown edge '{edge}', use one of {', '.join(EDGES)}")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeterError("t and v must be 1-D arrays of equal length")

    # find bracketing samples
    high = v >= level
    if edge == "rising":
        before = np.flatnonzero(~high[:-1] & high[1:])
    else:
        before = np.flatnonzero(high[:-1] & ~high[1:])
    after = before + 1

    # interpolate linearly
    t0, t1 = t[before], t[after]
    v0, v1 = v[before], v[after]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def group_frequencies(times, cycles=CHOPPER_CYCLES):
    """Mean frequency of each whole group of cycles periods, cycles / (t[k + cycles] - t[k])."""
    if int(cycles) != cycles or cycles < 1:
        raise MeterError(f"cycles must be a positive integer, got {cycles}")
    cycles = int(cycles)
    times = np.asarray(times, dtype=float)
    count = max(len(times) - 1, 0) // cycles
    starts = times[0:count * cycles:cycles]
    ends = times[cycles:count * cycles + 1:cycles]
    return cycles / (ends - starts)


def settling(frequencies, ppm=5.0):
    """Return (settled, difference_ppm) for the last two groups.

    difference_ppm is |f[-1] - f[-2]| / f[-2] in ppm.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if len(frequencies) < 2:
        raise MeterError(f"settling needs two groups, got {len(frequencies)}")
    difference = abs(frequencies[-1] - frequencies[-2]) / frequencies[-2] * 1e6
    return bool(difference <= ppm), float(difference)


def measure(path, level, start=0.0, cycles=CHOPPER_CYCLES, edge="rising", column=1):
    """Measure the frequency of a wrdata file over whole groups of cycles periods after start.

    frequency is the time-weighted mean of the group frequencies, which is the
    number of whole-group periods over their total time. edges counts every
    crossing after start, including those past the last whole group.
    """
    t, v = read_wave(path, column=column)
    times = crossings(t, v, level, edge)
    times = times[times >= start]

    groups = group_frequencies(times, cycles)
    if len(groups) < 2:
        raise MeterError(
            f"{path}: {len(times)} {edge} crossings of {level} after {start} s, "
            f"two groups of {cycles} periods need {2 * cycles + 1}"
        )
    periods = len(groups) * cycles
    frequency = periods / (times[periods] - times[0])
    settle_ppm = settling(groups)[1]
    return Measurement(
        frequency=float(frequency),
        groups=groups,
        last=float(groups[-1]),
        settle_ppm=settle_ppm,
        edges=len(times),
    )


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m navset.meter", description="Measure FOUT from an ngspice wrdata file.")
    parser.add_argument("file")
    parser.add_argument("--level", type=float, required=True, help="threshold in V")
    parser.add_argument("--start", type=float, default=0.0, help="ignore crossings before this time in s")
    parser.add_argument("--cycles", type=int, default=CHOPPER_CYCLES, help="periods per group")
    parser.add_argument("--edge", choices=EDGES, default="rising")
    parser.add_argument("--column", type=int, default=1, help="vector index after time")
    arguments = parser.parse_args(argv)

    try:
        result = measure(arguments.file, arguments.level, arguments.start, arguments.cycles, arguments.edge, arguments.column)
    except MeterError as error:
        print(f"meter: {error}", file=sys.stderr)
        return 1

    print(f"frequency_hz = {result.frequency:.12g}")
    print(f"settle_ppm = {result.settle_ppm:.6g}")
    print(f"groups = {len(result.groups)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
