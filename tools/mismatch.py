import math
import re
from pathlib import Path

from netlist import (FOLLOWER_CELL, SIDE_CELL, TOP_CELL, NetlistError, apply_edits, follower_branches,
                     format_number, parse_value, read_netlist, renamed_lines, side_instance, size_um)

# KIT MISMATCH, ONE SIGMA
RPPD_RSH_PCT_UM = 1.5        # sheet resistance, %um / sqrt(W L)
RPPD_WIDTH_UM15 = 0.01       # w, um^1.5 / sqrt(L)
RPPD_LENGTH_UM15 = 0.01      # l, um^1.5 / sqrt(W)
CMIM_PCT_UM = 1.0            # capacitance, %um / sqrt(area)
NMOS_VT_MV_UM = 3.9          # delvto, mV um / sqrt(W L)
NMOS_BETA_PCT_UM = 0.5       # factuo, %um / sqrt(W L)
NMOS_L_UM = 0.002            # l, um, once a device whatever its size
PMOS_VT_MV_UM = 2.2          # the same for sg13_lv_pmos
PMOS_BETA_PCT_UM = 0.33
PMOS_L_UM = 0.002
MOS_W_UM = 0.004             # w, um, once an instance, either type; it moves beta by dw / w
MOS = {"sg13_lv_nmos": (NMOS_VT_MV_UM, NMOS_BETA_PCT_UM, NMOS_L_UM),
       "sg13_lv_pmos": (PMOS_VT_MV_UM, PMOS_BETA_PCT_UM, PMOS_L_UM)}
WRAPPERS = {"sg13_lv_nmos": "bound_lv_nmos", "sg13_lv_pmos": "bound_lv_pmos"}

# The follower transistor, its current source and its drain switch: the switch's drop sets
# the follower's drain voltage, which moves the gain of a minimum-length follower.
FOLLOWER_PARTS = ("device", "source", "switch")
FOLLOWER_PARAMETERS = ("vt", "beta", "l")

# The side cell's on path in front of each follower: its NMOS and PMOS fingers between the pin
# and the follower's gate. The PMOS's gate-channel capacitance (about 125 fF) sits on the
# signal node behind the 1 kohm source, so its length draw turns the branch's phase.
SIDE_PARTS = ("side_n", "side_p")
SIDE_MODELS = {"sg13_lv_nmos": "side_n", "sg13_lv_pmos": "side_p"}
PATH_PORTS = ("a", "g", "vdd", "vss")


# SIGMAS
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
    """(delvto in V, factuo relative, length in um), one sigma of one kit MOS instance."""
    return part_sigmas([device])


def part_sigmas(devices):
    """(delvto in V, relative beta, length in um), one sigma of a part made of equal instances:
    threshold and factuo over the total area, the length over the square root of the count,
    because each instance draws its own length. Each instance draws its width too, which
    moves beta by dw / w (15 % of the current source's beta spread), so beta takes both."""
    models = {d.model for d in devices}
    if len(models) != 1 or not models <= set(MOS):
        raise NetlistError(f"a part of {sorted(models)} is no set of one kit MOS model")
    vt, beta, length = MOS[models.pop()]
    area = sum(size_um(d, "w") * size_um(d, "l") * parse_value(d.params.get("m", "1")) for d in devices)
    count = len(devices)
    width = MOS_W_UM / (sum(size_um(d, "w") for d in devices) / count) / math.sqrt(count)
    return (vt * 1e-3 / math.sqrt(area), math.hypot(beta / 100 / math.sqrt(area), width),
            length / math.sqrt(count))


def switch_sigma(devices, per_vt, per_beta, per_l=0.0):
    """Relative Ron sigma of the parallel switches of one branch, from the relative change of
    Ron per volt of threshold, per unit of relative beta and per um of length, each measured
    at the corner."""
    vt, beta, length = mos_sigmas(devices[0])
    one = math.sqrt((per_vt * vt) ** 2 + (per_beta * beta) ** 2 + (per_l * length) ** 2)
    return one / math.sqrt(len(devices))


# NETLIST EDITS
def deviate_ppf(text, stages, deltas):
    """Netlist lines with branch parts moved by relative deviations, {(stage, branch, kind): d}.

    kind r lengthens the resistors by 1 + d, c scales every capacitor unit of the branch by
    1 + d, and ron scales the switches' Ron by 1 + d; stages holds each stage's branches by
    name (netlist.filter_stages).
    """
    edits = {}
    for (stage, name, kind), delta in deltas.items():
        if not delta:
            continue
        branch = stages[stage][name]
        if kind == "r":
            for resistor in branch.resistors:
                edits[resistor.line] = {"l": size_um(resistor, "l") * (1 + delta)}
        elif kind == "c":
            scale = math.sqrt(1 + delta)
            for capacitor in branch.fixed + branch.switched:
                edits[capacitor.line] = {"w": size_um(capacitor, "w") * scale,
                                         "l": size_um(capacitor, "l") * scale}
        elif kind == "ron":
            for switch in branch.switches:
                edits[switch.line] = {"w": size_um(switch, "w") / (1 + delta)}
        else:
            raise NetlistError(f"no deviation of kind {kind!r}")
    return apply_edits(text.splitlines(), edits)


FOLLOWER_GATES = {"device": ("sg13_lv_nmos", 0), "source": ("sg13_lv_nmos", 2), "switch": ("sg13_lv_pmos", 3)}


def follower_part(device, follower):
    """'device' for the follower transistor (NMOS, gate on the cell's input), 'source' for the
    current source (NMOS, gate on nbias), 'switch' for the drain switch (PMOS, gate on pd),
    None for the rest (dummies)."""
    for part, (model, port) in FOLLOWER_GATES.items():
        if device.model == model and device.nodes[1] == follower.ports[port] and device.nodes[0] != device.nodes[2]:
            return part
    return None


def follower_parts(follower):
    """The kit MOS instances of each follower part. An extracted follower has one instance a
    finger, each with its own mismatch draw."""
    parts = {part: [] for part in FOLLOWER_PARTS}
    for device in follower.devices:
        if follower_part(device, follower):
            parts[follower_part(device, follower)].append(device)
    for part, devices in parts.items():
        if not devices:
            model, port = FOLLOWER_GATES[part]
            raise NetlistError(f"{follower.name}: no {model} with its gate on the {part}'s net "
                               f"{follower.ports[port]}")
    return parts


def device_settings(device, moves, sigmas=None):
    """delvto (V), factuo and l (um) of one NMOS moved by {parameter: sigmas} of its part
    (sigmas, by default the device's own)."""
    vt, beta, length = sigmas or mos_sigmas(device)
    return (moves.get("vt", 0.0) * vt, 1 + moves.get("beta", 0.0) * beta,
            size_um(device, "l") + moves.get("l", 0.0) * length)


def wrapper_subckt(model_dir):
    """The kit's lv NMOS and PMOS with delvto and factuo brought out as parameters."""
    parm = Path(model_dir) / "sg13g2_moslv_parm.lib"
    return "".join(f"""
.subckt {wrapper} d g s b w=1u l=1u ng=1 m=1 as=0 ad=0 ps=0 pd=0 delvto=0 factuo=1
+ rfmode=0 pre_layout=1
.include {parm}
nmain d g s b {model.replace("sg13_", "sg13g2_")}_psp w=w l=l nf=ng mult=m as=as ad=ad ps=ps pd=pd
+ dta=0 ngcon=2 delvto=delvto factuo=factuo
.ends {wrapper}
""" for model, wrapper in WRAPPERS.items())


def wrapped_copy(text, cell, new_name, settings):
    """A copy of cell with each instance of settings, a list of (device, (delvto, factuo, l)),
    through the wrapper of its model at those values."""
    lines = renamed_lines(text, cell, new_name)
    offset = cell.start
    lengths = {}
    for device, (delvto, factuo, length) in settings:
        # The settings go in front of an end-of-line comment, which would swallow them.
        code, comment = re.match(r"(.*?)((?:\s*(?:;|\$(?=\s|$)).*)?)$", lines[device.line - offset]).groups()
        code, count = re.subn(rf"\b{device.model}\b", WRAPPERS[device.model], code, count=1)
        if count != 1:
            raise NetlistError(f"{device.name}: the model name is not on its first line")
        lines[device.line - offset] = (code + f" delvto={format_number(delvto)} factuo={format_number(factuo)}"
                                       + comment)
        lengths[device.line - offset] = {"l": length}
    return "\n".join(apply_edits(lines, lengths))


def moved_copy(text, cell, parts, moves, new_name):
    """A copy of cell with each of its parts ({part: instances}) moved by {part: {parameter:
    sigmas}} of the part: every instance of a part moves by the part's sigma, so that their
    mean moves by it. Moves of parts that cell does not hold are left out."""
    settings = []
    for part, devices in parts.items():
        sigmas = part_sigmas(devices)
        settings += [(device, device_settings(device, moves.get(part, {}), sigmas)) for device in devices]
    return wrapped_copy(text, cell, new_name, settings)


def follower_copy(text, follower, moves, new_name):
    """A copy of the follower with each part moved by {part: {parameter: sigmas}} of the part."""
    return moved_copy(text, follower, follower_parts(follower), moves, new_name)


def spread_copy(text, cell, part, devices, parameters, sigmas, new_name):
    """A copy of cell whose part's instances move in turn up and down by sigmas of each
    instance's own sigma in each of parameters (one or two): the part's mean stays, and only
    the spread between its fingers moves."""
    if len(devices) % 2:
        raise NetlistError(f"{cell.name}: the {part} has {len(devices)} instances, no even count to alternate")
    settings = [(device, device_settings(device, {p: (1 if number % 2 == 0 else -1) * sigmas for p in parameters}))
                for number, device in enumerate(devices)]
    return wrapped_copy(text, cell, new_name, settings)


def follower_spread_copy(text, follower, part, parameters, sigmas, new_name):
    return spread_copy(text, follower, part, follower_parts(follower)[part], parameters, sigmas, new_name)


# SIDE CELL
def side_parts(side, pin, gate):
    """The kit MOS instances of one path of the side cell: 'side_n' (NMOS) and 'side_p'
    (PMOS), each with drain and source on the input port pin and the output port gate."""
    parts = {part: [] for part in SIDE_PARTS}
    for device in side.devices:
        if device.model in SIDE_MODELS and {device.nodes[0], device.nodes[2]} == {pin, gate}:
            parts[SIDE_MODELS[device.model]].append(device)
    for part, devices in parts.items():
        if not devices:
            raise NetlistError(f"{side.name}: no {part} between {pin} and {gate}")
    return parts


def side_path(text, side, pin, gate, new_name):
    """(text, subckt) of a cell new_name (a g vdd vss) holding the side cell's path from the
    input port pin (a) to the output port gate (g), each NMOS gate at vdd and each PMOS gate at
    vss, as at the setting that turns the path on."""
    lines = text.splitlines()
    body = [f".subckt {new_name} {' '.join(PATH_PORTS)}"]
    ends = {pin: "a", gate: "g"}
    for part, devices in side_parts(side, pin, gate).items():
        for device in devices:
            drain, _, source, bulk = device.nodes[:4]
            if bulk not in PATH_PORTS[2:]:
                raise NetlistError(f"{side.name}: {device.name} has its bulk on {bulk}, not on vdd or vss")
            nodes = [ends[drain], "vdd" if part == "side_n" else "vss", ends[source], bulk]
            first = lines[device.line].split()
            if len(first) < 6 or first[5].lower() != device.model:
                raise NetlistError(f"{device.name}: the nodes and model are not on its first line")
            body.append(" ".join([first[0], *nodes, *first[5:]]))
            number = device.line + 1
            while number < len(lines) and lines[number].lstrip().startswith("+"):
                body.append(lines[number])
                number += 1
    body.append(f".ends {new_name}")
    path_text = "\n".join(body)
    return path_text, read_netlist(path_text)[new_name]


def side_copy(text, side, paths, moves, new_name):
    """A copy of the side cell with the path of each filter input, paths {branch: (input port,
    output port)}, moved by {branch: {part: {parameter: sigmas}}}. Every instance of those
    paths goes through the wrapper, moved or not, so that the paths stay alike."""
    settings = []
    for branch, (pin, gate) in paths.items():
        for part, devices in side_parts(side, pin, gate).items():
            sigmas = part_sigmas(devices)
            move = moves.get(branch, {}).get(part, {})
            settings += [(device, device_settings(device, move, sigmas)) for device in devices]
    return wrapped_copy(text, side, new_name, settings)


def top_copy(top_text, cells, new_name, follower_names, side_name=None):
    """The top with each follower instance pointed at its own copy, named after the filter input
    that it drives, and the side cell instance, where there is one, at side_name."""
    top = cells[TOP_CELL]
    lines = renamed_lines(top_text, top, new_name)
    for branch, device in follower_branches(cells).items():
        number = device.line - top.start
        lines[number] = re.sub(rf"\b{FOLLOWER_CELL}\b", follower_names[branch], lines[number], count=1)
    side = side_instance(cells)
    if side_name and side is not None:
        number = side.line - top.start
        lines[number] = re.sub(rf"\b{SIDE_CELL}\b", side_name, lines[number], count=1)
    return "\n".join(lines)
