"""Wake-up time from the FOUT record of the wake-up bench."""

import os
import sys
from pathlib import Path

import numpy as np

from navset import meter

RELEASE = 2e-6
BAND = 1e-3
FINAL_GROUPS = 2
FINAL_AGREEMENT = 1e-4


def settle_time(times, release=RELEASE, band=BAND, cycles=meter.CHOPPER_CYCLES):
    """Time from release until every later chopper-period average stays within band of the final one.

    The final frequency is the mean over the last two whole chopper periods. The
    settling time is taken at the end of the last group outside the band, or at
    the start of the first group where none is.
    """
    times = np.asarray(times, dtype=float)
    times = times[times >= release]
    groups = meter.group_frequencies(times, cycles)
    if len(groups) < FINAL_GROUPS + 1:
        raise meter.MeterError(f"{len(times)} edges after release, too few chopper periods to find a final frequency")
    count = len(groups) * cycles
    final = FINAL_GROUPS * cycles / (times[count] - times[count - FINAL_GROUPS * cycles])
    if abs(groups[-1] / groups[-2] - 1) > FINAL_AGREEMENT:
        raise meter.MeterError(f"the last two chopper periods differ by {abs(groups[-1] / groups[-2] - 1) * 1e6:.0f} ppm, "
                               f"so there is no final frequency to settle to")
    outside = np.flatnonzero(np.abs(groups / final - 1) > band)
    if len(outside) == 0:
        return times[0] - release, final
    return times[(outside[-1] + 1) * cycles] - release, final


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    level = float(os.environ.get("SIGNOFF_VDDD") or os.environ.get("SIGNOFF_VDD") or "nan") / 2
    if not np.isfinite(level):
        print("wakeup: SIGNOFF_VDDD and SIGNOFF_VDD are unset", file=sys.stderr)
        return 1
    try:
        t, v = meter.read_wave(folder / "wakeup_fout.txt")
        settle, final = settle_time(meter.crossings(t, v, level))
    except meter.MeterError as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1
    print(f"final_hz = {final:.9g}")
    print(f"settle_us = {settle * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
