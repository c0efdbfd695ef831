#!/usr/bin/env python3
import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import settling  # noqa: E402

DPI = 80


class PlotError(Exception):
    pass


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


# MONTE CARLO, BOUND AND MODEL DRAWS
def read_samples(path, row):
    """Per-sample values of one row from a values.csv that signoff wrote."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with path.open() as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise PlotError(f"{path} is not a values.csv of signoff")
    values = [float(r["value"]) for r in rows if r["row"] == row and "sample" in r["where"]]
    if len(values) < 10:
        raise PlotError(f"{path} holds {len(values)} samples of {row}")
    return np.array(values)


def read_figure(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", Path(log).read_text(), re.MULTILINE)
    if not match:
        raise PlotError(f"{log} prints no {name}")
    return float(match.group(1))


def histogram(samples_csv, draws_txt, bound_log, output, label):
    draws = np.loadtxt(draws_txt, ndmin=2)
    if draws.shape[1] != 3 or draws.shape[0] < 100:
        raise PlotError(f"{draws_txt} does not hold the model's draws")
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(7.2, 3.0), sharey=True)
    for axis, band, column in ((axes[0], "a", 0), (axes[1], "b", 1)):
        samples = read_samples(samples_csv, f"irr_mismatch_{band}")
        bound = read_figure(bound_log, f"irr_{band}_db")
        statistical = read_figure(bound_log, f"stat_{band}_db")
        length = read_figure(bound_log, f"stat_{band}_sigma")
        bins = np.arange(np.floor(min(bound, samples.min(), draws[:, column].min())) - 0.2, 55.0, 0.1)
        axis.hist(draws[:, column], bins=bins, density=True, alpha=0.45, color="tab:blue",
                  label=f"model, {draws.shape[0]} draws")
        axis.hist(samples, bins=bins, density=True, alpha=0.55, color="tab:orange",
                  label=f"transistors, {samples.size} samples")
        axis.axvline(bound, color="black", linewidth=1.2, label=f"specification's pattern {bound:.1f} dB")
        axis.axvline(statistical, color="black", linewidth=1.0, linestyle="--",
                     label=f"statistical bound {statistical:.1f} dB ({length:.2f} sigma)")
        axis.set_title(f"range {band.upper()}", fontsize=9)
        axis.set_xlabel("lowest image rejection over the band (dB)")
        axis.legend(fontsize=6)
    axes[0].set_ylabel("density")
    figure.suptitle(label, fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


# RECORDED MONTE CARLO WITH READBACK
def read_columns(path):
    """{column: values} of a CSV that tools/mc_readback.py wrote, its comment lines left out."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with path.open() as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if len(rows) < 10:
        raise PlotError(f"{path} holds {len(rows)} rows")
    return {name: np.array([float(r[name]) for r in rows]) for name in rows[0]}


def readback(samples_csv, draws_csv, output, label):
    """Per range: the transistors' band minimum over the recorded samples beside the model's
    draws, and the model's shift against the transistors' for each sample."""
    samples, draws = read_columns(samples_csv), read_columns(draws_csv)
    plt = pyplot()
    figure, axes = plt.subplots(2, 2, figsize=(7.2, 5.6))
    for column, band in enumerate("ab"):
        for name in (f"irr_{band}_db", f"shift_{band}_db", f"model_shift_{band}_db"):
            if name not in samples:
                raise PlotError(f"{samples_csv} has no column {name}")
        if f"irr_{band}_db" not in draws:
            raise PlotError(f"{draws_csv} has no column irr_{band}_db")
        transistors, model = samples[f"irr_{band}_db"], draws[f"irr_{band}_db"]
        axis = axes[0, column]
        bins = np.arange(np.floor(min(transistors.min(), model.min()) * 10) / 10, 55.0, 0.05)
        axis.hist(model, bins=bins, density=True, alpha=0.45, color="tab:blue",
                  label=f"model, {model.size} draws, sigma {model.std(ddof=1):.3f} dB")
        axis.hist(transistors, bins=bins, density=True, alpha=0.55, color="tab:orange",
                  label=f"transistors, {transistors.size} samples, sigma {transistors.std(ddof=1):.3f} dB")
        axis.set_title(f"range {band.upper()}", fontsize=9)
        axis.set_xlabel("lowest image rejection over the band (dB)", fontsize=8)
        axis.legend(fontsize=6)
        axis = axes[1, column]
        shift, model_shift = samples[f"shift_{band}_db"], samples[f"model_shift_{band}_db"]
        slope = np.polyfit(shift, model_shift, 1)[0]
        ends = [min(shift.min(), model_shift.min()), max(shift.max(), model_shift.max())]
        axis.plot(ends, ends, color="black", linewidth=0.8, label="model = transistors")
        axis.scatter(shift, model_shift, s=3, color="tab:orange", label=f"each sample, slope {slope:.3f}")
        axis.set_xlabel("transistors' shift of the band minimum (dB)", fontsize=8)
        axis.set_ylabel("model's shift (dB)", fontsize=8)
        axis.legend(fontsize=6)
    axes[0, 0].set_ylabel("density", fontsize=8)
    figure.suptitle(label, fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


# WAKE-UP
def wake(folder, vdd, release, output, label):
    run = settling.read_trace(Path(folder) / "wake_a.txt")
    reference = settling.read_trace(Path(folder) / "wake_a_ref.txt")
    released = settling.crossing_time(run["time"], run["ready"], 0.5 * vdd)
    if released is None:
        raise PlotError("ready never rises in the wake run")
    plt = pyplot()
    figure, (signal_axis, level_axis) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    time = run["time"] * 1e6
    signal_axis.plot(reference["time"] * 1e6, reference["vout"] * 1e3, color="0.75", linewidth=0.6,
                     label="enabled throughout")
    signal_axis.plot(time, run["vout"] * 1e3, color="tab:blue", linewidth=0.6, label="woken at 2 us")
    signal_axis.set_ylabel("differential output (mV)")
    level_axis.plot(time, run["ready"], color="tab:green", label="ready")
    level_axis.plot(time, run["outcm"], color="tab:red", label="output common mode")
    level_axis.plot(time, run["vsum"], color="tab:purple", label="summing nodes")
    level_axis.set_ylabel("level (V)")
    level_axis.set_xlabel("time (us)")
    for axis in (signal_axis, level_axis):
        axis.axvline(release * 1e6, color="black", linewidth=0.8, linestyle=":")
        axis.axvline(released * 1e6, color="black", linewidth=0.8, linestyle="--")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=6, loc="lower right")
    signal_axis.annotate("en", (release * 1e6, signal_axis.get_ylim()[1]), fontsize=7, ha="right", va="top")
    signal_axis.annotate("reset released", (released * 1e6, signal_axis.get_ylim()[1]), fontsize=7,
                         ha="left", va="top")
    figure.suptitle(label, fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


# SIDE CHANGE UNDER THE CONTROLLER
def side_change(folder, vdd, window, output, label):
    run = settling.read_trace(Path(folder) / "controlled.txt")
    keep = (run["time"] >= window[0]) & (run["time"] <= window[1])
    if not np.any(keep):
        raise PlotError("the controlled run holds nothing in the window")
    time = run["time"][keep] * 1e6
    plt = pyplot()
    figure, (signal_axis, level_axis) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True,
                                                     gridspec_kw={"height_ratios": [2, 1]})
    signal_axis.plot(time, run["vout"][keep] * 1e3, color="tab:blue", linewidth=0.6)
    signal_axis.set_ylabel("differential output (mV)")
    for offset, name, color in ((0.0, "side", "tab:red"), (1.2, "range_b", "tab:purple"),
                                (2.4, "settled", "tab:green")):
        level_axis.plot(time, run[name][keep] / vdd + offset, color=color)
        level_axis.annotate(name, (time[-1], offset + 0.5), fontsize=6, ha="right", va="center", color=color)
    level_axis.set_yticks([])
    level_axis.set_ylim(-0.2, 3.6)
    level_axis.set_xlabel("time (us)")
    for name, style in (("side", ":"), ("range_b", ":"), ("settled", "--")):
        rising, falling = ctrl_edges(run["time"][keep], run[name][keep], vdd)
        marks = falling + rising if name != "settled" else rising
        for mark in marks:
            for axis in (signal_axis, level_axis):
                axis.axvline(mark * 1e6, color="black", linewidth=0.8, linestyle=style)
            signal_axis.annotate(f"{name} {'rises' if mark in rising else 'falls'}",
                                 (mark * 1e6, signal_axis.get_ylim()[1]), fontsize=6, ha="left", va="top",
                                 rotation=90)
    signal_axis.grid(True, linewidth=0.3)
    level_axis.grid(True, linewidth=0.3)
    figure.suptitle(label, fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


def ctrl_edges(time, signal, vdd):
    high = np.asarray(signal) > vdd / 2
    turns = np.nonzero(high[1:] != high[:-1])[0]
    return ([float(time[i + 1]) for i in turns if high[i + 1]],
            [float(time[i + 1]) for i in turns if not high[i + 1]])


# NOISE CONTRIBUTORS
CONTRIBUTOR = re.compile(r"^#\s+(.+?)\s{2,}(\d+\.\d+)\s+(\d+\.\d+)\s*$")


def read_contributors(log):
    """The noise bench's contributor table: {group: (range A, range B)} in nV/rtHz."""
    table = {}
    for line in Path(log).read_text().splitlines():
        match = CONTRIBUTOR.match(line)
        if match:
            table[match.group(1).strip()] = (float(match.group(2)), float(match.group(3)))
    if "total" not in table or len(table) < 5:
        raise PlotError(f"{log} holds no contributor table")
    return table


def noise(log, output, label):
    table = read_contributors(log)
    total = table.pop("total")
    groups = sorted(table, key=lambda g: table[g][0])
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    rows = np.arange(len(groups))
    axis.barh(rows + 0.2, [table[g][0] for g in groups], height=0.4, color="tab:blue",
              label=f"range A, 2 MHz (total {total[0]:.1f})")
    axis.barh(rows - 0.2, [table[g][1] for g in groups], height=0.4, color="tab:red",
              label=f"range B, 4 MHz (total {total[1]:.1f})")
    axis.set_yticks(rows)
    axis.set_yticklabels(groups, fontsize=7)
    axis.set_xlabel("noise at the differential I input (nV/rtHz)")
    axis.grid(True, axis="x", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.suptitle(label, fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's curves from recorded runs")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("histogram")
    one.add_argument("samples_csv", type=Path)
    one.add_argument("draws", type=Path)
    one.add_argument("bound_log", type=Path)
    one.add_argument("output", type=Path)
    one.add_argument("--label", required=True)
    one = commands.add_parser("readback")
    one.add_argument("samples_csv", type=Path)
    one.add_argument("draws_csv", type=Path)
    one.add_argument("output", type=Path)
    one.add_argument("--label", required=True)
    one = commands.add_parser("wake")
    one.add_argument("folder", type=Path)
    one.add_argument("output", type=Path)
    one.add_argument("--vdd", type=float, required=True)
    one.add_argument("--release", type=float, required=True)
    one.add_argument("--label", required=True)
    one = commands.add_parser("side")
    one.add_argument("folder", type=Path)
    one.add_argument("output", type=Path)
    one.add_argument("--vdd", type=float, required=True)
    one.add_argument("--window", type=float, nargs=2, required=True, help="from and to, s")
    one.add_argument("--label", required=True)
    one = commands.add_parser("noise")
    one.add_argument("log", type=Path)
    one.add_argument("output", type=Path)
    one.add_argument("--label", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "histogram":
            histogram(args.samples_csv, args.draws, args.bound_log, args.output, args.label)
        elif args.command == "readback":
            readback(args.samples_csv, args.draws_csv, args.output, args.label)
        elif args.command == "wake":
            wake(args.folder, args.vdd, args.release, args.output, args.label)
        elif args.command == "side":
            side_change(args.folder, args.vdd, args.window, args.output, args.label)
        else:
            noise(args.log, args.output, args.label)
    except (OSError, ValueError, PlotError, settling.TraceError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
