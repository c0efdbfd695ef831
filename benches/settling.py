#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

POINTS_PER_CYCLE = 64
TOLERANCE_DB = 0.5
PHASOR_TOLERANCE = 1 - 10 ** (-TOLERANCE_DB / 20)   # 5.6 %, the complex error of a 0.5 dB drop
SETTLED_WINDOW_S = 1e-6
CM_WINDOW_V = 0.1
READY_FRACTION = 0.9
PD_FRACTION = 0.1

BENCHES = {
    # bench: (figure name per range, tone per range); the release bench runs no reference
    "wake": ({"a": "t_a_us", "b": "t_b_us"}, {"a": 2e6, "b": 4e6}),
    "startup": ({"a": "t_us"}, {"a": 2e6}),
    "release": ({}, {"a": 2e6, "b": 4e6}),
}
PHASOR_FIGURES = {"wake": {"a": "phasor_a_us", "b": "phasor_b_us"}}
RANGE_SWITCHES = {
    # change: (figure, control before and after, tone at the new range's centre)
    "ab": ("ab_us", (0, 1), 4e6),
    "ba": ("ba_us", (1, 0), 2e6),
}
SIDE_SWITCHES = {
    # range: (figure, side before and after, tone at the range's centre)
    "a": ("a_us", (0, 1), 2e6),
    "b": ("b_us", (1, 0), 4e6),
}
SWITCH_BENCHES = {
    # bench: (control, changes)
    "range_switch": ("range_b", RANGE_SWITCHES),
    "side_switch": ("side", SIDE_SWITCHES),
}
EDGE_WINDOW_S = 5e-9
STEADY_FRACTION = 0.25
RANGE_LEVEL_FRACTION = 0.1
SWITCH_COLUMNS = ("time", "vout", "ready", "pd", "outcm")
STEP_FIGURES = {bench: {"a": "release_step_a", "b": "release_step_b"} for bench in ("wake", "release")}


class TraceError(Exception):
    pass


# READING
def read_trace(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if not lines:
        raise TraceError(f"{path} is empty")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise TraceError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 16 or data.shape[1] != len(names):
        raise TraceError(f"{path} holds no usable trace")
    return {name: data[:, index] for index, name in enumerate(names)}


# MEASUREMENT
def cycle_fit(time, signal, frequency, start):
    """Mean and complex amplitude of the tone over each whole cycle from start.

    Each cycle is fitted with an offset, a slope and the tone, so a DC step
    decaying under the tone (the reset release) does not leak into the
    amplitude as a plain one-bin DFT would let it. The slope and the tone are
    orthogonal to the offset over a whole cycle, so the offset is the cycle's mean.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise TraceError("time is not increasing")
    period = 1.0 / frequency
    count = int(math.floor((time[-1] - start) / period + 1e-9))
    if count < 1:
        raise TraceError("the trace holds no whole cycle after the start")
    starts = start + period * np.arange(count)
    phase = (np.arange(POINTS_PER_CYCLE) + 0.5) / POINTS_PER_CYCLE
    basis = np.column_stack([np.ones_like(phase), phase - 0.5,
                             np.cos(2 * np.pi * phase), np.sin(2 * np.pi * phase)])
    grid = starts[:, None] + period * phase[None, :]
    samples = np.interp(grid, time, signal)
    coefficients, *_ = np.linalg.lstsq(basis, samples.T, rcond=None)
    return starts, coefficients[0], coefficients[2] - 1j * coefficients[3]


def cycle_phasors(time, signal, frequency, start):
    """Complex amplitude of the tone over each whole cycle from start."""
    starts, _, phasors = cycle_fit(time, signal, frequency, start)
    return starts, phasors


def step_share(means, phasors, settled_cycles):
    """Largest cycle mean off the settled mean, in % of the settled amplitude.

    The settled mean and amplitude are those of the last settled_cycles cycles.
    """
    means, phasors = np.asarray(means, float), np.asarray(phasors, complex)
    if settled_cycles < 1 or means.size <= settled_cycles or means.size != phasors.size:
        raise TraceError(f"{means.size} cycles, more than {settled_cycles} needed")
    if not (np.all(np.isfinite(means)) and np.all(np.isfinite(phasors))):
        raise TraceError("a cycle's fit is not finite")
    amplitude = float(np.mean(np.abs(phasors[-settled_cycles:])))
    if amplitude <= 0:
        raise TraceError("the settled amplitude is zero")
    level = float(np.mean(means[-settled_cycles:]))
    return float(np.max(np.abs(means - level))) / amplitude * 100


def settled_cycles(frequency, window=SETTLED_WINDOW_S):
    """Whole cycles of the tone in the settled window, at least one."""
    return max(int(round(window * frequency)), 1)


def release_step(time, signal, ready, frequency, vdd, window=SETTLED_WINDOW_S):
    """Differential DC step after the reset release (ready rising), in % of the settled tone.

    Whole cycles are taken from the release, and the run's own last window gives
    the settled mean and amplitude. Returns None when ready never rises.
    """
    released = crossing_time(time, ready, 0.5 * vdd)
    if released is None:
        return None
    _, means, phasors = cycle_fit(time, signal, frequency, released)
    return step_share(means, phasors, settled_cycles(frequency, window))


def settle_time(starts, amplitudes, reference, period, origin, tolerance_db=TOLERANCE_DB):
    """Time from origin after which every cycle stays within tolerance of the reference.

    Returns None when the last cycle is still outside.
    """
    amplitudes = np.asarray(amplitudes, float)
    reference = np.broadcast_to(np.asarray(reference, float), amplitudes.shape)
    if np.any(reference <= 0) or np.any(amplitudes < 0):
        raise TraceError("reference amplitude is not positive")
    with np.errstate(divide="ignore"):
        error_db = np.abs(20 * np.log10(np.maximum(amplitudes, 1e-30) / reference))
    return settled_after(error_db > tolerance_db, starts, period, origin)


def phasor_settle_time(starts, phasors, reference, period, origin, tolerance=PHASOR_TOLERANCE):
    """Time from origin after which every cycle's phasor stays within tolerance of the reference's.

    The error is complex, so a phase step counts as well as an amplitude step.
    Returns None when the last cycle is still outside.
    """
    phasors = np.asarray(phasors, complex)
    reference = np.broadcast_to(np.asarray(reference, complex), phasors.shape)
    if np.any(np.abs(reference) <= 0):
        raise TraceError("reference phasor is zero")
    error = np.abs(phasors - reference) / np.abs(reference)
    return settled_after(error > tolerance, starts, period, origin)


def settled_after(outside, starts, period, origin):
    """End of the last cycle outside its tolerance, from origin; None if the last cycle is outside."""
    outside = np.nonzero(outside)[0]
    if outside.size == 0:
        return max(starts[0] - origin, 0.0)
    last = outside[-1]
    if last == len(starts) - 1:
        return None
    return starts[last] + period - origin


def settled_level(time, signal, window=SETTLED_WINDOW_S):
    """Mean of a signal over the last window of the run."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time[-1] - time[0] < 2 * window:
        raise TraceError("the run is too short for a settled level")
    tail = time >= time[-1] - window
    return float(np.mean(signal[tail]))


def crossing_time(time, signal, level):
    """First rising crossing of level, linearly interpolated; None if never."""
    above = np.nonzero(np.asarray(signal) >= level)[0]
    if above.size == 0:
        return None
    index = above[0]
    if index == 0:
        return float(time[0])
    t0, t1, v0, v1 = time[index - 1], time[index], signal[index - 1], signal[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def operating(trace, vdd):
    """Problems with the end state: summer released, bias running, output common mode."""
    problems = []
    if trace["ready"][-1] < READY_FRACTION * vdd:
        problems.append(f"reset still closed at the end (ready {trace['ready'][-1]:.3f} V)")
    if trace["pd"][-1] > PD_FRACTION * vdd:
        problems.append(f"still powered down at the end (pd {trace['pd'][-1]:.3f} V)")
    vocm = 0.375 * vdd
    if abs(trace["outcm"][-1] - vocm) > CM_WINDOW_V:
        problems.append(f"output common mode {trace['outcm'][-1]:.3f} V, not within 0.1 V of {vocm:.3f} V")
    return problems


def measure(folder, bench, vdd, release):
    """Figures of one wake, start-up or release run set, and the list of reasons to print none."""
    names, tones = BENCHES[bench]
    figures, refusals = {}, []
    for band, tone in tones.items():
        run = read_trace(Path(folder) / f"{bench}_{band}.txt")
        for problem in operating(run, vdd):
            refusals.append(f"range {band} run: {problem}")
        if band in names:
            figures.update(envelope_figures(folder, bench, band, run, vdd, release, refusals))

        step_figure = STEP_FIGURES.get(bench, {}).get(band)
        if step_figure:
            share = release_step(run["time"], run["vout"], run["ready"], tone, vdd)
            if share is None:
                refusals.append(f"range {band} run: ready never rises")
            else:
                figures[step_figure] = share

        # Rdc restores the summing nodes to their own settled level, not to vocm,
        # so the level stored at release is judged against that.
        if "vsum" in run:
            released = crossing_time(run["time"], run["ready"], 0.5 * vdd)
            if released is None:
                refusals.append(f"range {band} run: ready never rises")
            else:
                level = float(np.interp(released, run["time"], run["vsum"]))
                figures[f"cm_{band}_mv"] = abs(level - settled_level(run["time"], run["vsum"])) * 1e3
        if "vocm" in run:
            offset = settled_level(run["time"], run["outcm"]) - settled_level(run["time"], run["vocm"])
            figures[f"ocm_{band}_mv"] = offset * 1e3
    return figures, refusals


# RANGE AND SIDE SWITCH
def read_switch_trace(path, control="range_b"):
    trace = read_trace(path)
    missing = [name for name in SWITCH_COLUMNS + (control,) if name not in trace]
    if missing:
        raise TraceError(f"{path} lacks {', '.join(missing)}")
    return trace


def before(trace, time):
    """The trace up to time, for the state that a change starts from."""
    keep = trace["time"] <= time
    if np.count_nonzero(keep) < 2:
        raise TraceError(f"the trace holds nothing before {time * 1e6:g} us")
    return {name: column[keep] for name, column in trace.items()}


def check_range_edge(trace, levels, change_time, vdd, label, control="range_b"):
    """Fail unless the control holds levels[0] up to the change and levels[1] after it."""
    time, setting = trace["time"], trace[control] / vdd
    early = time < change_time - EDGE_WINDOW_S
    late = time > change_time + EDGE_WINDOW_S
    if not np.any(early) or not np.any(late):
        raise TraceError(f"{label}: the trace does not span the change at {change_time * 1e6:g} us")
    for part, level, name in ((early, levels[0], "before"), (late, levels[1], "after")):
        if np.max(np.abs(setting[part] - level)) > RANGE_LEVEL_FRACTION:
            raise TraceError(f"{label}: {control} is not {level} {name} the change")


def measure_range_switch(folder, vdd, change_time, bench="range_switch"):
    """Settling of each change against a run held in the new setting, and the reasons to print none."""
    control, changes = SWITCH_BENCHES[bench]
    figures, refusals = {}, []
    for change, (figure, (old, new), tone) in changes.items():
        run = read_switch_trace(Path(folder) / f"{bench}_{change}.txt", control)
        reference = read_switch_trace(Path(folder) / f"{bench}_{change}_ref.txt", control)
        check_range_edge(run, (old, new), change_time, vdd, f"{change} run", control)
        check_range_edge(reference, (new, new), change_time, vdd, f"{change} reference", control)
        for label, trace in (("run", run), ("reference", reference)):
            for problem in operating(before(trace, change_time), vdd):
                refusals.append(f"{change} {label} at the change: {problem}")
            for problem in operating(trace, vdd):
                refusals.append(f"{change} {label}: {problem}")

        period = 1 / tone
        starts, means, phasors = cycle_fit(run["time"], run["vout"], tone, change_time)
        ref_starts, ref_phasors = cycle_phasors(reference["time"], reference["vout"], tone, change_time)
        if ref_starts.size != starts.size:
            raise TraceError(f"{change}: run and reference differ in length")

        # The phasor figure leaves out a DC step by construction, so the step a change leaves
        # is printed beside it, as the release step is.
        figures[f"step_{change}_pct"] = step_share(means, phasors, settled_cycles(tone))

        # A reference that is not steady means a tone other than the one fitted, or a
        # circuit still settling from the start, and the figure would mean nothing.
        middle = np.median(ref_phasors.real) + 1j * np.median(ref_phasors.imag)
        spread = np.max(np.abs(ref_phasors - middle)) / np.abs(middle)
        if spread > STEADY_FRACTION * PHASOR_TOLERANCE:
            refusals.append(f"{change} reference: phasor moves by {spread * 100:.2f} % after the change")

        _, old_phasors = cycle_phasors(run["time"], run["vout"], tone, change_time - period)
        step = np.abs(old_phasors[0] - ref_phasors[0]) / np.abs(ref_phasors[0])
        print(f"# {bench} {change}: the old setting's phasor lies {step * 100:.1f} % from the new one's")

        settled = phasor_settle_time(starts, phasors, ref_phasors, period, change_time)
        figures[figure] = settled_us(settled, run, change_time)
    return figures, refusals


def settled_us(settled, run, origin):
    """A settling time in us, or the run's length from origin when it never settled."""
    return (run["time"][-1] - origin) * 1e6 if settled is None else settled * 1e6


def envelope_figures(folder, bench, band, run, vdd, release, refusals):
    """Settling times of one range against its en-high reference run."""
    reference = read_trace(Path(folder) / f"{bench}_{band}_ref.txt")
    for problem in operating(reference, vdd):
        refusals.append(f"range {band} reference: {problem}")
    tone = BENCHES[bench][1][band]
    period = 1 / tone
    starts, phasors = cycle_phasors(run["time"], run["vout"], tone, release)
    ref_starts, ref_phasors = cycle_phasors(reference["time"], reference["vout"], tone, release)
    if ref_starts.size != starts.size:
        raise TraceError(f"range {band}: run and reference differ in length")

    figures = {}
    settled = settle_time(starts, np.abs(phasors), np.abs(ref_phasors), period, release)
    figures[BENCHES[bench][0][band]] = settled_us(settled, run, release)
    phasor_figure = PHASOR_FIGURES.get(bench, {}).get(band)
    if phasor_figure:
        settled = phasor_settle_time(starts, phasors, ref_phasors, period, release)
        figures[phasor_figure] = settled_us(settled, run, release)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES) + sorted(SWITCH_BENCHES))
    parser.add_argument("--release", type=float, required=True,
                        help="time of en rising, the ramp start or the range or side change, s")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        if args.bench in SWITCH_BENCHES:
            figures, refusals = measure_range_switch(folder, vdd, args.release, args.bench)
        else:
            figures, refusals = measure(folder, args.bench, vdd, args.release)
    except (KeyError, ValueError, TraceError) as error:
        print(f"envelope: {error}", file=sys.stderr)
        return 1
    if refusals:
        for reason in refusals:
            print(f"# envelope: no figure, {reason}")
        return 0
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
