#!/usr/bin/env python3
import math
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))

import mismatch_bound  # noqa: E402
import model_params  # noqa: E402
import netlist  # noqa: E402
import noise_contributions  # noqa: E402
from model import parameters, ppf, search  # noqa: E402

NOISE_DECK = ROOT / "benches" / "noise.sp"


def circuit_patterns(circuit, params):
    """{(band, pattern): (band minimum, IRR at the centre)} of the whole circuit, extracted core inside."""
    results = {}
    for (band, pattern), (frequencies, wanted, image) in mismatch_bound.spec_sweeps(circuit, params).items():
        low, high = mismatch_bound.BANDS[band]
        centre = (low + high) / 2
        point = int(np.argmin(np.abs(frequencies - centre)))
        if abs(frequencies[point] - centre) > 1e-6 * centre:
            raise mismatch_bound.BenchError(f"the sweep of range {band} misses its centre {centre:g} Hz")
        irr = 20 * np.log10(np.abs(wanted) / np.abs(image))
        results[(band, pattern)] = (float(irr.min()), float(irr[point]))
    return results


def noise_run(header, cells_path, work):
    """The noise bench's deck on the same netlist: {range: total nV/rtHz}."""
    folder = work / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(cells_path, folder / "cells.spice")
    shutil.copy(mismatch_bound.TOP, folder / "ormira.spice")
    lines = NOISE_DECK.read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    deck = [lines[0], f".include {Path(header).resolve()}", ".include cells.spice", ".include ormira.spice",
            f".include {netlist.WIRES}", *body]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    mismatch_bound.run_deck(folder, (folder / "run.sp").read_text())
    cells = netlist.read_deck(folder)
    totals = {}
    for suffix in noise_contributions.RANGES:
        table, _, refusals = noise_contributions.measure_range(folder, cells, suffix)
        if refusals:
            raise mismatch_bound.BenchError(f"noise run, range {suffix}: {'; '.join(refusals)}")
        totals[suffix] = table["total"]
    return totals


def report(params, sweeps, noise):
    """Comment lines and figures of the comparison."""
    lines = []
    figures = []
    vectors = search.element_space()
    follower = params.follower["a"]
    for part, moves in follower.parts.items():
        for parameter, move in moves.items():
            lines.append(f"# follower {part} {parameter}: Rout {move.rout_up:.2f} and {move.rout_down:.2f} ohm at "
                         f"+3 and -3 sigma, {follower.rout:.2f} ohm without, at 2 MHz")
    for band in mismatch_bound.BANDS:
        _, centre, _ = params.ranges[band]
        worst_irr, worst = mismatch_bound.worst_case({k: v[0] for k, v in sweeps.items() if k[0] == band})[band]
        deviations = search.pattern_deviations(params, band, search.spec_pattern(params, band, worst, vectors),
                                               vectors)
        model_centre = ppf.irr_db(params, band, [centre], deviations)[0, 0]
        circuit_centre = sweeps[(band, worst)][1]
        lines.append(f"# range {band}: the bench's lowest pattern is {search.pattern_label(worst)} "
                     f"({worst_irr:.2f} dB over the band on the circuit)")
        lines.append(f"# range {band}: IRR at {centre / 1e6:g} MHz with it, model {model_centre:.2f} dB, "
                     f"extracted core in the circuit {circuit_centre:.2f} dB")
        figures.append(f"delta_{band}_db = {abs(model_centre - circuit_centre):.3f}")

        result = search.basis_search(params, band)
        for loss, vector in result.losses[:5]:
            lines.append(f"# range {band} basis vector {vector.name}: {loss:.3f} dB at 3 sigma")

        model_irr = ppf.irr_db(params, band, ppf.band(params, band))[0].min()
        model_gain = ppf.gain_db(params, band, [centre])[0, 0]
        lines.append(f"# range {band}: model without mismatch, IRR {model_irr:.2f} dB at worst over the band, "
                     f"gain {model_gain:.2f} dB at {centre / 1e6:g} MHz")
        figures.append(f"model_irr_{band}_db = {model_irr:.3f}")
        figures.append(f"model_gain_{band}_db = {model_gain:.3f}")

        model_noise = ppf.noise(params, band, centre)["total"] * 1e9
        lines.append(f"# range {band}: noise at {centre / 1e6:g} MHz, model {model_noise:.2f} nV/rtHz, "
                     f"noise bench {noise[band]:.2f} nV/rtHz")
        figures.append(f"model_noise_{band}_nv = {model_noise:.3f}")
        figures.append(f"noise_{band}_pct = {100 * abs(model_noise - noise[band]) / noise[band]:.2f}")
    return lines, figures


def main():
    try:
        header, netlist_path, work, vdd = model_params.signoff_environment()
    except KeyError as missing:
        print(f"agree: {missing} is not set", file=sys.stderr)
        return 2
    try:
        params = mismatch_bound.load_parameters(work)
        circuit = mismatch_bound.Circuit(header, netlist_path.read_text(), mismatch_bound.TOP.read_text(), vdd, work)
        sweeps = circuit_patterns(circuit, params)
        noise = noise_run(header, netlist_path, work)
        lines, figures = report(params, sweeps, noise)
    except (OSError, netlist.NetlistError, mismatch_bound.BenchError, noise_contributions.NoiseError, parameters.ParameterError,
            ValueError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines + figures))
    return 0 if all(math.isfinite(float(f.split("=")[1])) for f in figures) else 1


if __name__ == "__main__":
    sys.exit(main())
