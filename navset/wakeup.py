"""Wake-up bench: release from power-down, PRE, and acquisition to 0.1 %."""

import sys

import numpy as np

from navset import loop, meter, spice

RAMP = 1e-6
RELEASE = 2e-6
PRECHARGE = 25e-6
AFTER_PRE_CYCLES = 150
BAND = 1e-3
FINAL_GROUPS = 3
FINAL_AGREEMENT = 1e-4
EDGE = 0.2e-9


def settle_time(times, release=RELEASE, band=BAND, cycles=meter.CHOPPER_CYCLES):
    """Time from release until every later chopper-period average stays within band of the final one.

    The final frequency is the mean over the last three whole chopper periods, which must lie
    within 100 ppm of each other. The settling time is taken at the end of the last group
    outside the band, or at the start of the first group where none is.
    """
    times = np.asarray(times, dtype=float)
    times = times[times >= release]
    groups = meter.group_frequencies(times, cycles)
    if len(groups) < FINAL_GROUPS + 1:
        raise meter.MeterError(f"{len(times)} edges after release, too few chopper periods to find a final frequency")
    count = len(groups) * cycles
    final = FINAL_GROUPS * cycles / (times[count] - times[count - FINAL_GROUPS * cycles])
    last = groups[-FINAL_GROUPS:]
    if (last.max() - last.min()) / final > FINAL_AGREEMENT:
        raise meter.MeterError(f"the last three chopper periods lie {(last.max() - last.min()) / final * 1e6:.0f} ppm apart, "
                               f"so there is no final frequency to settle to")
    outside = np.flatnonzero(np.abs(groups / final - 1) > band)
    if len(outside) == 0:
        return times[0] - release, final
    return times[(outside[-1] + 1) * cycles] - release, final


def sequencer_inputs():
    """PD and PRE as the sequencer drives them: PD falls at release, PRE is high for 1250 reference cycles."""
    pre_end = RELEASE + PRECHARGE
    pd = f"pwl(0 {{vddd}} {RELEASE:.9g} {{vddd}} {RELEASE + EDGE:.9g} 0)"
    pre = f"pwl(0 0 {RELEASE:.9g} 0 {RELEASE + EDGE:.9g} {{vddd}} {pre_end:.9g} {{vddd}} {pre_end + EDGE:.9g} 0)"
    return pd, pre


def bench_wakeup(conditions):
    rs, c = loop.rc_product(conditions)
    stop = RELEASE + PRECHARGE + AFTER_PRE_CYCLES * rs * c
    pd, pre = sequencer_inputs()
    body = spice.template("wakeup.sp", sources=loop.sources(pd_input=pd, pre_input=pre, rail_start="0"), core=spice.CORE,
                          options=spice.solver_options(), tmax=spice.MAX_STEP, stop=f"{stop:.9g}")
    found = spice.run(conditions, "wakeup", body, "NAVSET wake-up from power-down")
    t, v = meter.read_wave(conditions.folder / "wakeup_fout.txt")
    times = meter.crossings(t, v, conditions.vddd / 2)
    settle, final = settle_time(times)
    cycles = int(np.sum(times >= RELEASE))
    cpu = spice.CPU["wakeup"]
    print(f"final_hz = {final:.9g}")
    print(f"final_frc = {final * rs * c:.9g}")
    print(f"settle_us = {settle * 1e6:.6g}")
    print(f"cycles = {cycles}")
    print(f"cpu_per_cycle_s = {cpu / max(cycles, 1):.4g}")
    log = (conditions.folder / "wakeup.log").read_text()
    print(f"timepoints_per_cycle = {loop.timepoints(log) / max(cycles, 1):.4g}")
    return found


def main():
    return spice.bench_main("wakeup", bench_wakeup, (meter.MeterError, loop.BenchError))


if __name__ == "__main__":
    sys.exit(main())
