"""Stability of the VCO's centre-current loop."""

import re
import sys

import numpy as np

from navset import spice

CELL = "navset_vco"
OPEN_CELL = "navset_vco_open"
PASS_MODEL = "sg13_lv_pmos"
PASS_DRAIN = "x"
PASS_GATE = "out"
BREAK_NET = "loop_drain"
POINTS_PER_DECADE = 40
START_HZ = 10
STOP_HZ = 1e9
TEMPERATURES = (-40, 125)
SUPPLIES = (1.08, 1.32)


class StabilityError(RuntimeError):
    """A loop-gain run that gives no phase margin."""


# broken cell

def open_loop_cell(netlist_text):
    """Subcircuit navset_vco_open: navset_vco with the pass device's drain cut from X.

    The cut's two ends become the last two ports, the pass device's drain first.
    """
    text = re.sub(r"\n\+", " ", netlist_text)
    lines, inside, found = [], False, []
    for line in text.splitlines():
        words = re.split(r"\s\$", line)[0].split()
        if not words or words[0].startswith("*"):
            continue
        lowered = [word.lower() for word in words]
        if lowered[:1] == [".subckt"] and len(words) > 1:
            inside = lowered[1] == CELL
            if inside:
                lines.append(" ".join([".subckt", OPEN_CELL, *words[2:], BREAK_NET, PASS_DRAIN]))
            continue
        if not inside:
            continue
        if lowered[:1] == [".ends"]:
            lines.append(f".ends {OPEN_CELL}")
            break
        if (len(words) > 5 and lowered[0].startswith("x") and lowered[5] == PASS_MODEL
                and lowered[1] == PASS_DRAIN and lowered[2] == PASS_GATE):
            found.append(words[0])
            words[1] = BREAK_NET
        lines.append(" ".join(words))
    else:
        raise StabilityError(f"no complete subcircuit {CELL} in the netlist")
    if len(found) != 1:
        raise StabilityError(f"{CELL} must hold one {PASS_MODEL} with drain {PASS_DRAIN.upper()} and gate "
                             f"{PASS_GATE.upper()}, found {len(found)}")
    return "\n".join(lines) + "\n"


# loop gain

def loop_gain(tv, ti):
    """Middlebrook's loop gain from the voltage and current injection ratios."""
    return (tv * ti - 1) / (tv + ti + 2)


def read_ratios(path):
    """(f, Tv, Ti) from the wrdata file of the bench."""
    try:
        text = path.read_text()
    except OSError as error:
        raise StabilityError(f"{path}: cannot read ({error.strerror})") from None
    lines = [line.split() for line in text.splitlines() if line.strip()]
    expected = ["frequency", "tv_re", "tv_im", "ti_re", "ti_im"]
    if not lines or [name.lower() for name in lines[0]] != expected:
        raise StabilityError(f"{path}: header is not {' '.join(expected)}")
    rows = lines[1:]
    if len(rows) < 2:
        raise StabilityError(f"{path}: fewer than two frequencies")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(expected):
            raise StabilityError(f"{path}:{number}: {len(row)} columns, header has {len(expected)}")
    try:
        data = np.array([[float(field) for field in row] for row in rows])
    except ValueError:
        raise StabilityError(f"{path}: a field that is not a number") from None
    if not np.isfinite(data).all():
        raise StabilityError(f"{path}: NaN or infinity")
    if not (np.diff(data[:, 0]) > 0).all():
        raise StabilityError(f"{path}: frequencies do not rise")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def phase_margin(frequency, gain):
    """(margin in degrees, crossover in Hz) at the lowest margin over every unity crossing of |T|.

    T must be a negative-feedback loop gain, above 1 and within 90 degrees of zero phase at the
    lowest frequency.
    """
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise StabilityError(f"|T| is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, not above 1")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90:
        raise StabilityError(f"T has {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, so the loop is not negative feedback")
    level = np.log(magnitude)
    crossings = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    if not len(crossings):
        raise StabilityError(f"|T| stays above 1 up to {frequency[-1]:.3g} Hz")
    found = []
    for index in crossings:
        share = level[index] / (level[index] - level[index + 1])
        crossover = np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index]))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        found.append((180 + angle, crossover))
    return min(found)


def check_operating_point(log, where):
    """Refuse an operating point that only ngspice's transient fallback found."""
    if "transient op" in log.lower():
        raise StabilityError(f"{where}: the operating point converged only by the transient fallback")


# bench

def corner_points(conditions):
    """The corner's own point, then each of -40 and 125 C at 1.08 and 1.32 V that differs from it."""
    points = [conditions]
    for temp in TEMPERATURES:
        for vdd in SUPPLIES:
            point = conditions.at(temp, vdd)
            if (point.temp, point.vdd) != (conditions.temp, conditions.vdd):
                points.append(point)
    return points


def worst(results):
    """The (margin, crossover, point) of lowest margin."""
    if not results:
        raise StabilityError("no loop-gain run gave a margin")
    return min(results, key=lambda result: result[0])


def run_point(conditions, open_cell, name):
    data = f"{name}.txt"
    (conditions.folder / data).unlink(missing_ok=True)
    body = open_cell + spice.template("vco_rv.sp", points=POINTS_PER_DECADE, start=f"{START_HZ:g}",
                                      stop=f"{STOP_HZ:g}", data=data)
    spice.run(conditions, name, body, "VCO centre-current loop gain")
    check_operating_point((conditions.folder / f"{name}.log").read_text(), f"{name} at {conditions.label}")
    frequency, tv, ti = read_ratios(conditions.folder / data)
    return phase_margin(frequency, loop_gain(tv, ti))


def bench(conditions):
    try:
        open_cell = open_loop_cell(conditions.netlist.read_text())
    except OSError as error:
        raise StabilityError(f"cannot read the netlist {conditions.netlist}: {error.strerror}") from None
    results = []
    for index, point in enumerate(corner_points(conditions)):
        margin, crossover = run_point(point, open_cell, f"vco_rv_{index}")
        print(f"vco_rv at {point.label}: phase margin {margin:.2f} deg at {crossover / 1e6:.3g} MHz", file=sys.stderr)
        results.append((margin, crossover, point))
    margin, crossover, point = worst(results)
    print(f"pm_corner_deg = {results[0][0]:.4g}")
    print(f"pm_deg = {margin:.4g}")
    print(f"crossover_hz = {crossover:.4g}")
    print(f"worst_temp = {point.temp:g}")
    print(f"worst_vdd = {point.vdd:g}")


def main():
    return spice.bench_main("vco_rv", bench, (StabilityError,))


if __name__ == "__main__":
    sys.exit(main())
