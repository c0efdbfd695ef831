#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))

import mismatch  # noqa: E402
import model_params  # noqa: E402
import netlist  # noqa: E402
from model import direction, draws, parameters, ppf, search  # noqa: E402

BANDS = {"a": (1.6e6, 2.4e6), "b": (3.2e6, 4.8e6)}
BAND_POINTS = 33
DRAWS = 20000
SEED = 1
TOP = ROOT / "cells" / "ormira.spice"
# The recorded 1000-sample Monte Carlo with its read-back (make mc-readback), whose
# transistors' 0.135 % point the statistical bound is printed beside at typical.
RECORD = ROOT / "doc" / "runs" / "mc_readback_1000.txt"

# The follower copies at the pattern's 3 sigma must move Rout by the amount that the model's
# straight lines give, within this share.
FOLLOWER_CHECK = 0.25

# AC phase of each filter input's drive, in degrees
WANTED_PHASES = {name: float(np.degrees(np.angle(value))) for name, value in ppf.WANTED.items()}
IMAGE_PHASES = {name: float(np.degrees(np.angle(value))) for name, value in ppf.IMAGE.items()}


class BenchError(Exception):
    pass


# NETLIST
def netlist_changes(params, band, sigmas, vectors):
    """Relative deviations of the filter's parts, {(stage, branch, kind): d}, and follower
    moves, {branch: {part: {parameter: sigmas}}}, for sigmas over the vectors, unrounded."""
    deltas, moves = {}, {name: {} for name in netlist.STAGE1_INPUTS}
    for value, vector in zip(sigmas, vectors):
        if not value:
            continue
        if vector.kind == "follower":
            moves[vector.branch].setdefault(vector.part, {})[vector.parameter] = float(value)
        else:
            deltas[(vector.stage, vector.branch, vector.kind)] = float(value) * search.sigma(params, band, vector)
    return deltas, moves


def build_netlist(cells_text, top_text, model_dir, deltas, moves):
    cells = netlist.read_netlist(cells_text)
    tops = netlist.read_netlist(top_text)
    for name in (netlist.PPF_CELL, netlist.FOLLOWER_CELL):
        if name not in cells:
            raise netlist.NetlistError(f"the netlist holds no {name}")
    if netlist.TOP_CELL not in tops:
        raise netlist.NetlistError(f"the top file holds no {netlist.TOP_CELL}")
    stages = netlist.filter_stages(cells[netlist.PPF_CELL], max((k[0] for k in deltas), default=0) + 1)
    ppf_text = "\n".join(mismatch.deviate_ppf(cells_text, stages, deltas))

    names = {net: f"ormira_follower_bound_{net}" for net in netlist.STAGE1_INPUTS}
    follower = cells[netlist.FOLLOWER_CELL]
    copies = [mismatch.follower_copy(cells_text, follower, moves[net], names[net]) for net in netlist.STAGE1_INPUTS]

    # SIDE PATHS
    paths = netlist.side_paths({**cells, **tops})
    side_name = None
    if paths:
        side_name = f"{netlist.SIDE_CELL}_bound"
        copies.append(mismatch.side_copy(cells_text, cells[netlist.SIDE_CELL], paths, moves, side_name))
    elif any(part in mismatch.SIDE_PARTS for move in moves.values() for part in move):
        raise netlist.NetlistError("the pattern moves the side cell's paths, and the top has no side cell")

    top = mismatch.top_copy(top_text, {**cells, **tops}, "ormira_bound", names, side_name)
    return "\n".join([ppf_text, mismatch.wrapper_subckt(model_dir), *copies, top, ""])


def pin_drive(cells_text, top_text, side=0):
    """(pins of the top in order, {pin: wanted phase, image phase}) with each pin driven by the
    phase of the filter input that it feeds at the side setting."""
    cells = {**netlist.read_netlist(cells_text), **netlist.read_netlist(top_text)}
    pins = netlist.branch_pins(cells, side)
    drive = {pin: (WANTED_PHASES[branch], IMAGE_PHASES[branch]) for branch, pin in pins.items()}
    return cells[netlist.TOP_CELL].ports, drive


# DECK AND MEASUREMENT
def deck_text(header, cells, band, top_name, ports, drive):
    start, stop = BANDS[band]
    range_b = "0" if band == "a" else "{vdd}"
    nets = " ".join("0" if port == "vss" else port for port in ports)
    sources = []
    for pin, (wanted, _) in drive.items():
        sources += [f"v{pin} s{pin} 0 dc 0.75 ac 1 {wanted:g}", f"r{pin} s{pin} {pin} 1k"]
    image = [f"alter @v{pin}[acphase] = {phase:g}" for pin, (wanted, phase) in drive.items() if phase != wanted]
    side = ["vside side 0 0"] if "side" in ports else []
    return "\n".join([f"* ormira worst-case mismatch bench, range {band}",
                      f".include {header}", f".include {cells}",
                      f"xdut {nets} {top_name}", f".include {netlist.WIRES}",
                      "vdd vdd 0 {vdd}", "ven en 0 {vdd}", f"vrange range_b 0 {range_b}", *side, *sources,
                      "rload outp outn 20k", "cloadp outp 0 2p", "cloadn outn 0 2p",
                      ".control", "op",
                      'echo "ready_v = $&v(xdut.ready)"', 'echo "outcm_v = $&v(outp)"', 'echo "outcmn_v = $&v(outn)"',
                      f"ac lin {BAND_POINTS} {start:g} {stop:g}", "wrdata wanted.txt v(outp)-v(outn)",
                      *image,
                      f"ac lin {BAND_POINTS} {start:g} {stop:g}", "wrdata image.txt v(outp)-v(outn)",
                      ".endc", ".end", ""])


def read_complex(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 3 or data.shape[0] < 2:
        raise BenchError(f"{path} holds no complex sweep")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def band_irr_db(wanted, image):
    """Lowest image rejection over the band, in dB."""
    wanted, image = np.abs(np.asarray(wanted)), np.abs(np.asarray(image))
    if wanted.shape != image.shape or wanted.size == 0:
        raise ValueError("wanted and image sweeps differ in length")
    if np.any(image == 0) or not np.all(np.isfinite(wanted)) or not np.all(np.isfinite(image)):
        raise ValueError("sweep holds zero or non-finite values")
    return float(np.min(20 * np.log10(wanted / image)))


def read_echo(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise BenchError(f"the run printed no {name}")
    return float(match.group(1))


def check_operating_point(log, vdd):
    """A dead bias or a summer stuck in reset still passes the ratio, so refuse it."""
    ready = read_echo(log, "ready_v")
    if ready < 0.8 * vdd:
        raise BenchError(f"bias not ready at the operating point ({ready:.3f} V)")
    for name in ("outcm_v", "outcmn_v"):
        level = read_echo(log, name)
        if abs(level - 0.375 * vdd) > 0.1:
            raise BenchError(f"output {name} at {level:.3f} V, not near 3/8 vdd")


def run_deck(folder, deck):
    for stale in ("wanted.txt", "image.txt"):
        (folder / stale).unlink(missing_ok=True)
    return model_params.run(folder, "run", deck)


class Circuit:
    """The whole circuit at signoff's corner, simulated with one set of deviations a run."""

    def __init__(self, header, cells_text, top_text, vdd, work):
        self.header, self.cells_text, self.top_text = Path(header).resolve(), cells_text, top_text
        self.model_dir = netlist.model_dir_from_header(self.header.read_text())
        self.vdd, self.work = vdd, Path(work)

    def sweep(self, name, band, deltas, moves):
        """(frequencies, wanted, image) over the band."""
        folder = self.work / f"bound_{band}_{name}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "netlist.spice").write_text(build_netlist(self.cells_text, self.top_text, self.model_dir,
                                                           deltas, moves))
        ports, drive = pin_drive(self.cells_text, self.top_text)
        log = run_deck(folder, deck_text(self.header, "netlist.spice", band, "ormira_bound", ports, drive))
        check_operating_point(log, self.vdd)
        frequencies, wanted = read_complex(folder / "wanted.txt")
        _, image = read_complex(folder / "image.txt")
        return frequencies, wanted, image

    def pattern(self, name, params, band, sigmas, vectors):
        return self.sweep(name, band, *netlist_changes(params, band, sigmas, vectors))


def pattern_name(pattern):
    stage1, followers = pattern
    return f"s1{stage1:+d}_sf{followers:+d}"


def spec_sweeps(circuit, params):
    """{(band, pattern): sweep} of the specification's four patterns in both ranges."""
    vectors = search.element_space()
    return {(band, pattern): circuit.pattern(pattern_name(pattern), params, band,
                                             search.spec_pattern(params, band, pattern, vectors), vectors)
            for band in BANDS for pattern in search.spec_patterns_signs()}


def worst_case(results):
    """Lowest IRR and its pattern from {(band, pattern): irr}; ties keep the first."""
    worst = {}
    for (band, pattern), irr in results.items():
        if band not in worst or irr < worst[band][0]:
            worst[band] = (irr, pattern)
    return worst


def follower_check(header, cells_path, work, params, vdd):
    """Rout of the follower at the pattern's +3 and -3 sigma, against the model's straight lines.

    Returns comment lines; raises when the copies move Rout the wrong way or by another amount.
    """
    moves, intended = {}, {}
    for band in BANDS:
        gm_direction, spread = search.follower_gm_direction(params, band)
        for way, sign in (("up", 1), ("down", -1)):
            move = {}
            for (part, parameter), share in gm_direction.items():
                move.setdefault(part, {})[parameter] = sign * search.SIGMAS * share
            moves[f"pattern_{band}_{way}"] = move
            intended[(band, way, sign)] = -sign * search.SIGMAS * spread
    measured, _ = model_params.measure_followers(header, cells_path, Path(work) / "follower", moves, vdd)

    lines = []
    for (band, way, sign), change_wanted in intended.items():
        nominal = measured["nom"][band][0]
        change = measured[f"pattern_{band}_{way}"][band][0] - nominal
        lines.append(f"# range {band}: follower at the pattern's {sign * 3:+d} sigma, Rout {change:+.3f} ohm "
                     f"against {change_wanted:+.3f} ohm from the model's lines ({nominal:.2f} ohm nominal)")
        if not abs(change - change_wanted) <= FOLLOWER_CHECK * abs(change_wanted):
            raise BenchError(f"range {band}: the follower copy moves Rout by {change:+.3f} ohm, "
                             f"not {change_wanted:+.3f} ohm")
    return lines


def recorded_tail(band, record=RECORD):
    """(0.135 % point, its standard error, the record's first line) of the transistors in the
    recorded Monte Carlo."""
    if not Path(record).is_file():
        raise BenchError(f"{record} is missing (make mc-readback)")
    text = Path(record).read_text()
    match = re.search(rf"^point_0p135_transistors_{band}_db = (\S+)\s+#.*standard error (\S+)$", text, re.MULTILINE)
    if not match:
        raise BenchError(f"{record} gives no 0.135 % point of range {band}")
    return float(match.group(1)), float(match.group(2)), text.splitlines()[0].lstrip("# ")


# RUN
def load_parameters(work):
    """The model's parameters, measured by block simulations at signoff's corner."""
    try:
        return parameters.load(model_params.measure_here(Path(work) / "model"))
    except (model_params.MeasureError, parameters.ParameterError) as error:
        raise BenchError(f"model: {error}") from None


def largest_parts(sigmas, vectors, count=4):
    order = np.argsort(-np.abs(sigmas))[:count]
    return ", ".join(f"{vectors[n].name} {sigmas[n]:+.2f}" for n in order)


def main():
    try:
        header, cells_path, work, vdd = model_params.signoff_environment()
    except KeyError as missing:
        print(f"bound: {missing} is not set", file=sys.stderr)
        return 2
    lines, figures = [], []
    try:
        params = load_parameters(work)
        circuit = Circuit(header, cells_path.read_text(), TOP.read_text(), vdd, work)

        # THE SPECIFICATION'S PATTERN
        lines += follower_check(header, cells_path, work, params, vdd)
        results = {key: band_irr_db(wanted, image) for key, (_, wanted, image) in spec_sweeps(circuit, params).items()}
        for (band, pattern), irr in results.items():
            lines.append(f"# range {band} {search.pattern_label(pattern)}: {irr:.2f} dB")
        for band, (irr, pattern) in sorted(worst_case(results).items()):
            lines.append(f"# range {band}: lowest with {search.pattern_label(pattern)}")
            figures.append(f"irr_{band}_db = {irr:.3f}")

        # THE STATISTICAL BOUND
        minima = draws.band_minimum(params, draws.draw(params, DRAWS, SEED))
        for band in BANDS:
            found = direction.statistical_bound(params, band, minima[band])
            _, wanted, image = circuit.pattern("statistical", params, band, found.sigmas, found.vectors)
            irr = band_irr_db(wanted, image)
            lines.append(f"# range {band}: {DRAWS} model draws (seed {SEED}), {100 * direction.TAIL:g} % of them "
                         f"below {found.quantile_db:.2f} dB; the worst direction, chosen at "
                         f"{found.frequency / 1e6:.3f} MHz, reaches it at {found.length:.3f} sigma "
                         f"({found.model_db:.2f} dB in the model)")
            lines.append(f"# range {band}: its largest parts: {largest_parts(found.sigmas, found.vectors)}")
            if params.corner.get("name") == "tt":
                point, error, made = recorded_tail(band)
                lines.append(f"# range {band}: the transistors' own 0.135 % point over the recorded 1000 samples is "
                             f"{point:.2f} dB, standard error {error:.2f} dB ({RECORD.relative_to(ROOT)}, {made})")
            figures += [f"stat_{band}_db = {irr:.3f}", f"stat_{band}_sigma = {found.length:.4f}",
                        f"stat_{band}_share_pct = {direction.share_below(minima[band], irr):.3f}"]

        # THE BASIS SEARCH'S CORNER
        # Every part that matters at 3 sigma at once: a corner far outside the draws, not a bound.
        for band in BANDS:
            result = search.basis_search(params, band)
            _, wanted, image = circuit.pattern("corner", params, band, result.pattern, result.vectors)
            irr = band_irr_db(wanted, image)
            lines.append(f"# range {band}: the basis search's corner moves {np.count_nonzero(result.pattern)} "
                         f"parts at 3 sigma ({', '.join(search.pattern_stages(result))}), "
                         f"{result.pattern_db:.2f} dB in the model")
            figures += [f"corner_{band}_db = {irr:.3f}", f"corner_{band}_sigma = {result.length:.3f}"]
    except (OSError, netlist.NetlistError, BenchError, model_params.MeasureError, ValueError) as error:
        print(f"bound: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines + figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
