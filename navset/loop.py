"""Near-lock loop benches: lock, active, loop_temp and supply."""

import argparse
import dataclasses
import fcntl
import hashlib
import json
import math
import multiprocessing
import re
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from navset import meter, spice

MAX_CYCLES = 100
TRIAL_CYCLES = 4
TRIAL_ATTEMPTS = 2
TRIAL_AGREEMENT = 5e-4
SKIPPED_CYCLES = 1
CHECK_CYCLES = meter.CHOPPER_CYCLES
FINAL_GROUPS = 3
START_LIMIT_PPM = 100.0
STEERING_RANGE = 0.2
VCO_CONTROLS = (-0.15, 0.0, 0.15)
VCO_SETTLE_CYCLES = 2
VCO_MEASURE_CYCLES = 3
VCO_SLOWEST = 0.75
IBIAS = "1u"

CF_UNITS = 16

# Every near-lock run settles until its last three chopper-period averages lie within this of
# each other, and the loop has run 17*ln(1.4*e0/threshold) cycles from its start error e0, so
# that under 15 ppm of the start error is left. The rows need far less: |f*Rs*C - 1| is judged
# against 2 %, supply_ppm against 500 ppm and loop_error against 300 ppm. The averages wander by
# 10 to 30 ppm from one chopper period to the next at tt, so a tighter threshold mostly waits for
# three quiet periods (5 ppm took 73 to 89 loop cycles at tt).
SETTLE_PPM = 20.0
SHARED_FOLDER = "shared_runs"


class BenchError(RuntimeError):
    """A bench that can't give its figure."""


# bench text

def sources(pd_input="0", pre_input="0", rail_start="{vdd}", iref=IBIAS):
    """Rails, bias reference and PD and PRE drivers for a loop deck."""
    return spice.template("loop_sources.sp", rail_start=rail_start, iref=iref, pd_input=pd_input, pre_input=pre_input)


def bridge_lines(prefix):
    """The bridge's lines whose instance names start with prefix, as written in circuit/navset_bridge.spice."""
    path = spice.ROOT / "circuit" / "navset_bridge.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    lines = [line.split("$")[0].strip() for line in text.splitlines() if re.match(rf"{prefix}\S*\s", line)]
    if not lines:
        raise BenchError(f"{path.name} has no instance named {prefix}...")
    return lines


# Rs and C of the kit

def rc_product(conditions):
    """Rs and C of the bridge's own geometry at these conditions, with VDDA/2 across Rs as at balance."""
    resistors = [re.sub(r"\bVSS\b", "0", re.sub(r"\bVA\b", "NVA", re.sub(r"\bTOP\b", "NTOP", line)))
                 for line in bridge_lines("XRS")]
    capacitor = [line for line in bridge_lines("XC") if re.match(r"XC\s", line)]
    if len(capacitor) != 1:
        raise BenchError("navset_bridge.spice must hold exactly one switched capacitor XC")
    capacitor = re.sub(r"\bPLATE\b", "CTOP", re.sub(r"\bVSS\b", "0", capacitor[0]))
    body = "\n".join(resistors) + f"""
VTOP NTOP 0 {{vdd}}
VMID NVA 0 {{vdd/2}}
{capacitor}
VC CTOP 0 dc {{vdd/2}} ac 1
.control
op
let rs_ohm = (v(ntop) - v(nva)) / (-i(vtop))
print rs_ohm
ac lin 1 100k 100k
let c_farad = imag(-i(vc)) / (2 * pi * 100e3)
print c_farad
.endc
"""
    found = spice.run(conditions, "rc", body, "Rs and C")
    try:
        return found["rs_ohm"], found["c_farad"]
    except KeyError as missing:
        raise BenchError(f"rc at {conditions.label} printed no {missing}") from None


# VCO alone

def vco_frequencies(conditions, controls=VCO_CONTROLS, target=750e3, vb="{vdd/2}", common="{0.55*vdd}",
                    reltol=spice.RELTOL):
    """TAPA frequency of the bias and VCO alone at each differential control, VB at vb, VOP and VON around common."""
    dwell = (VCO_SETTLE_CYCLES + VCO_MEASURE_CYCLES + 1) / (VCO_SLOWEST * target)
    points = []
    for index, control in enumerate(controls):
        begin = index * dwell
        points += [f"{begin + (1e-9 if index else 0):.9g} {control / 2:.6g}", f"{begin + dwell:.9g} {control / 2:.6g}"]
    body = spice.template("vco_sweep.sp", sources=sources(), steps=" ".join(points), vb=vb, common_mode=common,
                          presets=ic_card(ring_presets("xvco")), options=spice.solver_options(reltol), tmax=spice.MAX_STEP,
                          stop=f"{len(controls) * dwell:.9g}")
    spice.run(conditions, "vco", body, "Bias and VCO")
    t, v = meter.read_wave(conditions.folder / "vco_taps.txt")
    times = meter.crossings(t, v, conditions.vddd / 2)
    found = []
    for index, control in enumerate(controls):
        window = times[(times > index * dwell) & (times < (index + 1) * dwell)][VCO_SETTLE_CYCLES:]
        if len(window) < VCO_MEASURE_CYCLES + 1:
            raise BenchError(f"vco at {conditions.label}: {len(window)} TAPA edges at control {control:g} V, "
                             f"{VCO_MEASURE_CYCLES + 1} needed")
        found.append(VCO_MEASURE_CYCLES / (window[VCO_MEASURE_CYCLES] - window[0]))
    return np.array(found)


def control_for(controls, frequencies, target):
    """Differential control that gives the target, from ln f against control (quadratic through three points).

    Returns the control and the relative gain d(ln f)/d(control) there.
    """
    controls = np.asarray(controls, dtype=float)
    logs = np.log(np.asarray(frequencies, dtype=float))
    if len(controls) != len(logs) or len(controls) < 2:
        raise BenchError("control_for needs at least two controls with a frequency each")
    degree = min(2, len(controls) - 1)
    fit = np.polyfit(controls, logs, degree)
    slope = np.polyder(fit)
    if not all(np.polyval(slope, control) > 0 for control in controls):
        raise BenchError("VCO frequency does not rise with control over the sweep")
    roots = (fit - np.eye(degree + 1)[-1] * math.log(target))
    candidates = [root.real for root in np.roots(roots) if abs(root.imag) < 1e-12]
    low, high = controls.min(), controls.max()
    span = high - low
    inside = [root for root in candidates if low - span <= root <= high + span]
    if not inside:
        raise BenchError(f"no control within {low - span:.3g} to {high + span:.3g} V gives {target:.6g} Hz")
    control = min(inside, key=lambda root: abs(root - (low + high) / 2))
    return float(control), float(np.polyval(slope, control))


# presets

def preset_voltages(conditions, control, vb="{vdd/2}"):
    """Node voltages of the bias, filter and VCO in an operating point at this control.

    The ring's nodes and taps are left out, because the op holds the ring at its balance point.
    """
    body = spice.template("preset_op.sp", sources=sources(), control=f"{control:.9g}", vb=vb)
    spice.run(conditions, "preset", body, "Operating point for the near-lock presets")
    log = (conditions.folder / "preset.log").read_text()
    if "Transient op finished" in log:
        raise BenchError(f"preset at {conditions.label}: the operating point converged only by the transient fallback")
    keep = {}
    for name, value in spice.node_values(log).items():
        block = name.split(".")[0]
        if block in ("xbias", "xfilter", "xvco"):
            if re.match(r"xvco\.(r\d|xc\d\.|tap|p\d|n\d)", name) or "#" in name:
                continue
            keep[f"xcore.{name}"] = value
        elif name in ("ibf", "ibv", "vop", "von"):
            keep[f"xcore.{name}"] = value
        elif name in ("xref.diode", "ibias", "ibias_src"):
            keep[name] = value
    missing = [node for node in ("xcore.vop", "xcore.von", "xcore.ibf", "xref.diode") if node not in keep]
    if missing or not any(name.startswith("xcore.xfilter.") for name in keep):
        raise BenchError(f"preset at {conditions.label}: the operating point printed no {(missing or ['filter node'])[0]}")
    return keep


def ring_presets(vco="xcore.xvco", stages=9, high="{vdd}"):
    """Ring nodes with even nodes high and odd nodes low, so R0 falls first and TAPA rises first.

    Every stage but the last sees its input opposite to its output; the last drives R0 low.
    """
    return {f"{vco}.r{index}": high if index % 2 == 0 else "0" for index in range(stages)}


def ic_card(nodes):
    """.ic lines, a few nodes a line."""
    items = [f"v({node})={value:.9g}" if isinstance(value, float) else f"v({node})={value}" for node, value in nodes.items()]
    return "\n".join(".ic " + " ".join(items[start:start + 6]) for start in range(0, len(items), 6))


# settling

def settle_state(groups, threshold_ppm, skipped_cycles=0, target=None):
    """Settle check of a near-lock run from its chopper-period frequencies.

    Returns a dict: settled, final (mean of the last three groups), first_ppm (first group
    against final, signed), spread_ppm (of the last three), cycles (run so far) and
    minimum_cycles, 17*ln(1.4*e0/threshold), which keeps the check off the overshoot. e0 is
    the larger of the first group's distance from the final and from the target, so a run
    that starts on a plateau still waits for the loop to move off it.
    """
    groups = np.asarray(groups, dtype=float)
    if threshold_ppm <= 0:
        raise BenchError(f"settle threshold must be positive, got {threshold_ppm}")
    cycles = skipped_cycles + len(groups) * meter.CHOPPER_CYCLES
    if len(groups) < FINAL_GROUPS:
        return {"settled": False, "cycles": cycles, "final": float("nan"), "first_ppm": float("nan"),
                "spread_ppm": float("nan"), "minimum_cycles": float("nan")}
    last = groups[-FINAL_GROUPS:]
    final = float(last.mean())
    first_ppm = (groups[0] / final - 1) * 1e6
    spread_ppm = (last.max() - last.min()) / final * 1e6
    start_ppm = abs(groups[0] / target - 1) * 1e6 if target else 0.0
    ratio = 1.4 * max(abs(first_ppm), start_ppm) / threshold_ppm
    minimum = 17 * math.log(ratio) if ratio > 1 else 0.0
    settled = spread_ppm <= threshold_ppm and cycles >= minimum
    return {"settled": bool(settled), "cycles": cycles, "final": final, "first_ppm": float(first_ppm),
            "spread_ppm": float(spread_ppm), "minimum_cycles": minimum}


def timepoints(text):
    """Accepted time points from ngspice's 'rusage all'."""
    found = re.findall(r"Accepted timepoints\s*=\s*(\d+)", text)
    if not found:
        raise BenchError("ngspice printed no accepted time points")
    return int(found[-1])


# near-lock run

def near_lock(conditions, name, threshold_ppm, currents=False, reltol=spice.RELTOL):
    """Run the loop from near lock until it settles; return its figures."""
    from navset import bridge

    start = bridge.balance(conditions, name=f"{name}_balance", reltol=reltol)
    target = start.frequency
    vb = f"{start.vb:.9g}"
    centre = preset_voltages(conditions, 0.0, vb)
    common = (centre["xcore.vop"] + centre["xcore.von"]) / 2
    frequencies = vco_frequencies(conditions, target=target, vb=vb, common=f"{common:.9g}", reltol=reltol)
    control, kv = control_for(VCO_CONTROLS, frequencies, target)
    presets = preset_voltages(conditions, control, vb)
    presets |= ring_presets()
    period = 1 / target

    # Time the first FOUT rise from the ring's preset, so that node A can be preset to reach the
    # bridge's steady value at that rise. Then run the loop for a chopper period to find its own
    # VB, which the chopper's kick moves, and the VCO's frequency at the preset control.
    presets["xcore.va"] = start.va_start
    rises, _ = trial_run(conditions, f"{name}_lead", loop_deck(presets, reltol), period, 0.6)
    lead = float(rises[0])
    tau = start.rs * CF_UNITS * start.c
    presets["xcore.va"] = node_a_preset(start.va_start, 2 * start.vb, tau, lead)
    trials = []
    for _ in range(TRIAL_ATTEMPTS):
        rises, vb_loop = trial_run(conditions, f"{name}_trial", loop_deck(presets, reltol), period)
        found = TRIAL_CYCLES / (rises[SKIPPED_CYCLES + TRIAL_CYCLES] - rises[SKIPPED_CYCLES])
        trials.append((control, math.log(found)))
        if len(trials) > 1 and trials[-1][0] != trials[-2][0]:
            secant = (trials[-1][1] - trials[-2][1]) / (trials[-1][0] - trials[-2][0])
            kv = secant if secant > 0 else kv
        control += math.log(target / found) / kv
        presets |= preset_voltages(conditions, control, vb)
        if abs(found / target - 1) < TRIAL_AGREEMENT:
            break
    presets["xcore.va"] = node_a_preset(start.va_start + vb_loop - start.vb, 2 * vb_loop, tau, lead)
    body = loop_deck(presets, reltol)

    vectors = ["v(fout)"] + (["i(vsensea)", "i(vsensed)", "i(vsensei)"] if currents else [])
    wave = conditions.folder / f"{name}_wave.txt"
    cpu_before = spice.CPU.get(name, 0.0)
    session = spice.Session(conditions, name, body, "NAVSET loop from near lock")
    try:
        session.save(*vectors)
        session.command("set wr_singlescale", "set wr_vecnames")
        stop = (SKIPPED_CYCLES + FINAL_GROUPS * CHECK_CYCLES + 0.5) * period
        tran = f"tran 1n {1.2 * (MAX_CYCLES + SKIPPED_CYCLES + 2) * period:.9g} 0 {spice.MAX_STEP}"
        session.advance(stop, tran)
        while True:
            session.command(f"wrdata {wave.name} {' '.join(vectors)}")
            t, v = meter.read_wave(wave)
            times = meter.crossings(t, v, conditions.vddd / 2)[SKIPPED_CYCLES:]
            groups = meter.group_frequencies(times)
            state = settle_state(groups, threshold_ppm, SKIPPED_CYCLES, target)
            if len(times) < 2:
                raise BenchError(f"{name} at {conditions.label}: FOUT has {len(times)} edges, the loop did not run")
            print(f"{name}: {state['cycles']} cycles, last spread {state['spread_ppm']:.3g} ppm, "
                  f"first {state['first_ppm']:.4g} ppm", file=sys.stderr, flush=True)
            if state["settled"]:
                break
            if state["cycles"] >= MAX_CYCLES:
                raise BenchError(f"{name} at {conditions.label}: not settled after {state['cycles']} loop cycles "
                                 f"(last three chopper periods {state['spread_ppm']:.3g} ppm apart, "
                                 f"first {state['first_ppm']:.4g} ppm, limit {threshold_ppm:g} ppm)")
            reached = t[-1]
            session.advance(times[0] + (len(groups) + 1) * CHECK_CYCLES * period * (1 + 1e-3) + 0.5 * period)
            session.command(f"wrdata {wave.name} {' '.join(vectors)}")
            t, v = meter.read_wave(wave)
            if t[-1] < reached + 0.5 * period:
                raise BenchError(f"{name} at {conditions.label}: the transient ended or stalled at {t[-1]:.6g} s "
                                 f"after {state['cycles']} loop cycles")
        rusage = session.command("rusage all")
    finally:
        session.close()

    count = FINAL_GROUPS * meter.CHOPPER_CYCLES
    last = len(groups) * meter.CHOPPER_CYCLES
    window = (times[last - count], times[last])
    result = {"frequency": count / (window[1] - window[0]), "rs": start.rs, "c": start.c, "control": control, "kv": kv,
              "target": target, "state": state, "window": window, "cpu": spice.CPU[name] - cpu_before,
              "timepoints": timepoints(rusage), "cycles": state["cycles"]}
    if currents:
        for column, key in ((2, "analog"), (3, "logic"), (4, "ibias")):
            t_current, current = meter.read_wave(wave, column=column)
            result[key] = window_mean(t_current, current, *window)
    return result


def loop_deck(presets, reltol):
    """The near-lock deck with these presets."""
    return spice.template("near_lock.sp", sources=sources(), core=spice.CORE, presets=ic_card(presets),
                          options=spice.solver_options(reltol, klu=True))


def trial_run(conditions, name, body, period, cycles=meter.CHOPPER_CYCLES + SKIPPED_CYCLES + 0.5):
    """FOUT rises and the mean of VB between the first and last rise of a short run of a loop deck."""
    control = f"""
.control
save v(fout) v(xcore.vb)
tran 1n {cycles * period:.9g} 0 {spice.MAX_STEP}
set wr_singlescale
set wr_vecnames
wrdata {name}_wave.txt v(fout) v(xcore.vb)
.endc
"""
    spice.run(conditions, name, body + control, "NAVSET loop start")
    wave = conditions.folder / f"{name}_wave.txt"
    t, v = meter.read_wave(wave)
    rises = meter.crossings(t, v, conditions.vddd / 2)
    if len(rises) < min(cycles, SKIPPED_CYCLES + TRIAL_CYCLES + 1):
        raise BenchError(f"{name} at {conditions.label}: FOUT rose {len(rises)} times in {cycles:g} periods")
    if len(rises) < 2:
        return rises, float("nan")
    t_vb, vb = meter.read_wave(wave, column=2)
    return rises, window_mean(t_vb, vb, rises[0], rises[-1])


def node_a_preset(va_rise, head, tau, lead):
    """Node A at the start, so that charging through Rs towards the head for lead seconds gives va_rise.

    Before PH1 the plate is held empty and apart from node A, so Cf alone charges with tau = Rs*Cf.
    """
    if not (tau > 0 and lead >= 0 and head > va_rise):
        raise BenchError(f"no node A preset for VA {va_rise:g} V, head {head:g} V, tau {tau:g} s, lead {lead:g} s")
    return head - (head - va_rise) * math.exp(lead / tau)


def window_mean(t, v, start, stop):
    """Mean of a sampled waveform between two times, trapezoidal, with interpolated ends."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not t[0] <= start < stop <= t[-1]:
        raise BenchError(f"window {start:.6g} to {stop:.6g} s lies outside the waveform ({t[0]:.6g} to {t[-1]:.6g} s)")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    samples = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(times)) / (stop - start))


def line_error_ppm(temperatures, products):
    """Deviation of f*Rs*C at the middle temperature from the line through the two ends, in ppm."""
    (cold, middle, hot), (at_cold, at_middle, at_hot) = temperatures, products
    if not cold < middle < hot:
        raise BenchError(f"temperatures {temperatures} are not in rising order")
    line = at_cold + (at_hot - at_cold) * (middle - cold) / (hot - cold)
    return (at_middle - line) / line * 1e6


def supply_change_ppm(low, high):
    """Largest magnitude of the frequency change between supply ends, in ppm of the low-supply value."""
    pairs = list(zip(low, high)) if np.ndim(low) else [(low, high)]
    return max(abs(upper / lower - 1) * 1e6 for lower, upper in pairs)


# reports

def report(result, prefix=""):
    """Print a run's figures and return its f*Rs*C."""
    product = result["frequency"] * result["rs"] * result["c"]
    state = result["state"]
    print(f"{prefix}frequency_hz = {result['frequency']:.9g}")
    print(f"{prefix}frc = {product:.9g}")
    print(f"{prefix}start_ppm = {(result['frequency'] / result['target'] - 1) * 1e6:.4g}")
    print(f"{prefix}first_ppm = {state['first_ppm']:.4g}")
    print(f"{prefix}spread_ppm = {state['spread_ppm']:.4g}")
    print(f"{prefix}cycles = {state['cycles']}")
    print(f"{prefix}control_v = {result['control']:.5g}")
    print(f"{prefix}steering_pct = {100 * result['control'] / STEERING_RANGE:.4g}")
    print(f"{prefix}kv_per_v = {result['kv']:.4g}")
    print(f"{prefix}loop_cpu_s = {result['cpu']:.4g}")
    print(f"{prefix}cpu_per_cycle_s = {result['cpu'] / result['cycles']:.4g}")
    print(f"{prefix}timepoints_per_cycle = {result['timepoints'] / result['cycles']:.4g}")
    if abs(state["first_ppm"]) > START_LIMIT_PPM:
        print(f"{prefix}note: the first chopper period lies {state['first_ppm']:.4g} ppm from the final frequency, "
              f"more than {START_LIMIT_PPM:g} ppm", file=sys.stderr)
    return product


# near-lock runs shared between benches

def shared_folder(conditions):
    """Folder of the near-lock run at these conditions, shared by the benches of one sign-off run.

    lock, active, loop_temp and supply need the same loop at the same process, supply and
    temperature in places (lock at ss_cold is loop_temp's -40 C run there and supply's 1.08 V run
    at -40 C), so each such run is made once. A bench's folder is spec/BENCH/CORNER in the
    sign-off run's folder, so the shared runs lie in spec/shared_runs, which the sign-off command
    empties with the rest of its run; elsewhere they lie in the bench's own folder. The name holds
    a digest of the corner's header and the cells without their comment lines, and of the bench's
    own sources, so that two benches share a run only where their decks would be the same.
    """
    def cards(text):
        return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*")).encode()

    digest = hashlib.sha256()
    digest.update(cards(spice.header_text(conditions)))
    try:
        # The sign-off command heads each bench's cells with a comment that names the bench.
        digest.update(cards(conditions.netlist.read_text()))
        for path in [spice.CORE, spice.FIXTURE, *sorted((spice.ROOT / "bench").glob("*.sp")),
                     *sorted((spice.ROOT / "navset").glob("*.py"))]:
            digest.update(path.name.encode() + b"\0" + path.read_bytes())
    except OSError as error:
        raise BenchError(f"cannot read {error.filename}: {error.strerror}") from None
    bench_folder = conditions.folder
    root = bench_folder.parent.parent if bench_folder.parent.parent.name == "spec" else bench_folder
    label = f"{conditions.process}_{conditions.vdd:g}V_{conditions.temp:g}C".replace("-", "m")
    return root / SHARED_FOLDER / f"{label}_{digest.hexdigest()[:12]}"


def shared_near_lock(conditions):
    """The near-lock run at these conditions, made here or read from the bench that made it.

    The first bench to take the run's lock file makes the run and stores its figures, or its
    error; a bench that asks while the run is being made waits for the lock and reads them.
    """
    folder = shared_folder(conditions)
    folder.mkdir(parents=True, exist_ok=True)
    stored = folder / "result.json"
    with open(folder / "lock", "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        if stored.exists():
            try:
                found = json.loads(stored.read_text())
            except ValueError as error:
                raise BenchError(f"{stored} is not JSON: {error}") from None
            print(f"near-lock run at {conditions.label} read from {folder.name}, made by another bench",
                  file=sys.stderr, flush=True)
            if "error" in found:
                raise BenchError(found["error"])
            return found
        try:
            result = near_lock(dataclasses.replace(conditions, folder=folder), "near_lock", SETTLE_PPM, currents=True)
        except (spice.SimulationError, meter.MeterError, BenchError) as error:
            stored.write_text(json.dumps({"error": str(error)}))
            raise
        stored.write_text(json.dumps(result, default=float))
        return result


def bench_lock(conditions):
    product = report(shared_near_lock(conditions))
    print(f"frc_error_pct = {abs(product - 1) * 100:.6g}")


def bench_active(conditions):
    result = shared_near_lock(conditions)
    report(result)
    print(f"analog_current_ua = {result['analog'] * 1e6:.6g}")
    print(f"logic_current_ua = {result['logic'] * 1e6:.6g}")
    print(f"ibias_ua = {result['ibias'] * 1e6:.6g}")


def tag(temp):
    return f"t{temp:+.0f}_".replace("+", "p").replace("-", "m")


def shared_apart(conditions):
    """One shared near-lock run in this process; returns (result or None, its CPU by run, error text or None)."""
    spice.CPU.clear()
    try:
        return shared_near_lock(conditions), dict(spice.CPU), None
    except (spice.SimulationError, meter.MeterError, BenchError) as error:
        return None, dict(spice.CPU), str(error)


def side_by_side(runs):
    """Shared near-lock runs at once, one process and one single-threaded ngspice each.

    runs holds the conditions of each run. Every run is waited for, the CPU of those made here
    is added to this process's account, and the results come back in order as (result or None,
    error or None).
    """
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(len(runs), mp_context=context) as pool:
        futures = [pool.submit(shared_apart, run) for run in runs]
        outcomes = [future.result() for future in futures]
    for _, cpu, _ in outcomes:
        for key, value in cpu.items():
            spice.CPU[key] = spice.CPU.get(key, 0.0) + value
    return [(result, error) for result, _, error in outcomes]


def first_error(outcomes):
    """Raise with every run's error once the runs that worked have been reported."""
    errors = [error for _, error in outcomes if error]
    if errors:
        raise BenchError("; ".join(errors))


def bench_loop_temp(conditions):
    temperatures = (-40.0, 27.0, 125.0)
    outcomes = side_by_side([conditions.at(temp=temp) for temp in temperatures])
    products = [report(result, tag(temp)) for temp, (result, _) in zip(temperatures, outcomes) if result]
    first_error(outcomes)
    print(f"loop_error_ppm = {line_error_ppm(temperatures, products):.6g}")


def bench_supply(conditions):
    ends = (("low", 1.08), ("high", 1.32))
    outcomes = side_by_side([conditions.at(vdd=vdd) for _, vdd in ends])
    for (end, _), (result, _) in zip(ends, outcomes):
        if result:
            report(result, f"{end}_")
    first_error(outcomes)
    (low, _), (high, _) = outcomes
    print(f"supply_ppm = {supply_change_ppm(low['frequency'], high['frequency']):.6g}")


BENCHES = {"lock": bench_lock, "active": bench_active, "loop_temp": bench_loop_temp, "supply": bench_supply}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m navset.loop", description="Near-lock NAVSET loop benches.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)
    return spice.bench_main(arguments.bench, BENCHES[arguments.bench], (meter.MeterError, BenchError))


if __name__ == "__main__":
    sys.exit(main())
