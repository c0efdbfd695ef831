#!/usr/bin/env python3
import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))

import mismatch  # noqa: E402
import model_params  # noqa: E402
import netlist  # noqa: E402
import readback  # noqa: E402
from model import parameters, ppf  # noqa: E402

TOP = ROOT / "cells" / "ormira.spice"
PREFIX = "xdut"
BANDS = {"a": (1.6e6, 2.4e6), "b": (3.2e6, 4.8e6)}
POINTS = 81                  # a band, edges included, as the irr bench sweeps
POINT_NAMES = ("low", "high", "minimum")
BRANCHES = parameters.BRANCHES
SLOPE_FLOOR_DB = 0.02        # a ratio of shifts smaller than this says nothing


class BenchError(Exception):
    pass


# DECK
def deck_text(header, netlist_name, instances, ports, pins):
    """The irr bench's sweeps in both ranges, each instance's draw printed after the first
    operating point (a capacitor reads zero before an analysis). pins gives the filter input
    that each pin feeds at side = 0."""
    control = ["op", *readback.print_lines(instances), 'echo "nbias = $&v(xdut.nbias)"']
    for number, (band, (low, high)) in enumerate(BANDS.items()):
        control += [f"alterparam rb = {number}", "alterparam img = 0", "reset", "op",
                    f'echo "ready_{band} = $&v(xdut.ready)"', f'echo "pd_{band} = $&v(xdut.pd)"',
                    f'echo "rst_{band} = $&v(xdut.xsum.rst)"', "let cm = (v(outp) + v(outn)) / 2",
                    f'echo "cm_{band} = $&cm"', "destroy all",
                    f"ac lin {POINTS} {low:g} {high:g}", f"wrdata wanted_{band}.txt v(outp)-v(outn)",
                    "destroy all", "alterparam img = 1", "reset",
                    f"ac lin {POINTS} {low:g} {high:g}", f"wrdata image_{band}.txt v(outp)-v(outn)",
                    "destroy all"]
    nets = " ".join("0" if port == "vss" else port for port in ports)
    sources = []
    for pin, branch in pins.items():
        wanted, image = (float(np.degrees(np.angle(sequence[branch]))) for sequence in (ppf.WANTED, ppf.IMAGE))
        sources += [f"v{pin} s{pin} 0 dc 0.75 ac 1 {{{wanted:g}+{image - wanted:g}*img}}", f"r{pin} s{pin} {pin} 1k"]
    return "\n".join([
        "* Ormira per-sample agreement: the irr bench's sweeps, each instance's draw read back",
        f".include {header}", f".include {netlist_name}",
        ".param img=0 rb=0",
        "vdd vdd 0 {vdd}", "ven en 0 {vdd}", "vrb range_b 0 {rb*vdd}",
        *(["vside side 0 0"] if "side" in ports else []),
        *sources,
        f"{PREFIX} {nets} {netlist.TOP_CELL}", f".include {netlist.WIRES}",
        "rload outp outn 20k", "cloadp outp 0 2p", "cloadn outn 0 2p",
        ".control", *control, ".endc", ".end", ""])


def read_sweep(folder, band):
    """(frequencies, IRR in dB) of one range's wanted and image sweeps."""
    sweeps = []
    for name in ("wanted", "image"):
        path = folder / f"{name}_{band}.txt"
        if not path.is_file():
            raise BenchError(f"{path} was not written")
        data = np.loadtxt(path, ndmin=2)
        if data.shape != (POINTS, 3):
            raise BenchError(f"{path} holds {data.shape[0]} rows, not a {POINTS}-point complex sweep")
        sweeps.append(data)
    frequencies = sweeps[0][:, 0]
    wanted, image = (np.hypot(s[:, 1], s[:, 2]) for s in sweeps)
    if np.any(image == 0) or not np.all(np.isfinite(wanted / image)):
        raise BenchError(f"range {band}: the sweeps hold zero or non-finite values")
    return frequencies, 20 * np.log10(wanted / image)


def check_state(values, vdd):
    """A dead bias or a summer held in reset still gives a ratio, so refuse it."""
    for band in BANDS:
        ready, pd, rst, cm = (model_params.need(values, f"{n}_{band}") for n in ("ready", "pd", "rst", "cm"))
        if ready < 0.9 * vdd or pd > 0.1 * vdd or rst > 0.1 * vdd or abs(cm - 0.375 * vdd) > 0.1:
            raise BenchError(f"range {band}: ready {ready:.3f} V, pd {pd:.3f} V, rst {rst:.3f} V, "
                             f"output common mode {cm:.3f} V")


def run_circuit(folder, header, cells_text, instances, vdd, drawn):
    """{band: (frequencies, IRR)}, each instance's read-back draw and the followers' bias
    voltage. drawn asks that every mapped instance carries a mismatch draw."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*_[ab].txt"):
        stale.unlink()
    text = cells_text + "\n" + TOP.read_text()
    (folder / "netlist.spice").write_text(text)
    cells = netlist.read_netlist(text)
    pins = {pin: branch for branch, pin in netlist.branch_pins(cells, side=0).items()}
    deck = deck_text(Path(header).resolve(), "netlist.spice", instances, cells[netlist.TOP_CELL].ports, pins)
    log = model_params.run(folder, "run", deck)
    values = model_params.read_values(log)
    check_state(values, vdd)
    try:
        draws = readback.read(log, instances, require_drawn=drawn)
    except readback.ReadbackError as error:
        raise BenchError(str(error)) from None
    return {band: read_sweep(folder, band) for band in BANDS}, draws, model_params.need(values, "nbias")


# MAPPING BY NETS
@dataclass
class Mapping:
    devices: dict = field(default_factory=dict)       # path -> Device
    resistors: dict = field(default_factory=dict)     # (stage, branch) -> [path]
    units: dict = field(default_factory=dict)         # (stage, branch) -> [path], fixed units first
    switches: dict = field(default_factory=dict)      # (stage, branch) -> [path]
    followers: dict = field(default_factory=dict)     # branch -> part -> [path]

    def paths(self):
        groups = [*self.resistors.values(), *self.units.values(), *self.switches.values()]
        groups += [paths for parts in self.followers.values() for paths in parts.values()]
        return [path for group in groups for path in group]


def one_instance_of(top, cell):
    found = [device for device in top.devices if device.model == cell]
    if len(found) != 1:
        raise BenchError(f"{top.name} holds {len(found)} instances of {cell}, not one")
    return found[0]


def map_instances(cells):
    """Each kit instance of the filter's branches and of the followers' parts, found by nets:
    the filter's by the branch nets, a follower by the filter input that its output drives, a
    follower's part by its gate (dummies left out), and the side cell's path in front of it,
    where there is one, by the pin that feeds it at side = 0 and the follower's gate."""
    for name in (netlist.TOP_CELL, netlist.PPF_CELL, netlist.FOLLOWER_CELL):
        if name not in cells:
            raise BenchError(f"the netlist holds no {name}")
    top, core, follower = cells[netlist.TOP_CELL], cells[netlist.PPF_CELL], cells[netlist.FOLLOWER_CELL]
    mapping = Mapping()

    core_instance = one_instance_of(top, netlist.PPF_CELL)
    core_path = f"{PREFIX}.{core_instance.name}"
    for number, stage in enumerate(netlist.filter_stages(core, parameters.STAGES)):
        for name, branch in stage.items():
            for group, devices in ((mapping.resistors, branch.resistors),
                                   (mapping.units, branch.fixed + branch.switched),
                                   (mapping.switches, branch.switches)):
                group[(number, name)] = [f"{core_path}.{d.name}" for d in devices]
                mapping.devices.update({f"{core_path}.{d.name}": d for d in devices})

    parts = mismatch.follower_parts(follower)
    try:
        followers = netlist.follower_branches(cells)
    except netlist.NetlistError as error:
        raise BenchError(str(error)) from None
    for name, instance in followers.items():
        mapping.followers[name] = {}
        for part, devices in parts.items():
            mapping.followers[name][part] = [f"{PREFIX}.{instance.name}.{d.name}" for d in devices]
            mapping.devices.update({f"{PREFIX}.{instance.name}.{d.name}": d for d in devices})

    try:
        paths = netlist.side_paths(cells)
    except netlist.NetlistError as error:
        raise BenchError(str(error)) from None
    if paths:
        side = netlist.side_instance(cells)
        for name, (pin, gate) in paths.items():
            for part, devices in mismatch.side_parts(cells[netlist.SIDE_CELL], pin, gate).items():
                mapping.followers[name][part] = [f"{PREFIX}.{side.name}.{d.name}" for d in devices]
                mapping.devices.update({f"{PREFIX}.{side.name}.{d.name}": d for d in devices})
    return mapping


# DEVIATIONS
def mos_shift(device, draws):
    """(threshold in V, relative beta, length in um) of one instance; the width draw is taken
    into beta."""
    delvto, factuo, length, width = readback.mos_draw(device, draws)
    return delvto, factuo + width / netlist.size_um(device, "w"), length


def sample_deviations(params, mapping, drawn, plain):
    """The model's deviations for the read-back draws, and each part's deviation in its own
    sigmas: {label: sigmas}."""
    deviations = ppf.Deviations(1)
    sigmas = {}
    for (stage, name), paths in mapping.resistors.items():
        column, values = BRANCHES.index(name), params.stages[stage][name]
        deviation = np.mean([readback.resistor_deviation(mapping.devices[p], drawn[p]) for p in paths])
        deviations.r[0, stage, column] = deviation
        sigmas[f"s{stage + 1}_{name}_r"] = deviation / values.r_sigma

        units = np.array([drawn[p]["c"] / plain[p]["c"] - 1 for p in mapping.units[(stage, name)]])
        deviations.c_units[(stage, name)] = units[None, :]
        sizes = np.array(values.c_fixed + values.c_switched)
        sigmas[f"s{stage + 1}_{name}_c"] = float(units @ sizes / sizes.sum()) / values.c_sigma["a"]

        shifts = [mos_shift(mapping.devices[p], drawn[p]) for p in mapping.switches[(stage, name)]]
        ron = np.mean([values.ron_per_vt * vt + values.ron_per_beta * beta + values.ron_per_l * length
                       for vt, beta, length in shifts])
        deviations.ron[0, stage, column] = ron
        sigmas[f"s{stage + 1}_{name}_ron"] = ron / values.ron_sigma

    for column, name in enumerate(BRANCHES):
        for index, part in enumerate(parameters.FOLLOWER_PARTS):
            if part not in mapping.followers[name]:
                continue
            if part not in params.follower["a"].parts:
                raise BenchError(f"the model holds no {part}, which the netlist draws")
            devices = [mapping.devices[p] for p in mapping.followers[name][part]]
            shifts = np.array([mos_shift(device, drawn[p]) for device, p in zip(devices, mapping.followers[name][part])])
            mean = shifts.mean(axis=0) / mismatch.part_sigmas(devices)
            for position, value in enumerate(mean):
                deviations.follower[0, column, index, position] = value
                sigmas[f"f_{name}_{part}_{parameters.FOLLOWER_PARAMETERS[position]}"] = float(value)
            # each finger in its own sigmas, and their scatter about the fingers' mean
            own = shifts / np.array([mismatch.mos_sigmas(device) for device in devices])
            about = own - own.mean(axis=0)
            deviations.follower_spread[0, column, index] = about.T @ about
    return deviations, sigmas


# FIGURES
def points(irr):
    return {"low": float(irr[0]), "high": float(irr[-1]), "minimum": float(irr.min())}


def model_sweeps(params, circuit, deviations):
    """{band: (IRR with the sample's deviations, IRR without)} of the model on the circuit's
    frequencies."""
    return {band: (ppf.irr_db(params, band, frequencies, deviations)[0], ppf.irr_db(params, band, frequencies)[0])
            for band, (frequencies, _) in circuit.items()}


def compare(circuit, plain, model):
    """{band: {point: (transistors' shift, model's shift)}} from each side's own figure
    without mismatch."""
    result = {}
    for band in BANDS:
        drawn_points, plain_points = points(circuit[band][1]), points(plain[band][1])
        model_points, model_plain = points(model[band][0]), points(model[band][1])
        result[band] = {p: (drawn_points[p] - plain_points[p], model_points[p] - model_plain[p]) for p in POINT_NAMES}
    return result


def report(shifts, circuit, sigmas, unmapped, nbias_shift):
    lines, figures = [], []
    for band, table in shifts.items():
        words = ", ".join(f"{p} {t:+.3f} / {m:+.3f} ({m - t:+.3f})" for p, (t, m) in table.items())
        lines.append(f"# range {band}: shift from the run without mismatch, transistors / model (difference), "
                     f"dB: {words}")
        transistors, model = table["minimum"]
        ratio = f"{model / transistors:.3f}" if abs(transistors) >= SLOPE_FLOOR_DB else "not judged"
        lines.append(f"# range {band}: model against transistors at the band minimum: {ratio}")
        figures += [f"irr_{band}_db = {points(circuit[band][1])['minimum']:.3f}",
                    f"shift_{band}_db = {transistors:.4f}", f"model_shift_{band}_db = {model:.4f}",
                    f"signed_{band}_db = {model - transistors:.4f}",
                    f"diff_{band}_db = {max(abs(m - t) for t, m in table.values()):.4f}"]
    lines.append(f"# {unmapped} kit instances carry draws that the model does not take (summer, bias, "
                 "followers' dummies, the filter's dummies and keep resistors, the side cell's off paths "
                 "and drivers)")
    # Each part's read-back deviation in its own sigmas: over many samples each spreads by
    # about one, and within one sample their root mean square is about one.
    figures += [f"z_{label} = {value:.3f}" for label, value in sigmas.items()]
    figures += [f"z_rms = {math.sqrt(np.mean(np.square(list(sigmas.values())))):.3f}",
                f"nbias_shift_mv = {nbias_shift * 1e3:.4f}"]
    return lines, figures


# RUN
def sample(work, header, cells_path, vdd, corner, record=False):
    cells_text = Path(cells_path).read_text()
    cells = netlist.read_netlist(cells_text + "\n" + TOP.read_text())
    mapping = map_instances(cells)
    everything = readback.kit_instances(cells, netlist.TOP_CELL, PREFIX)
    known = {instance.path for instance in everything}
    missing = [path for path in mapping.paths() if path not in known]
    if missing:
        raise BenchError(f"mapped instances not in the netlist: {', '.join(missing[:3])}")
    mapped = [instance for instance in everything if instance.path in set(mapping.paths())]

    circuit, drawn, nbias = run_circuit(work / "drawn", header, cells_text, mapped, vdd, drawn=True)
    saved = {"circuit": {band: irr.tolist() for band, (_, irr) in circuit.items()},
             "frequencies": {band: f.tolist() for band, (f, _) in circuit.items()},
             "draws": drawn, "nbias": nbias}
    if record:
        (work / "sample.json").write_text(json.dumps(saved) + "\n")
        return [f"irr_{band}_db = {points(irr)['minimum']:.3f}" for band, (_, irr) in circuit.items()]

    plain_header = work / "header_plain.spice"
    plain_header.write_text(model_params.plain_header(Path(header).read_text()))
    plain, plain_draws, plain_nbias = run_circuit(work / "plain", plain_header, cells_text, mapped, vdd, drawn=False)
    try:
        params = parameters.load(model_params.measure_parameters(plain_header, cells_path, work / "model", corner))
    except parameters.ParameterError as error:
        raise BenchError(f"model: {error}") from None
    deviations, sigmas = sample_deviations(params, mapping, drawn, plain_draws)
    model = model_sweeps(params, circuit, deviations)
    shifts = compare(circuit, plain, model)
    saved.update({"plain": {band: irr.tolist() for band, (_, irr) in plain.items()}, "plain_nbias": plain_nbias,
                  "model": {band: [m.tolist() for m in pair] for band, pair in model.items()}, "sigmas": sigmas})
    (work / "sample.json").write_text(json.dumps(saved) + "\n")
    lines, figures = report(shifts, circuit, sigmas, len(everything) - len(mapped), nbias - plain_nbias)
    return lines + figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model held to one mismatch sample of the circuit")
    parser.add_argument("--record", action="store_true",
                        help="simulate and read back the sample only, for a recorded Monte Carlo")
    args = parser.parse_args(argv)
    try:
        header, cells_path, work, vdd = model_params.signoff_environment()
        corner = model_params.corner_from_environment()
    except (KeyError, model_params.MeasureError) as missing:
        print(f"agree_samples: {missing} is not set", file=sys.stderr)
        return 2
    try:
        lines = sample(work, header, cells_path, vdd, corner, args.record)
    except (OSError, ValueError, netlist.NetlistError, model_params.MeasureError, BenchError) as error:
        print(f"agree_samples: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    figures = [line for line in lines if not line.startswith("#")]
    return 0 if all(math.isfinite(float(re.split(r"=", f)[1])) for f in figures) else 1


if __name__ == "__main__":
    sys.exit(main())
