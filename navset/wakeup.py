"""Wake-up bench: release from power-down, PRE, and acquisition to 0.1 %."""

import sys

import numpy as np

from navset import loop, meter, spice

RAMP = 1e-6
RELEASE = 2e-6
PRECHARGE = 25e-6
AFTER_PRE_CYCLES = 220
FIRST_CHECK_CYCLES = 40
CHECK_CYCLES = 2 * meter.CHOPPER_CYCLES
BAND = 1e-3
FINAL_GROUPS = 3
FINAL_AGREEMENT = 1e-4
EDGE = 0.2e-9


def tail(groups):
    """What is left of an exponential approach after the last of three chopper-period averages.

    Where the last two steps have one sign and the second is the smaller, the approach is taken
    as geometric with ratio r = d2/d1, and d2*r/(1 - r) of it is still to come; otherwise the
    steps are the solver's scatter around the end, and nothing is.
    """
    first, middle, last = np.asarray(groups, dtype=float)[-FINAL_GROUPS:]
    d1, d2 = middle - first, last - middle
    if d1 * d2 > 0 and abs(d2) < abs(d1):
        ratio = d2 / d1
        return float(d2 * ratio / (1 - ratio))
    return 0.0


def settle_time(times, release=RELEASE, band=BAND, cycles=meter.CHOPPER_CYCLES):
    """Time from release until every later chopper-period average stays within band of the final one.

    The last three whole chopper periods must lie within 100 ppm of each other. The final
    frequency is their mean, moved by what remains of the approach where they still step one way
    (tail). The settling time is taken at the end of the last group outside the band, or at the
    start of the first group where none is.
    """
    times = np.asarray(times, dtype=float)
    times = times[times >= release]
    groups = meter.group_frequencies(times, cycles)
    if len(groups) < FINAL_GROUPS + 1:
        raise meter.MeterError(f"{len(times)} edges after release, too few chopper periods to find a final frequency")
    count = len(groups) * cycles
    mean = FINAL_GROUPS * cycles / (times[count] - times[count - FINAL_GROUPS * cycles])
    last = groups[-FINAL_GROUPS:]
    if (last.max() - last.min()) / mean > FINAL_AGREEMENT:
        raise meter.MeterError(f"the last three chopper periods lie {(last.max() - last.min()) / mean * 1e6:.0f} ppm apart, "
                               f"so there is no final frequency to settle to")
    final = last[-1] + tail(groups) if tail(groups) else mean
    outside = np.flatnonzero(np.abs(groups / final - 1) > band)
    if len(outside) == 0:
        return times[0] - release, final
    return times[(outside[-1] + 1) * cycles] - release, final


def settled_for_good(times, release=RELEASE, band=BAND, cycles=meter.CHOPPER_CYCLES):
    """True once the run can stop: a final frequency exists, less than a tenth of the band of the
    approach remains (tail), and the chopper periods inside the band after the last one outside
    it number at least one more than the three that give the final.
    """
    times = np.asarray(times, dtype=float)
    times = times[times >= release]
    groups = meter.group_frequencies(times, cycles)
    if len(groups) < FINAL_GROUPS + 1:
        return False
    try:
        _, final = settle_time(times, release, band, cycles)
    except meter.MeterError:
        return False
    if abs(tail(groups)) / final > band / 10:
        return False
    outside = np.flatnonzero(np.abs(groups / final - 1) > band)
    inside_after = len(groups) - (outside[-1] + 1 if len(outside) else 0)
    return bool(inside_after >= FINAL_GROUPS + 1)


def sequencer_inputs():
    """PD and PRE as the sequencer drives them: PD falls at release, PRE is high for 1250 reference cycles."""
    pre_end = RELEASE + PRECHARGE
    pd = f"pwl(0 {{vddd}} {RELEASE:.9g} {{vddd}} {RELEASE + EDGE:.9g} 0)"
    pre = f"pwl(0 0 {RELEASE:.9g} 0 {RELEASE + EDGE:.9g} {{vddd}} {pre_end:.9g} {{vddd}} {pre_end + EDGE:.9g} 0)"
    return pd, pre


def bench_wakeup(conditions):
    rs, c = loop.rc_product(conditions)
    period = rs * c
    after_pre = RELEASE + PRECHARGE
    pd, pre = sequencer_inputs()
    body = spice.template("wakeup.sp", sources=loop.sources(pd_input=pd, pre_input=pre, rail_start="0"), core=spice.CORE,
                          options=spice.solver_options(klu=True))
    wave = conditions.folder / "wakeup_fout.txt"
    session = spice.Session(conditions, "wakeup", body, "NAVSET wake-up from power-down")
    try:
        session.save("v(fout)")
        session.command("set wr_singlescale", "set wr_vecnames")
        stop = after_pre + AFTER_PRE_CYCLES * period
        until = after_pre + FIRST_CHECK_CYCLES * period
        session.advance(until, f"tran 1n {1.05 * stop:.9g} 0 {spice.MAX_STEP} uic")
        while True:
            session.command(f"wrdata {wave.name} v(fout)")
            t, v = meter.read_wave(wave)
            if t[-1] < until - period:
                raise loop.BenchError(f"wakeup at {conditions.label}: the transient ended or stalled at {t[-1]:.6g} s")
            times = meter.crossings(t, v, conditions.vddd / 2)
            if settled_for_good(times) or until >= stop:
                break
            until = min(until + CHECK_CYCLES * period, stop)
            session.advance(until)
        rusage = session.command("rusage all")
    finally:
        session.close()
    settle, final = settle_time(times)
    cycles = int(np.sum(times >= RELEASE))
    cpu = spice.CPU["wakeup"]
    print(f"final_hz = {final:.9g}")
    print(f"final_frc = {final * rs * c:.9g}")
    print(f"settle_us = {settle * 1e6:.6g}")
    print(f"cycles = {cycles}")
    print(f"cpu_per_cycle_s = {cpu / max(cycles, 1):.4g}")
    print(f"timepoints_per_cycle = {loop.timepoints(rusage) / max(cycles, 1):.4g}")


def main():
    return spice.bench_main("wakeup", bench_wakeup, (meter.MeterError, loop.BenchError))


if __name__ == "__main__":
    sys.exit(main())
