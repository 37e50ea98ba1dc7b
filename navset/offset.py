"""Residual offset of the chopped filter."""

import argparse
import sys

from navset import bridge, loop, spice

CHOPPER_DIVIDE = 8
GAP = 3e-9
SETTLE_PERIODS = 6
MEASURE_PERIODS = 6
STEP = 100e-6
MAX_STEP = "50n"
TEMPERATURES = bridge.TEMPERATURES


class OffsetError(RuntimeError):
    """A run that can't give its residual offset."""


def chopper_timing(period, gap=GAP, periods=SETTLE_PERIODS + MEASURE_PERIODS):
    """Deck fields for CHOP and CHOPB at this chopper period and the averaging window.

    The window starts a quarter period after a CHOP rise, so it never cuts an edge's charge,
    and holds MEASURE_PERIODS whole periods.
    """
    if not period > 20 * gap:
        raise OffsetError(f"chopper period {period:g} s is too short for a {gap:g} s gap")
    delay = period / 4
    start = delay + SETTLE_PERIODS * period + period / 4
    return {"period": f"{period:.9g}", "delay": f"{delay + gap:.9g}", "width": f"{period / 2 - gap - 1e-9:.9g}",
            "delayb": f"{delay:.9g}", "widthb": f"{period / 2 + gap - 1e-9:.9g}",
            "from": f"{start:.9g}", "to": f"{start + MEASURE_PERIODS * period:.9g}",
            "stop": f"{delay + (periods + 1) * period:.9g}"}


def residual_offset(base_na, step_na, step=STEP):
    """Input offset in V from the output current at zero input and at a step of the input.

    The current is Gm*(vin - offset), so a step adds Gm*step.
    """
    gain = (step_na - base_na) / step
    if not gain > 0:
        raise OffsetError(f"output current moves {step_na - base_na:.4g} nA for a {step * 1e6:g} uV step, not up")
    return -base_na / gain


def run_offset(conditions, name):
    rs, c = loop.rc_product(conditions)
    period = CHOPPER_DIVIDE * rs * c
    # The filter alone has no clock-generator snap to hold the step down, so a period of about
    # 10 us takes 50 ns steps between the chopper edges.
    body = spice.template("filter_offset.sp", options=spice.solver_options(spice.RELTOL, klu=True), tmax=MAX_STEP,
                          step=f"{STEP:g}", **chopper_timing(period))
    found = spice.run(conditions, name, body, "NAVSET filter residual offset")
    try:
        offset = residual_offset(found["base_current_na"], found["step_current_na"])
    except KeyError as missing:
        raise OffsetError(f"{name} at {conditions.label} printed no {missing}") from None
    print(f"{name} at {conditions.label}: chopper at {1 / period:.5g} Hz, residual offset {offset * 1e6:.4g} uV, "
          f"{spice.CPU[name]:.3g} CPU-s", file=sys.stderr, flush=True)
    return offset


def bench_offset(conditions):
    """One sample: residual offset at -40, 27 and 125 C, and its share of the loop error."""
    offsets = []
    for temp in TEMPERATURES:
        here = conditions.at(temp=temp)
        offset = run_offset(here, f"offset_{bridge.tag(temp)}".rstrip("_"))
        print(f"{bridge.tag(temp)}offset_uv = {offset * 1e6:.5g}")
        offsets.append(offset)

    # shift of f*Rs*C where VA - VB settles at the offset, about -4*offset/VDDA
    shifts = [1 - 4 * offset / conditions.vdd for offset in offsets]
    print(f"drift_uv = {(max(offsets) - min(offsets)) * 1e6:.5g}")
    print(f"line_error_ppm = {loop.line_error_ppm(TEMPERATURES, shifts):.5g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m navset.offset",
                                     description="Residual offset of the chopped filter at -40, 27 and 125 C.")
    parser.parse_args(argv)
    return spice.bench_main("filter_offset", bench_offset, (OffsetError, loop.BenchError))


if __name__ == "__main__":
    sys.exit(main())
