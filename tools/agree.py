#!/usr/bin/env python3
import math
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))

import bound  # noqa: E402
import noise_table  # noqa: E402
from model import parameters, ppf, search  # noqa: E402

NOISE_DECK = ROOT / "benches" / "noise.sp"
TOP = ROOT / "cells" / "ormira.spice"


def circuit_patterns(header, netlist_text, model_dir, vdd, work, searched):
    """{(band, pattern): (band minimum, IRR at the centre)} of the whole circuit, extracted core inside."""
    sweeps = bound.run_patterns(header, netlist_text, TOP.read_text(), model_dir, vdd, work, searched)
    results = {}
    for (band, pattern), (frequencies, wanted, image) in sweeps.items():
        low, high = bound.BANDS[band]
        centre = (low + high) / 2
        point = int(np.argmin(np.abs(frequencies - centre)))
        if abs(frequencies[point] - centre) > 1e-6 * centre:
            raise bound.NetlistError(f"the sweep of range {band} misses its centre {centre:g} Hz")
        irr = 20 * np.log10(np.abs(wanted) / np.abs(image))
        results[(band, pattern)] = (float(irr.min()), float(irr[point]))
    return results


def noise_run(header, netlist, work):
    """The noise bench's deck on the same netlist: {range: total nV/rtHz}."""
    folder = work / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(netlist, folder / "cells.spice")
    shutil.copy(TOP, folder / "ormira.spice")
    lines = NOISE_DECK.read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    deck = [lines[0], f".include {Path(header).resolve()}", ".include cells.spice", ".include ormira.spice", *body]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    bound.run_deck(folder, (folder / "run.sp").read_text())
    cells = noise_table.read_netlist(folder)
    totals = {}
    for suffix in noise_table.RANGES:
        table, _, refusals = noise_table.measure_range(folder, cells, suffix)
        if refusals:
            raise bound.NetlistError(f"noise run, range {suffix}: {'; '.join(refusals)}")
        totals[suffix] = table["total"]
    return totals


def main():
    try:
        header, netlist, work, vdd = bound.signoff_environment()
    except KeyError as missing:
        print(f"agree: {missing} is not set", file=sys.stderr)
        return 2
    try:
        searched, params = bound.searched_patterns(work)
        netlist_text = netlist.read_text()
        model_dir = bound.model_dir_from_header(header.read_text())
        circuit = circuit_patterns(header, netlist_text, model_dir, vdd, work, searched)
        noise = noise_run(header, netlist, work)
    except (OSError, bound.NetlistError, noise_table.NoiseError, parameters.ParameterError,
            ValueError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1

    lines = []
    figures = []
    if bound.patterns() != search.bench_patterns_signs():
        print("agree: the model's bench patterns differ from the bench's", file=sys.stderr)
        return 1
    vectors = search.element_space()
    follower = params.follower["a"]
    for part, move in follower.parts.items():
        lines.append(f"# follower {part}: Rout {move.rout_up:.2f} and {move.rout_down:.2f} ohm at the bench's "
                     f"+3 and -3 sigma, {follower.rout:.2f} ohm without, at 2 MHz")
    for band in bound.BANDS:
        _, centre, _ = params.ranges[band]
        worst_irr, worst = bound.worst_case({k: v[0] for k, v in circuit.items() if k[0] == band})[band]
        result = searched[band][1]
        signs = result.pattern if worst == bound.SEARCHED else search.bench_pattern(worst, vectors)
        deviations = search.pattern_deviations(params, band, signs, vectors)
        model_centre = ppf.irr_db(params, band, [centre], deviations)[0, 0]
        circuit_centre = circuit[(band, worst)][1]
        lines.append(f"# range {band}: the bench's lowest pattern is {bound.pattern_label(worst)} "
                     f"({worst_irr:.2f} dB over the band on the circuit)")
        lines.append(f"# range {band}: IRR at {centre / 1e6:g} MHz with it, model {model_centre:.2f} dB, "
                     f"extracted core in the circuit {circuit_centre:.2f} dB")
        figures.append(f"delta_{band}_db = {abs(model_centre - circuit_centre):.3f}")

        for loss, vector in result.losses[:5]:
            lines.append(f"# range {band} basis vector {vector.name}: {loss:.3f} dB at 3 sigma")
        lines.append(f"# range {band}: the basis search's worst pattern gives {result.pattern_db:.2f} dB in the "
                     f"model and {circuit[(band, bound.SEARCHED)][0]:.2f} dB on the circuit, moving "
                     f"{', '.join(search.pattern_stages(result))}")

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
    print("\n".join(lines + figures))
    return 0 if all(math.isfinite(float(f.split("=")[1])) for f in figures) else 1


if __name__ == "__main__":
    sys.exit(main())
