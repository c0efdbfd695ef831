#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import model_params  # noqa: E402
import netlist  # noqa: E402
from netlist import PPF_CELL, NetlistError, read_netlist, renamed_lines  # noqa: E402

# One step of the rotation under which the filter maps onto itself
ROTATION = {"ip": "qp", "qp": "in", "in": "qn", "qn": "ip"}
BRANCH_NET = re.compile(r"^(s1|s2|o)?(ip|qp|in|qn)(_m)?$")
ROTATED_CELL = "ormira_ppf_rotated"

BANDS = {"a": (1.6e6, 2.4e6), "b": (3.2e6, 4.8e6)}
POINTS = 81

# Drive and load as in the core bench: the followers' level and resistance at tt, and the
# summer's input capacitors into held summing nodes.
LEVEL = 0.34
R_FOLLOW = 340


class BenchError(Exception):
    pass


# ROTATION
def rotate_named(net):
    match = BRANCH_NET.match(net)
    if not match:
        return None
    prefix, branch, suffix = match.groups()
    return (prefix or "") + ROTATION[branch] + (suffix or "")


def rotation_map(capacitors, fixed):
    """Each net's image under one step of the rotation, or None where it has none.

    A branch net rotates by its name, and a net in fixed (supplies, the range gate line) onto
    itself. A net that no name places (the body of a resistor, which extraction leaves
    floating) maps onto the one whose placed neighbours are its own neighbours rotated, or
    onto itself when those neighbours do not change under the rotation.
    """
    image = {net: net for net in fixed}
    neighbours = {}
    for a, b, _ in capacitors:
        for net, other in ((a, b), (b, a)):
            if rotate_named(net) is not None:
                image[net] = rotate_named(net)
            elif net not in fixed:
                neighbours.setdefault(net, set()).add(other)
    placed = {net: frozenset(n for n in found if n in image or rotate_named(n)) for net, found in neighbours.items()}

    def turned(nets):
        return frozenset(image.get(n) or rotate_named(n) for n in nets)

    by_neighbours = {}
    for net, found in placed.items():
        by_neighbours.setdefault(found, []).append(net)
    for net, found in placed.items():
        target = turned(found)
        if target == found:
            image[net] = net
        elif found and len(by_neighbours.get(target, [])) == 1:
            image[net] = by_neighbours[target][0]
        else:
            image[net] = None
    return image


def averaged(capacitors, image):
    """Each capacitance spread over its four rotations; those that do not rotate stay whole."""
    def step(net):
        return image[net] if net in image else rotate_named(net)

    total, kept = {}, []
    for a, b, value in capacitors:
        pairs = [(a, b)]
        for _ in range(3):
            a_next, b_next = step(pairs[-1][0]), step(pairs[-1][1])
            if a_next is None or b_next is None:
                break
            pairs.append((a_next, b_next))
        if len(pairs) < 4 or step(pairs[-1][0]) != a or step(pairs[-1][1]) != b:
            kept.append((a, b, value))
            continue
        for pair in pairs:
            key = tuple(sorted(pair))
            total[key] = total.get(key, 0.0) + value / 4
    return [(a, b, value) for (a, b), value in sorted(total.items()) if a != b] + kept, len(kept)


def rotated_cell(text):
    """The core's subcircuit as ROTATED_CELL with every capacitance rotation-averaged, and the
    number of capacitances that could not be rotated."""
    cells = read_netlist(text)
    if PPF_CELL not in cells:
        raise NetlistError(f"no subckt {PPF_CELL} in the netlist")
    core = cells[PPF_CELL]
    capacitors, numbers = [], set()
    for number, line in netlist.logical_lines(text):
        tokens = line.lower().split()
        if core.start < number < core.end and tokens[0].startswith("c"):
            if len(tokens) < 4:
                raise NetlistError(f"line {number + 1}: capacitor without a value")
            capacitors.append((tokens[1], tokens[2], netlist.parse_value(tokens[3])))
            numbers.add(number)
    if not capacitors:
        raise NetlistError(f"{PPF_CELL} has no capacitance to average: not an extracted netlist")
    fixed = {net for net in core.ports if rotate_named(net) is None}
    spread, kept = averaged(capacitors, rotation_map(capacitors, fixed))
    lines = renamed_lines(text, core, ROTATED_CELL)
    dropped = {number - core.start for number in numbers}
    body = [line for number, line in enumerate(lines) if number not in dropped and not line.lower().startswith(".ends")]
    body += [f"cavg{index} {a} {b} {value:.6e}" for index, (a, b, value) in enumerate(spread)]
    return "\n".join(body + [f".ends {ROTATED_CELL}", ""]), kept, len(capacitors)


# DECK
def deck_text(header, cells_path, rotated_path, vdd):
    duts = []
    for tag, cell in (("x", PPF_CELL), ("r", ROTATED_CELL)):
        duts += [f"r{branch}_{tag} s{branch} {branch}_{tag} {R_FOLLOW}" for branch in ROTATION]
        duts.append(f"xdut_{tag} ip_{tag} in_{tag} qp_{tag} qn_{tag} oip_{tag} oin_{tag} oqp_{tag} oqn_{tag} "
                    f"range_b vdd 0 {cell}")
        for output, node in (("oip", "p"), ("oqp", "p"), ("oin", "n"), ("oqn", "n")):
            duts += [f"xc{output}{unit}_{tag} {output}_{tag} sum{node}_{tag} cap_cmim w=18.3u l=18.3u"
                     for unit in (0, 1)]
        duts += [f"vsump_{tag} sump_{tag} 0 dc 0.45", f"vsumn_{tag} sumn_{tag} 0 dc 0.45"]
    sweeps = []
    for number, (band, (low, high)) in enumerate(BANDS.items()):
        sweeps += [f"alterparam rb = {number}"]
        for img in (0, 1):
            sweeps += [f"alterparam img = {img}", "reset", f"ac lin {POINTS} {low:g} {high:g}",
                       "let dx = i(vsump_x) - i(vsumn_x)", "let dr = i(vsump_r) - i(vsumn_r)",
                       f"wrdata {band}_{img}.txt real(dx) imag(dx) real(dr) imag(dr)", "destroy all"]
    return "\n".join([
        "* Ormira layout image: the extracted core against its rotation-averaged copy",
        f".include {header}", f".include {cells_path}", f".include {rotated_path}",
        ".param img=0 rb=0", f"vdd vdd 0 {vdd}", "vrb range_b 0 {rb*" + f"{vdd}" + "}",
        f"vip sip 0 dc {LEVEL} ac 1 0", f"vin sin 0 dc {LEVEL} ac 1 180",
        f"vqp sqp 0 dc {LEVEL} ac 1 {{-90+180*img}}", f"vqn sqn 0 dc {LEVEL} ac 1 {{90+180*img}}",
        *duts,
        ".control", "op",
        "let spread = abs(v(oip_x) - v(sip)) + abs(v(oqn_x) - v(sip)) + abs(v(oip_r) - v(sip)) + abs(v(oqn_r) - v(sip))",
        'echo "spread_v = $&spread"', "destroy all", *sweeps, ".endc", ".end", ""])


def read_sweep(path):
    """Frequencies and the two complex outputs from a wrdata file of four real vectors."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 8:
            raise BenchError(f"{path}: {len(fields)} columns, not 8")
        values = [float(field) for field in fields]
        rows.append((values[0], complex(values[1], values[3]), complex(values[5], values[7])))
    if len(rows) != POINTS:
        raise BenchError(f"{path}: {len(rows)} points, not {POINTS}")
    return rows


def band_figures(folder, band):
    """Lowest ratio of the wanted output to the layout's own image over the band, and the
    extracted and averaged image rejection there, all in dB."""
    wanted, image = read_sweep(folder / f"{band}_0.txt"), read_sweep(folder / f"{band}_1.txt")
    worst = None
    for (frequency, wanted_x, _), (_, image_x, image_r) in zip(wanted, image):
        difference = abs(image_x - image_r)
        ratio = math.inf if difference == 0 else 20 * math.log10(abs(wanted_x) / difference)
        if worst is None or ratio < worst[0]:
            worst = (ratio, frequency, 20 * math.log10(abs(wanted_x) / abs(image_x)),
                     20 * math.log10(abs(wanted_x) / abs(image_r)))
    return worst


def run(header, cells_path, work, vdd):
    work.mkdir(parents=True, exist_ok=True)
    text, kept, count = rotated_cell(cells_path.read_text())
    rotated = work / "rotated.spice"
    rotated.write_text(text)
    for band in BANDS:
        for img in (0, 1):
            (work / f"{band}_{img}.txt").unlink(missing_ok=True)
    log = model_params.run(work, "run", deck_text(header.resolve(), cells_path.resolve(), rotated.resolve(), vdd))
    spread = model_params.need(model_params.read_values(log), "spread_v")
    if spread > 0.02:
        raise BenchError(f"outputs {spread:.3f} V off the drive level in all: the core is open")
    lines = [f"# {count} capacitances, {kept} of them with no rotated counterpart and kept whole"]
    figures = []
    worst = math.inf
    for band in BANDS:
        ratio, frequency, extracted, averaged_irr = band_figures(work, band)
        lines.append(f"# range {band}: layout image {ratio:.2f} dB below the wanted output at "
                     f"{frequency / 1e6:.3f} MHz, where the image rejection is {extracted:.2f} dB extracted "
                     f"and {averaged_irr:.2f} dB rotation-averaged")
        figures.append(f"image_{band}_db = {ratio:.3f}")
        worst = min(worst, ratio)
    figures.append(f"image_db = {worst:.3f}")
    return lines + figures


def main():
    try:
        header, cells_path, work, vdd = model_params.signoff_environment()
    except KeyError as missing:
        print(f"layout_image: {missing} is not set", file=sys.stderr)
        return 2
    try:
        lines = run(header, cells_path, work, vdd)
    except (OSError, NetlistError, BenchError, model_params.MeasureError, ValueError) as error:
        print(f"layout_image: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
