#!/usr/bin/env python3
"""The recorded Monte Carlo with each sample's readback beside the model: the model computed
for each transistor sample's read-back draws, and the model's own draws, at typical.

Reads the sample folders of `signoff sim signoff/sweeps/ormira_readback.toml readback`, measures
the model's parameters once through the run's header without its _mismatch sections, simulates
the circuit once without mismatch, and prints for both ranges the paired slope of model against
transistor shifts, both spreads with the transistors' 95 % bootstrap interval, both 2.3 % points
and both 0.135 % points with the transistors' standard error. It is a study, not a sign-off: a
figure outside its aim is printed as missed, and only a study that cannot run exits non-zero."""
import argparse
import json
import re
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import model_params  # noqa: E402
import netlist  # noqa: E402
import readback  # noqa: E402
import sample_agreement  # noqa: E402
from model import draws, parameters, ppf  # noqa: E402

BANDS = tuple(sample_agreement.BANDS)
SLOPE_AIM = (0.95, 1.05)
POINT_AIM_DB = 0.1
BOOTSTRAP = 2000
SEED = 1
TAILS = {"2.3 %": 0.023, "0.135 %": 0.00135}


class StudyError(Exception):
    pass


# READING THE RUN
def sample_folders(run, expected):
    folders = sorted((run / "spec" / "readback").glob("tt_sample_*"), key=lambda f: int(f.name.rsplit("_", 1)[1]))
    if len(folders) != expected:
        raise StudyError(f"{run} holds {len(folders)} sample folders, not {expected}")
    missing = [f.name for f in folders if not (f / "sample.json").is_file()]
    if missing:
        raise StudyError(f"{len(missing)} samples wrote no sample.json, the first {missing[0]}")
    return folders


def corner_of(header_text):
    vdd = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header_text, re.MULTILINE)
    temp = re.search(r"^\.temp\s+([0-9.eE+-]+)", header_text, re.MULTILINE)
    if not vdd or not temp:
        raise StudyError("the run's header gives no .param vdd or no .temp")
    return {"name": "tt", "process": "tt", "vdd": float(vdd.group(1)), "temp": float(temp.group(1))}


# STATISTICS
def slope(transistors, model):
    """Least-squares slope of the model's shifts against the transistors', and the residual's
    standard deviation."""
    fit = np.polyfit(transistors, model, 1)
    return float(fit[0]), float(np.std(model - np.polyval(fit, transistors), ddof=2))


def bootstrap(values, statistic, generator):
    picks = generator.integers(0, len(values), size=(BOOTSTRAP, len(values)))
    return np.array([statistic(values[p]) for p in picks])


def judge(ok):
    return "met" if ok else "missed"


# THE STUDY
def study(run, work, expected, count, seed):
    folders = sample_folders(run, expected)
    first = folders[0]
    header_text = (first / "header.spice").read_text()
    cells_path = first / "cells.spice"
    cells_text = cells_path.read_text()
    corner = corner_of(header_text)
    cells = netlist.read_netlist(cells_text + "\n" + sample_agreement.TOP.read_text())
    mapping = sample_agreement.map_instances(cells)
    everything = readback.kit_instances(cells, netlist.TOP_CELL, sample_agreement.PREFIX)
    mapped = [i for i in everything if i.path in set(mapping.paths())]

    work.mkdir(parents=True, exist_ok=True)
    init = run / "spice" / ".spiceinit"
    for folder in (work / "plain", work / "model"):
        folder.mkdir(parents=True, exist_ok=True)
        if init.is_file():
            shutil.copy(init, folder / ".spiceinit")
    plain_header = work / "header_plain.spice"
    plain_header.write_text(model_params.plain_header(header_text))
    params_path = model_params.measure_parameters(plain_header, cells_path, work / "model", corner)
    params = parameters.load(params_path)
    plain, plain_draws, plain_nbias = sample_agreement.run_circuit(
        work / "plain", plain_header, cells_text, mapped, corner["vdd"], drawn=False)

    samples, pieces, zs = [], [], []
    for folder in folders:
        saved = json.loads((folder / "sample.json").read_text())
        deviations, sigmas = sample_agreement.sample_deviations(params, mapping, saved["draws"], plain_draws)
        samples.append(saved)
        pieces.append(deviations)
        zs.append(sigmas)
    batch = ppf.Deviations.joined(pieces)
    labels = list(zs[0])
    z = np.array([[s[label] for label in labels] for s in zs])

    results = {"samples": len(samples), "draws": count, "corner": corner}
    lines = [f"# {len(samples)} samples of {run} at typical ({corner['vdd']} V, {corner['temp']} C); "
             f"the model's parameters measured once without mismatch ({params_path.name}); "
             f"{count} model draws with seed {seed}"]
    table = {"sample": [int(f.name.rsplit("_", 1)[1]) for f in folders],
             "nbias_shift_mv": [(s["nbias"] - plain_nbias) * 1e3 for s in samples]}
    model_draws = draws.band_minimum(params, draws.draw(params, count, seed))
    generator = np.random.default_rng(seed)
    for band in BANDS:
        frequencies = np.array(samples[0]["frequencies"][band])
        circuit = np.array([s["circuit"][band] for s in samples])
        model = ppf.irr_db(params, band, frequencies, batch)
        model_plain = ppf.irr_db(params, band, frequencies)[0]
        plain_irr = plain[band][1]
        transistor_min = circuit.min(axis=1)
        transistor_shift = transistor_min - plain_irr.min()
        model_shift = model.min(axis=1) - model_plain.min()
        edges = np.abs(np.stack([(model[:, e] - model_plain[e]) - (circuit[:, e] - plain_irr[e])
                                 for e in (0, -1)] + [model_shift - transistor_shift]))
        paired, residual = slope(transistor_shift, model_shift)
        spread = float(np.std(transistor_min, ddof=1))
        interval = np.quantile(bootstrap(transistor_min, lambda v: np.std(v, ddof=1), generator), [0.025, 0.975])
        model_spread = float(np.std(model_draws[band], ddof=1))
        lines += [f"# range {band}",
                  f"paired_slope_{band} = {paired:.4f}  # model against transistor shifts of the band minimum, "
                  f"aim {SLOPE_AIM[0]} to {SLOPE_AIM[1]}: {judge(SLOPE_AIM[0] <= paired <= SLOPE_AIM[1])}",
                  f"paired_residual_{band}_db = {residual:.4f}  # standard deviation about that line",
                  f"paired_largest_{band}_db = {edges.max():.4f}  # largest |model - transistor| shift, band edges "
                  "and minimum, any sample",
                  f"spread_transistors_{band}_db = {spread:.4f}  # 95 % bootstrap interval "
                  f"{interval[0]:.4f} to {interval[1]:.4f}",
                  f"spread_model_{band}_db = {model_spread:.4f}  # inside the transistors' interval: "
                  f"{judge(interval[0] <= model_spread <= interval[1])}",
                  f"mean_transistors_{band}_db = {transistor_min.mean():.4f}",
                  f"mean_model_{band}_db = {model_draws[band].mean():.4f}"]
        for name, share in TAILS.items():
            key = name.replace(" %", "").replace(".", "p")
            ours = float(np.quantile(transistor_min, share))
            theirs = float(np.quantile(model_draws[band], share))
            error = float(np.std(bootstrap(transistor_min, lambda v, s=share: np.quantile(v, s), generator), ddof=1))
            verdict = (f"within {POINT_AIM_DB} dB: {judge(abs(ours - theirs) <= POINT_AIM_DB)}" if share > 0.01
                       else "printed, not judged")
            lines += [f"point_{key}_transistors_{band}_db = {ours:.4f}  # {name} point, standard error {error:.4f}",
                      f"point_{key}_model_{band}_db = {theirs:.4f}  # {name} point of the model's draws, {verdict}"]
        results[band] = {"slope": paired, "residual": residual, "largest": float(edges.max()),
                         "spread": spread, "interval": interval.tolist(), "model_spread": model_spread}
        table.update({f"irr_{band}_db": transistor_min.tolist(), f"shift_{band}_db": transistor_shift.tolist(),
                      f"model_shift_{band}_db": model_shift.tolist()})
        correlation = np.corrcoef(np.array(table["nbias_shift_mv"]), model_shift - transistor_shift)[0, 1]
        lines.append(f"# range {band}: the model's miss correlates with the followers' bias shift at {correlation:+.2f} "
                     "(the bias cell's mismatch, which the model does not draw)")

    spreads = z.std(axis=0, ddof=1)
    worst = np.argsort(np.abs(spreads - 1))[::-1][:5]
    lines += ["# each part's read-back deviation in its own sigmas, spread over the samples",
              f"part_spread_mean = {spreads.mean():.4f}  # over {len(labels)} parts",
              f"part_spread_low = {spreads.min():.4f}  # {labels[int(np.argmin(spreads))]}",
              f"part_spread_high = {spreads.max():.4f}  # {labels[int(np.argmax(spreads))]}",
              "# furthest from one: " + ", ".join(f"{labels[i]} {spreads[i]:.3f}" for i in worst)]
    for label, column in zip(labels, z.T):
        table[f"z_{label}"] = column.tolist()
    return lines, table, model_draws, params_path


def write_csv(path, header, columns):
    """Deviations in sigmas to three decimals, the rest to six digits."""
    names = list(columns)
    rows = zip(*[columns[n] for n in names])
    with open(path, "w") as out:
        out.write(header)
        out.write(",".join(names) + "\n")
        for row in rows:
            out.write(",".join((f"{v:.3f}" if name.startswith("z_") else f"{v:.6g}") if isinstance(v, float)
                               else str(v) for name, v in zip(names, row)) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="the --out folder of the readback sweep")
    parser.add_argument("record", type=Path, help="the record to write (text)")
    parser.add_argument("--samples", type=int, required=True, help="samples the sweep ran")
    parser.add_argument("--draws", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--design", default="", help="what the sweep ran on, for the records' headers")
    args = parser.parse_args(argv)
    try:
        lines, table, model_draws, params_path = study(args.run, args.run / "study", args.samples, args.draws,
                                                       args.seed)
    except (OSError, ValueError, KeyError, StudyError, netlist.NetlistError, model_params.MeasureError,
            parameters.ParameterError, sample_agreement.BenchError, readback.ReadbackError) as error:
        print(f"mc_readback: {error}", file=sys.stderr)
        return 1
    made = f"tools/mc_readback.py on {args.run}, {args.design}".rstrip(", ")
    stem = args.record.with_suffix("")
    args.record.write_text(f"# generated by {made}, do not edit\n" + "\n".join(lines) + "\n")
    write_csv(Path(f"{stem}_samples.csv"), f"# generated by {made}: each sample's band minimum, shifts from the "
              "run without mismatch, the followers' bias shift and each part's read-back deviation in sigmas, "
              "do not edit\n", table)
    write_csv(Path(f"{stem}_model_draws.csv"), f"# generated by {made}: the band minimum of each model draw, "
              "dB, do not edit\n", {f"irr_{band}_db": [round(float(v), 4) for v in model_draws[band]]
                                   for band in BANDS})
    data = json.loads(params_path.read_text())
    data["generated_by"] = f"tools/model_params.py, called by {made}"
    Path(f"{stem}_parameters.json").write_text(json.dumps(data, indent=1) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
