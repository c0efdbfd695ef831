#!/usr/bin/env python3
import itertools
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# KIT MISMATCH, ONE SIGMA
RPPD_RSH_PCT_UM = 1.5        # sheet resistance, %um / sqrt(W L)
RPPD_WIDTH_UM15 = 0.01       # w, um^1.5 / sqrt(L)
RPPD_LENGTH_UM15 = 0.01      # l, um^1.5 / sqrt(W)
CMIM_PCT_UM = 1.0            # capacitance, %um / sqrt(area)
NMOS_VT_MV_UM = 3.9          # delvto, mV um / sqrt(W L)
NMOS_BETA_PCT_UM = 0.5       # factuo, %um / sqrt(W L)
NMOS_L_UM = 0.002            # l, um, once a device whatever its size

SIGMAS = 3.0
SEARCHED = "searched"
FOLLOWER_PARTS = ("device", "source")

# Range switches sit at the PPF common mode with the gate at vdd, so about
# 0.35 V of overdrive at typical; 0.3 V keeps the Ron spread on the safe side.
SWITCH_OVERDRIVE_V = 0.3

BANDS = {"a": (1.6e6, 2.4e6), "b": (3.2e6, 4.8e6)}
BAND_POINTS = 33

STAGE1_INPUTS = {"ip": "i", "in": "i", "qp": "q", "qn": "q"}
FOLLOWER_CELL = "ormira_follower"
PPF_CELL = "ormira_ppf"
TOP_CELL = "ormira"

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict
    line: int


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    start: int = 0
    end: int = 0


# NETLIST READING
def parse_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value = float(match.group(1))
    return value * SUFFIX.get(match.group(2) or "", 1.0)


def join_lines(text):
    """Logical lines with their first physical line number; comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines()):
        line = raw.split("$ ")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"line {number + 1}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
        else:
            lines.append((number, line.strip()))
    return lines


def split_instance(line):
    tokens = line.split()
    positional = [t for t in tokens if "=" not in t]
    params = {}
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value
    return positional, params


def read_netlist(text):
    cells = {}
    current = None
    for number, line in join_lines(text):
        lower = line.lower()
        if lower.startswith(".subckt"):
            if current is not None:
                raise NetlistError(f"line {number + 1}: .subckt inside {current.name}")
            tokens = [t for t in line.split()[1:] if "=" not in t]
            if not tokens:
                raise NetlistError(f"line {number + 1}: .subckt without a name")
            current = Subckt(tokens[0].lower(), [t.lower() for t in tokens[1:]], start=number)
        elif lower.startswith(".ends"):
            if current is None:
                raise NetlistError(f"line {number + 1}: .ends without .subckt")
            current.end = number
            cells[current.name] = current
            current = None
        elif current is not None and lower[0] == "x":
            positional, params = split_instance(line)
            if len(positional) < 3:
                raise NetlistError(f"line {number + 1}: instance without nodes")
            current.devices.append(Device(positional[0].lower(), [n.lower() for n in positional[1:-1]],
                                          positional[-1].lower(), params, number))
    if current is not None:
        raise NetlistError(f"subckt {current.name} has no .ends")
    return cells


def size_um(device, key):
    if key not in device.params:
        raise NetlistError(f"{device.name} has no {key}")
    return parse_value(device.params[key]) * 1e6


# FILTER BRANCHES
@dataclass
class Branch:
    node: str
    side: str
    resistors: list
    fixed: list
    switched: list
    switches: list
    source: str = ""
    to: str = ""
    keep: list = field(default_factory=list)


def stage_branches(ppf, inputs, behind=()):
    """The branches fed through rppd from a stage's input nets ({net: side}), found by nets;
    nets behind the stage (earlier stages' inputs) are not branches."""
    resistors = [d for d in ppf.devices if d.model == "rppd"]
    capacitors = [d for d in ppf.devices if d.model == "cap_cmim"]
    switches = [d for d in ppf.devices if d.model == "sg13_lv_nmos"]
    keepers = [d for d in ppf.devices if d.model == "rhigh"]

    branches = {}
    for resistor in resistors:
        ends = resistor.nodes[:2]
        for port, other in ((ends[0], ends[1]), (ends[1], ends[0])):
            if port in inputs and other not in inputs and other not in behind:
                branch = branches.setdefault(other, Branch(other, inputs[port], [], [], [], [], source=port))
                if branch.side != inputs[port]:
                    raise NetlistError(f"node {other} is fed by resistors from both I and Q")
                if branch.source != port:
                    raise NetlistError(f"node {other} is fed by resistors from {branch.source} and {port}")
                branch.resistors.append(resistor)

    for branch in branches.values():
        targets = set()
        for capacitor in capacitors:
            plates = capacitor.nodes[:2]
            if branch.node in plates and any(p in inputs for p in plates):
                branch.fixed.append(capacitor)
                targets.update(p for p in plates if p in inputs)
        for switch in switches:
            drain, source = switch.nodes[0], switch.nodes[2]
            if branch.node not in (drain, source):
                continue
            middle = source if drain == branch.node else drain
            hung = [c for c in capacitors
                    if middle in c.nodes[:2] and any(p in inputs for p in c.nodes[:2])]
            if hung:
                branch.switches.append(switch)
                branch.switched.extend(hung)
                targets.update(p for c in hung for p in c.nodes[:2] if p in inputs)
                branch.keep.extend(k for k in keepers if set(k.nodes[:2]) == {middle, branch.node})
        if not branch.fixed or not branch.switched:
            raise NetlistError(f"branch {branch.node} lacks its fixed or switched capacitors")
        if len(targets) != 1:
            raise NetlistError(f"the capacitors of branch {branch.node} reach {sorted(targets)}, not one input")
        branch.to = targets.pop()
    return branches


def stage_one_branches(ppf):
    ports = set(ppf.ports)
    if not set(STAGE1_INPUTS) <= ports:
        raise NetlistError(f"{ppf.name} lacks the stage-1 inputs {sorted(STAGE1_INPUTS)}")
    branches = stage_branches(ppf, STAGE1_INPUTS)
    if len(branches) != 4:
        raise NetlistError(f"found {len(branches)} stage-1 branches in {ppf.name}, expected 4")
    sides = sorted(b.side for b in branches.values())
    if sides != ["i", "i", "q", "q"]:
        raise NetlistError(f"stage-1 branches are not two I and two Q: {sides}")
    return branches


def filter_stages(ppf, count):
    """Each stage's branches keyed by the input that feeds its chain (ip, qp, in, qn)."""
    stages = []
    inputs = dict(STAGE1_INPUTS)
    names = {net: net for net in STAGE1_INPUTS}
    behind = set()
    for number in range(1, count + 1):
        branches = stage_one_branches(ppf) if number == 1 else stage_branches(ppf, inputs, behind)
        if len(branches) != 4:
            raise NetlistError(f"found {len(branches)} branches in stage {number} of {ppf.name}, expected 4")
        stages.append({names[b.source]: b for b in branches.values()})
        names = {b.node: names[b.source] for b in branches.values()}
        behind.update(inputs)
        inputs = {b.node: b.side for b in branches.values()}
    return stages


# THREE-SIGMA DEVIATIONS
def rppd_sigma(devices):
    """Relative sigma of the series or parallel combination of equal rppd units."""
    sigmas = []
    for device in devices:
        width, length = size_um(device, "w"), size_um(device, "l")
        sheet = RPPD_RSH_PCT_UM / 100 / math.sqrt(width * length)
        from_width = RPPD_WIDTH_UM15 / math.sqrt(length) / width
        from_length = RPPD_LENGTH_UM15 / math.sqrt(width) / length
        sigmas.append(math.sqrt(sheet ** 2 + from_width ** 2 + from_length ** 2))
    return math.sqrt(sum(s ** 2 for s in sigmas)) / len(sigmas)


def cmim_sigma(devices):
    area = sum(size_um(d, "w") * size_um(d, "l") for d in devices)
    return CMIM_PCT_UM / 100 / math.sqrt(area)


def mos_sigmas(device):
    """(delvto in V, factuo relative) one-sigma for one kit MOS instance."""
    area = size_um(device, "w") * size_um(device, "l") * parse_value(device.params.get("m", "1"))
    return NMOS_VT_MV_UM * 1e-3 / math.sqrt(area), NMOS_BETA_PCT_UM / 100 / math.sqrt(area)


def switch_sigma(devices):
    """Relative Ron sigma of the parallel switches of one branch."""
    vt, beta = mos_sigmas(devices[0])
    one = math.sqrt((vt / SWITCH_OVERDRIVE_V) ** 2 + beta ** 2)
    return one / math.sqrt(len(devices))


def branch_deltas(branch, band):
    """Three-sigma relative deviations (R, C, Ron) of one branch in one range."""
    capacitors = branch.fixed + (branch.switched if band == "a" else [])
    return (SIGMAS * rppd_sigma(branch.resistors), SIGMAS * cmim_sigma(capacitors),
            SIGMAS * switch_sigma(branch.switches))


def format_number(value):
    return f"{value:.6g}"


def deviate_ppf(text, stages, band, signs):
    """Netlist text with each branch part moved by its sign times 3 sigma (RC up for +).

    signs maps (stage index, branch, kind) to -1, 0 or +1, kind being r, c or ron;
    stages holds each stage's branches by name (filter_stages).
    """
    lines = text.splitlines()
    edits = {}
    for (stage, name, kind), sign in signs.items():
        if not sign:
            continue
        branch = stages[stage][name]
        d_r, d_c, d_on = branch_deltas(branch, band)
        if kind == "r":
            for resistor in branch.resistors:
                edits[resistor.line] = {"l": size_um(resistor, "l") * (1 + sign * d_r)}
        elif kind == "c":
            for capacitor in branch.fixed + branch.switched:
                scale = math.sqrt(1 + sign * d_c)
                edits[capacitor.line] = {"w": size_um(capacitor, "w") * scale,
                                         "l": size_um(capacitor, "l") * scale}
        elif kind == "ron":
            for switch in branch.switches:
                edits[switch.line] = {"w": size_um(switch, "w") / (1 + sign * d_on)}
        else:
            raise NetlistError(f"no deviation of kind {kind!r}")
    return apply_edits(lines, edits)


def apply_edits(lines, edits):
    """Replace sizes in place; a key may sit on a continuation line of the device."""
    out = list(lines)
    for number, params in edits.items():
        for key, value_um in params.items():
            pattern = re.compile(rf"(\b{key}\s*=\s*)(\S+)", re.IGNORECASE)
            row = number
            while True:
                out[row], count = pattern.subn(lambda m: m.group(1) + format_number(value_um) + "u",
                                               out[row], count=1)
                if count == 1:
                    break
                row += 1
                if row >= len(out) or not out[row].lstrip().startswith("+"):
                    raise NetlistError(f"line {number + 1}: no {key} to edit")
    return out


# FOLLOWERS
def follower_deviation(device, direction, input_net):
    """delvto, factuo and l in um that move one follower NMOS towards more gm (direction +1).

    More gm needs more current from the current source: a lower threshold, more beta and a
    shorter channel. The follower device itself gains gm at a fixed current when it is longer
    (6 nm longer lowered Rout by 3.2 ohm at typical), and at 0.13 um its length is what
    spreads Rout most.
    """
    vt, beta = mos_sigmas(device)
    longer = 1 if device.nodes[1] == input_net else -1
    length = size_um(device, "l") + direction * longer * SIGMAS * NMOS_L_UM
    return -direction * SIGMAS * vt, 1 + direction * SIGMAS * beta, length


def wrapper_subckt(model_dir):
    parm = Path(model_dir) / "sg13g2_moslv_parm.lib"
    return f"""
.subckt bound_lv_nmos d g s b w=1u l=1u ng=1 m=1 as=0 ad=0 ps=0 pd=0 delvto=0 factuo=1
+ rfmode=0 pre_layout=1
.include {parm}
nmain d g s b sg13g2_lv_nmos_psp w=w l=l nf=ng mult=m as=as ad=ad ps=ps pd=pd
+ dta=0 ngcon=2 delvto=delvto factuo=factuo
.ends bound_lv_nmos
"""


def renamed_lines(text, block, new_name):
    """The lines of one subcircuit, renamed."""
    lines = text.splitlines()[block.start:block.end + 1]
    lines[0] = re.sub(rf"^(\s*\.subckt\s+){block.name}\b", rf"\g<1>{new_name}", lines[0],
                      flags=re.IGNORECASE)
    lines[-1] = f".ends {new_name}"
    return lines


def follower_part(device, follower):
    """'device' for the follower transistor (gate on the cell's input), 'source' for the rest."""
    return "device" if device.nodes[1] == follower.ports[0] else "source"


def follower_copy(text, follower, direction, new_name):
    """A copy of the follower with its NMOS moved by direction, one sign for all or {part: sign}."""
    lines = renamed_lines(text, follower, new_name)
    offset = follower.start
    lengths = {}
    for device in follower.devices:
        if device.model != "sg13_lv_nmos":
            continue
        sign = direction.get(follower_part(device, follower), 0) if isinstance(direction, dict) else direction
        delvto, factuo, length = follower_deviation(device, sign, follower.ports[0])
        line, count = re.subn(r"\bsg13_lv_nmos\b", "bound_lv_nmos", lines[device.line - offset], count=1)
        if count != 1:
            raise NetlistError(f"{device.name}: the model name is not on its first line")
        lines[device.line - offset] = line + f" delvto={delvto:.6g} factuo={factuo:.8g}"
        lengths[device.line - offset] = {"l": length}
    return "\n".join(apply_edits(lines, lengths))


def top_copy(top_text, top, new_name, follower_names):
    """The top with each follower instance pointed at its own copy by its input net."""
    lines = renamed_lines(top_text, top, new_name)
    offset = top.start
    found = []
    for device in top.devices:
        if device.model != FOLLOWER_CELL:
            continue
        net = device.nodes[0]
        if net not in STAGE1_INPUTS:
            raise NetlistError(f"follower {device.name} is not driven from ip, in, qp or qn")
        found.append(net)
        number = device.line - offset
        lines[number] = re.sub(rf"\b{FOLLOWER_CELL}\b", follower_names[net], lines[number], count=1)
    if sorted(found) != sorted(STAGE1_INPUTS):
        raise NetlistError(f"expected one follower on each of ip, in, qp and qn in {top.name}, found {found}")
    return "\n".join(lines)


# DECK AND MEASUREMENT
def model_dir_from_header(header_text):
    for line in header_text.splitlines():
        match = re.match(r"\s*\.lib\s+(\S+)cornerMOSlv\.lib", line, re.IGNORECASE)
        if match:
            return match.group(1)
    raise NetlistError("the header names no cornerMOSlv.lib")


def deck_text(header, netlist, band, top_name):
    start, stop = BANDS[band]
    range_b = "0" if band == "a" else "{vdd}"
    return f"""* ormira worst-case mismatch bench, range {band}
.include {header}
.include {netlist}
xdut ip in qp qn outp outn en range_b vdd 0 {top_name}
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vrange range_b 0 {range_b}
vip sip 0 dc 0.75 ac 1 0
vin sin 0 dc 0.75 ac 1 180
vqp sqp 0 dc 0.75 ac 1 -90
vqn sqn 0 dc 0.75 ac 1 90
rip sip ip 1k
rin sin in 1k
rqp sqp qp 1k
rqn sqn qn 1k
rload outp outn 20k
cloadp outp 0 2p
cloadn outn 0 2p
.control
op
echo "ready_v = $&v(xdut.ready)"
echo "outcm_v = $&v(outp)"
echo "outcmn_v = $&v(outn)"
ac lin {BAND_POINTS} {start:g} {stop:g}
wrdata wanted.txt v(outp)-v(outn)
alter @vqp[acphase] = 90
alter @vqn[acphase] = -90
ac lin {BAND_POINTS} {start:g} {stop:g}
wrdata image.txt v(outp)-v(outn)
.endc
.end
"""


def read_complex(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 3 or data.shape[0] < 2:
        raise NetlistError(f"{path} holds no complex sweep")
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
        raise NetlistError(f"the run printed no {name}")
    return float(match.group(1))


def check_operating_point(log, vdd):
    """A dead bias or a summer stuck in reset still passes the ratio, so refuse it."""
    ready = read_echo(log, "ready_v")
    if ready < 0.8 * vdd:
        raise NetlistError(f"bias not ready at the operating point ({ready:.3f} V)")
    for name in ("outcm_v", "outcmn_v"):
        level = read_echo(log, name)
        if abs(level - 0.375 * vdd) > 0.1:
            raise NetlistError(f"output {name} at {level:.3f} V, not near 3/8 vdd")


def run_deck(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    for stale in ("wanted.txt", "image.txt"):
        (folder / stale).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise NetlistError(f"ngspice failed in {folder}, see run.log")
    return log


def patterns():
    """(stage 1, stage 2, followers) signs, the last two relative to stage 1, in every combination.

    Stage 2 is in because the model's basis search found that moving it opposite to stage 1
    costs about 0.4 dB more than stage 1 and the followers alone.
    """
    return list(itertools.product((+1, -1), repeat=3))


def pattern_label(pattern):
    if pattern == SEARCHED:
        return "the model's searched pattern"
    stage1, stage2, followers = pattern
    return f"stage1 {stage1:+d} stage2 {stage1 * stage2:+d} followers {stage1 * followers:+d}"


def structural_signs(pattern):
    """Element signs of a pattern: I branches by the stage's sign and Q by the opposite, in R, C and
    switch alike; I followers by their sign and Q followers by the opposite."""
    stage1, stage2, followers = pattern
    signs = {}
    for stage, sign in ((0, stage1), (1, stage1 * stage2)):
        for name, side in STAGE1_INPUTS.items():
            for kind in ("r", "c", "ron"):
                signs[(stage, name, kind)] = sign if side == "i" else -sign
    follower_signs = {name: (1 if side == "i" else -1) * followers * stage1 for name, side in STAGE1_INPUTS.items()}
    return signs, {name: {part: sign for part in FOLLOWER_PARTS} for name, sign in follower_signs.items()}


def searched_signs(vectors, pattern):
    """Element signs of a pattern found by the model's basis search (model.search)."""
    signs, follower_signs = {}, {name: {part: 0 for part in FOLLOWER_PARTS} for name in STAGE1_INPUTS}
    for vector, sign in zip(vectors, pattern):
        if vector.kind == "follower":
            follower_signs[vector.branch][vector.part] = int(sign)
        else:
            signs[(vector.stage, vector.branch, vector.kind)] = int(sign)
    return signs, follower_signs


def worst_case(results):
    """Lowest IRR and its pattern from {(band, pattern): irr}; ties keep the first."""
    worst = {}
    for (band, pattern), irr in results.items():
        if band not in worst or irr < worst[band][0]:
            worst[band] = (irr, pattern)
    return worst


def build_netlist(cells_text, top_text, model_dir, band, signs, follower_signs):
    cells = read_netlist(cells_text)
    tops = read_netlist(top_text)
    for name in (PPF_CELL, FOLLOWER_CELL):
        if name not in cells:
            raise NetlistError(f"the netlist holds no {name}")
    if TOP_CELL not in tops:
        raise NetlistError(f"the top file holds no {TOP_CELL}")
    moved = [stage for (stage, _, _), sign in signs.items() if sign]
    stages = filter_stages(cells[PPF_CELL], max(moved, default=0) + 1)
    ppf_text = "\n".join(deviate_ppf(cells_text, stages, band, signs))

    names = {net: f"ormira_follower_bound_{net}" for net in STAGE1_INPUTS}
    follower = cells[FOLLOWER_CELL]
    copies = [follower_copy(cells_text, follower, follower_signs[net], names[net]) for net in STAGE1_INPUTS]
    top = top_copy(top_text, tops[TOP_CELL], "ormira_bound", names)
    return "\n".join([ppf_text, wrapper_subckt(model_dir), *copies, top, ""])


def pattern_folder(work, band, pattern):
    if pattern == SEARCHED:
        return Path(work) / f"bound_{band}_searched"
    stage1, stage2, followers = pattern
    return Path(work) / f"bound_{band}_s1{stage1:+d}_s2{stage2:+d}_sf{followers:+d}"


def simulate_pattern(header, cells_text, top_text, model_dir, vdd, work, band, pattern, signs):
    """Wanted and image sweeps of the whole circuit with one pattern: (frequencies, wanted, image)."""
    folder = pattern_folder(work, band, pattern)
    folder.mkdir(parents=True, exist_ok=True)
    text = build_netlist(cells_text, top_text, model_dir, band, *signs)
    (folder / "netlist.spice").write_text(text)
    log = run_deck(folder, deck_text(Path(header).resolve(), "netlist.spice", band, "ormira_bound"))
    check_operating_point(log, vdd)
    frequencies, wanted = read_complex(folder / "wanted.txt")
    _, image = read_complex(folder / "image.txt")
    return frequencies, wanted, image


def searched_patterns(work):
    """{band: (element signs, search result)} from the model's basis search at signoff's corner,
    with the model's parameters measured by block simulations in work/model."""
    # model_params reads netlists through this module, so it must find this copy of it
    sys.modules.setdefault("bound", sys.modules[__name__])
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    import model_params
    from model import parameters, search
    try:
        params = parameters.load(model_params.measure_here(Path(work) / "model"))
    except (model_params.MeasureError, parameters.ParameterError) as error:
        raise NetlistError(f"model: {error}") from None
    found = {}
    for band in BANDS:
        result = search.basis_search(params, band)
        found[band] = (searched_signs(result.vectors, result.pattern), result)
    return found, params


def run_patterns(header, cells_text, top_text, model_dir, vdd, work, searched):
    """{(band, pattern): (frequencies, wanted, image)} for the eight patterns and the searched one."""
    sweeps = {}
    for band in BANDS:
        for pattern in patterns():
            sweeps[(band, pattern)] = simulate_pattern(header, cells_text, top_text, model_dir, vdd, work,
                                                       band, pattern, structural_signs(pattern))
        sweeps[(band, SEARCHED)] = simulate_pattern(header, cells_text, top_text, model_dir, vdd, work,
                                                    band, SEARCHED, searched[band][0])
    return sweeps


def signoff_environment():
    """Header, netlist, run folder and supply that signoff hands a command bench."""
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))


def main():
    try:
        header, netlist, work, vdd = signoff_environment()
    except KeyError as missing:
        print(f"bound: {missing} is not set", file=sys.stderr)
        return 2
    top_path = Path("cells/ormira.spice")
    try:
        cells_text = netlist.read_text()
        top_text = top_path.read_text()
        model_dir = model_dir_from_header(header.read_text())
        searched, _ = searched_patterns(work)
        sweeps = run_patterns(header, cells_text, top_text, model_dir, vdd, work, searched)
        results = {key: band_irr_db(wanted, image) for key, (_, wanted, image) in sweeps.items()}
    except (OSError, NetlistError, ValueError) as error:
        print(f"bound: {error}", file=sys.stderr)
        return 1
    for (band, pattern), irr in results.items():
        print(f"# range {band} {pattern_label(pattern)}: {irr:.2f} dB")
    for band, (irr, pattern) in sorted(worst_case(results).items()):
        print(f"# range {band}: the model's searched pattern gives {searched[band][1].pattern_db:.2f} dB in the model")
        print(f"# range {band}: lowest with {pattern_label(pattern)}")
        print(f"irr_{band}_db = {irr:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
