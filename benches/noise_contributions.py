#!/usr/bin/env python3
import argparse
import math
import os
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from netlist import (FOLLOWER_CELL, PPF_CELL, SUMMER_CELL, NetlistError, instances, one_instance,  # noqa: E402
                     read_deck)

RANGES = {"a": (0, 2e6), "b": (1, 4e6)}   # figure suffix: range_b level, centre
FIGURE = "vn_{}_nv"

# OPERATING STATE
READY_FRACTION = 0.9
PD_FRACTION = 0.1
RST_FRACTION = 0.1
VOCM_FRACTION = 0.375
CM_WINDOW_V = 0.1

# ngspice's total must equal the power sum of the device totals; a looser match
# means a component was read as a device or a device was lost.
SUM_TOLERANCE = 1e-6

STAGES = 3
RESISTOR_MODELS = {"rppd", "rhigh", "rsil"}
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

SOURCES = {"rip", "rin", "rqp", "rqn"}
LOAD = "rload"
# Summer parts by their nets, so that an extracted summer sorts as its schematic does
SUMMER_RDC = ({"outn", "sump"}, {"outp", "sumn"})
SUMMER_INPUTS = {"sump", "sumn"}
SUMMER_FIRST_STAGE = {"d1p", "d1n"}

REST = "the rest"
GROUPS = ["PPF stage 1", "PPF stage 2", "PPF stage 3", "PPF switches", "keep resistors",
          "summer Rdc", "OTA input pair", "OTA loads", "followers", "sources", "output load", REST]


class NoiseError(Exception):
    pass


# FILTER CORE BY NETS
def classify_ppf(cell):
    """Group of each device of the filter core, from its nets alone.

    The first four ports are the stage-1 inputs and the next four the outputs.
    A stage is a set of rppd chains from one stage's nodes to the next, where a
    stage node is any node that a capacitor, switch or port touches; a chain
    may pass through inner nodes that touch only rppd and plain capacitors.
    Returns the groups and the stage of each ladder resistor.
    """
    if len(cell.ports) < 8:
        raise NoiseError(f"{cell.name} has {len(cell.ports)} ports, expected the inputs and outputs first")
    inputs, outputs = cell.ports[:4], cell.ports[4:8]
    mos = [d for d in cell.devices if d.model in MOS_MODELS]
    channels = {frozenset((d.nodes[0], d.nodes[2])) for d in mos if len(d.nodes) >= 4}

    groups = {}
    ladder = []
    for item in cell.devices:
        if item.model not in RESISTOR_MODELS:
            continue
        ends = item.nodes[:2]
        if len(ends) < 2 or ends[0] == ends[1]:
            groups[item.name] = REST
        elif frozenset(ends) in channels:
            groups[item.name] = "keep resistors"
        elif item.model == "rppd":
            ladder.append(item)
        else:
            groups[item.name] = REST

    on_ladder = {r.name for r in ladder}
    anchored = set(cell.ports)
    for item in cell.devices:
        if item.name.startswith("x") and item.name not in on_ladder:
            anchored.update(item.nodes)

    touching = defaultdict(list)
    for resistor in ladder:
        for node in resistor.nodes[:2]:
            touching[node].append(resistor)

    level = {node: 0 for node in inputs}
    stage_of = {}
    front = list(inputs)
    stage = 0
    while front:
        stage += 1
        reached = []
        stack = list(front)
        while stack:
            node = stack.pop()
            for resistor in touching[node]:
                if resistor.name in stage_of:
                    continue
                first, second = resistor.nodes[:2]
                other = second if first == node else first
                stage_of[resistor.name] = stage
                if other in level:
                    if level[other] != stage:
                        raise NoiseError(f"{resistor.name} of stage {stage} ends on {other}, "
                                         f"a node of stage {level[other]}")
                    continue
                level[other] = stage
                if other in anchored:
                    reached.append(other)
                else:
                    stack.append(other)
        front = reached

    lost = [r.name for r in ladder if r.name not in stage_of]
    if lost:
        raise NoiseError(f"rppd {', '.join(lost)} of {cell.name} lie on no chain from the inputs")
    found = sorted(set(stage_of.values()))
    if found != list(range(1, STAGES + 1)):
        raise NoiseError(f"{cell.name} has resistor stages {found}, expected 1 to {STAGES}")
    for port in outputs:
        if level.get(port) != STAGES:
            raise NoiseError(f"output {port} is not at the end of stage {STAGES}")
    for number in range(1, STAGES + 1):
        if sum(1 for s in stage_of.values() if s == number) < len(inputs):
            raise NoiseError(f"stage {number} of {cell.name} has fewer resistors than branches")

    for name, number in stage_of.items():
        groups[name] = f"PPF stage {number}"
    for item in mos:
        if len(item.nodes) >= 4 and any(level.get(n, 0) > 0 for n in (item.nodes[0], item.nodes[2])):
            groups[item.name] = "PPF switches"
    for item in cell.devices:
        groups.setdefault(item.name, REST)
    return groups, stage_of


# NOISE PLOT
def read_raw(path):
    """Vectors of a one-point ascii rawfile, as name: value, and the names seen twice."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} is missing")
    lines = path.read_text().splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no variable or point count in the header") from None
    if header.get("Flags") != "real" or points != 1 or index + count + 1 >= len(lines):
        raise NoiseError(f"{path}: expected one real point of {count} vectors")

    names = []
    for number, line in enumerate(lines[index + 1:index + 1 + count]):
        fields = line.strip("\n").split("\t")
        if len(fields) < 3 or fields[1] != str(number):
            raise NoiseError(f"{path}: variable line {number} is garbled: {line!r}")
        names.append(fields[2])
    if lines[index + 1 + count] != "Values:":
        raise NoiseError(f"{path}: no Values section after {count} variables")

    tokens = " ".join(lines[index + 2 + count:]).split()
    if len(tokens) != count + 1 or tokens[0] != "0":
        raise NoiseError(f"{path}: {len(tokens) - 1} values for {count} vectors")
    values = {}
    repeated = set()
    for name, token in zip(names, tokens[1:]):
        try:
            value = float(token)
        except ValueError:
            raise NoiseError(f"{path}: {name} = {token!r} is not a number") from None
        if not math.isfinite(value):
            raise NoiseError(f"{path}: {name} is {token}")
        if name in values:
            repeated.add(name)
        values[name] = value
    return values, repeated


def device_totals(values, repeated):
    """Output noise of each device, keyed by its hierarchical path.

    ngspice writes each device's total beside its parts, which carry the
    total's name plus an underscore and a label without dots.
    """
    names = {n for n in values if n.startswith("onoise_") and n != "onoise_spectrum"}

    def is_part(name):
        cut = name.rfind("_")
        while cut > len("onoise_"):
            if name[:cut] in names and "." not in name[cut:]:
                return True
            cut = name.rfind("_", 0, cut)
        return False

    totals = {}
    for name in sorted(names):
        if is_part(name):
            continue
        if name in repeated:
            raise NoiseError(f"{name} appears twice")
        body = name[len("onoise_"):]
        path = tuple(body.split(".")[1:]) if "." in body else (body,)
        totals[path] = values[name]
    return totals


# SUMMER BY NETS
def classify_summer(cell):
    """Group of each summer device whose noise the table names: Rdc across Cf, the PMOS pair
    with its gates on the summing nodes, the NMOS loads of the first stage."""
    groups = {}
    for device in cell.devices:
        if device.model in RESISTOR_MODELS and set(device.nodes[:2]) in SUMMER_RDC:
            groups[device.name] = "summer Rdc"
        elif device.model in MOS_MODELS and device.model.endswith("pmos") and device.nodes[1] in SUMMER_INPUTS:
            groups[device.name] = "OTA input pair"
        elif (device.model in MOS_MODELS and device.model.endswith("nmos") and device.nodes[1] == "mid"
              and {device.nodes[0], device.nodes[2]} & SUMMER_FIRST_STAGE):
            groups[device.name] = "OTA loads"
    return groups


# CONTRIBUTORS
def classify(cells, totals):
    """Output noise power of each group, and the stage and power of each ladder resistor."""
    try:
        ppf = one_instance(cells, PPF_CELL)
        summer = one_instance(cells, SUMMER_CELL)
    except NetlistError as error:
        raise NoiseError(str(error)) from None
    followers = set(instances(cells, FOLLOWER_CELL))
    if not followers:
        raise NoiseError(f"the netlist has no {FOLLOWER_CELL}")
    ppf_groups, stage_of = classify_ppf(cells[PPF_CELL])
    summer_groups = classify_summer(cells[SUMMER_CELL])

    power = dict.fromkeys(GROUPS, 0.0)
    ladder = {}
    for path, density in totals.items():
        if path[:len(ppf)] == ppf and len(path) > len(ppf):
            name = path[len(ppf)]
            if name not in ppf_groups:
                raise NoiseError(f"noise of {'.'.join(path)}, which {PPF_CELL} in the netlist lacks")
            group = ppf_groups[name]
            if name in stage_of:
                ladder[name] = ladder.get(name, 0.0) + density ** 2
        elif path[:len(summer)] == summer and len(path) > len(summer):
            group = summer_groups.get(path[len(summer)], REST)
        elif any(path[:len(f)] == f for f in followers):
            group = "followers"
        elif len(path) == 1 and path[0] in SOURCES:
            group = "sources"
        elif path == (LOAD,):
            group = "output load"
        else:
            group = REST
        power[group] += density ** 2
    return power, {name: (stage, ladder.get(name, 0.0)) for name, stage in stage_of.items()}


def check_state(values):
    """Reasons to print no figure: summer in reset, powered down, or off its common mode."""
    vdd = values["bench_vdd"]
    problems = []
    if values["bench_ready"] < READY_FRACTION * vdd:
        problems.append(f"ready low ({values['bench_ready']:.3f} V)")
    if values["bench_pd"] > PD_FRACTION * vdd:
        problems.append(f"powered down (pd {values['bench_pd']:.3f} V)")
    if values["bench_rst"] > RST_FRACTION * vdd:
        problems.append(f"summer reset closed (rst {values['bench_rst']:.3f} V)")
    vocm = VOCM_FRACTION * vdd
    if abs(values["bench_cm"] - vocm) > CM_WINDOW_V:
        problems.append(f"output common mode {values['bench_cm']:.3f} V, not within 0.1 V of {vocm:.3f} V")
    return problems


def measure_range(folder, cells, suffix):
    """Input-referred noise of each group in nV/rtHz, the ladder resistors, and reasons to refuse."""
    level, centre = RANGES[suffix]
    values, repeated = read_raw(Path(folder) / f"noise_{suffix}.txt")
    needed = ["frequency", "onoise_spectrum", "bench_range", "bench_gain", "bench_vdd",
              "bench_ready", "bench_pd", "bench_rst", "bench_cm"]
    missing = [n for n in needed if n not in values]
    if missing:
        raise NoiseError(f"noise_{suffix}.txt lacks {', '.join(missing)}")
    if abs(values["frequency"] - centre) > 1e-6 * centre or values["bench_range"] != level:
        raise NoiseError(f"noise_{suffix}.txt holds range {values['bench_range']:g} "
                         f"at {values['frequency']:g} Hz, not range {level} at {centre:g} Hz")

    power, ladder = classify(cells, device_totals(values, repeated))
    total = values["onoise_spectrum"] ** 2
    if abs(sum(power.values()) - total) > SUM_TOLERANCE * total:
        raise NoiseError(f"noise_{suffix}.txt: the devices add up to {math.sqrt(sum(power.values())):.6g} V/rtHz, "
                         f"the total is {math.sqrt(total):.6g}")

    refusals = check_state(values)
    gain = values["bench_gain"]
    if not gain > 0:
        refusals.append(f"wanted-sequence gain {gain:g}")
        gain = float("nan")
    silent = sorted(n for n, (_, p) in ladder.items() if not p > 0)
    if silent:
        refusals.append(f"the filter's rppd resistors {', '.join(silent)} make no noise")

    scale = 1e9 / gain
    table = {group: math.sqrt(p) * scale for group, p in power.items()}
    table["total"] = math.sqrt(total) * scale
    resistors = {name: (stage, math.sqrt(p) * scale) for name, (stage, p) in ladder.items()}
    return table, resistors, refusals


def report(folder):
    """Lines to print: the contributor table as comments, then each figure that may stand."""
    try:
        cells = read_deck(folder)
    except NetlistError as error:
        raise NoiseError(str(error)) from None
    results = {suffix: measure_range(folder, cells, suffix) for suffix in RANGES}

    lines = [f"# {'contributor, nV/rtHz at the differential I input':<50}"
             + "".join(f"{'range ' + s.upper():>10}" for s in RANGES)]
    for group in GROUPS + ["total"]:
        lines.append(f"# {group:<50}" + "".join(f"{results[s][0][group]:10.2f}" for s in RANGES))
    for suffix, (_, resistors, _) in results.items():
        first = {n: v for n, (stage, v) in resistors.items() if stage == 1}
        loudest = max(first, key=first.get)
        lines.append(f"# range {suffix.upper()}: loudest stage-1 rppd {loudest} gives {first[loudest]:.2f} nV/rtHz")
    for suffix, (table, _, refusals) in results.items():
        if refusals:
            lines.extend(f"# no figure for range {suffix.upper()}: {reason}" for reason in refusals)
        else:
            lines.append(f"{FIGURE.format(suffix)} = {table['total']:.4f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder with run.sp and noise_a.txt, noise_b.txt (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        print("noise_table: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        lines = report(args.folder)
    except NoiseError as error:
        print(f"noise_table: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
