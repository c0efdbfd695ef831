import math
import re
from pathlib import Path

from netlist import (FOLLOWER_CELL, STAGE1_INPUTS, NetlistError, apply_edits, format_number,
                     parse_value, renamed_lines, size_um)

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


def wrapped_copy(text, follower, new_name, settings):
    """A copy of the follower with each instance of settings, a list of (device, (delvto,
    factuo, l)), through the wrapper of its model at those values."""
    lines = renamed_lines(text, follower, new_name)
    offset = follower.start
    lengths = {}
    for device, (delvto, factuo, length) in settings:
        line, count = re.subn(rf"\b{device.model}\b", WRAPPERS[device.model], lines[device.line - offset], count=1)
        if count != 1:
            raise NetlistError(f"{device.name}: the model name is not on its first line")
        lines[device.line - offset] = line + f" delvto={format_number(delvto)} factuo={format_number(factuo)}"
        lengths[device.line - offset] = {"l": length}
    return "\n".join(apply_edits(lines, lengths))


def follower_copy(text, follower, moves, new_name):
    """A copy of the follower with each part moved by {part: {parameter: sigmas}} of the part:
    every instance of a part moves by the part's sigma, so that their mean moves by it."""
    settings = []
    for part, devices in follower_parts(follower).items():
        sigmas = part_sigmas(devices)
        settings += [(device, device_settings(device, moves.get(part, {}), sigmas)) for device in devices]
    return wrapped_copy(text, follower, new_name, settings)


def follower_spread_copy(text, follower, part, parameters, sigmas, new_name):
    """A copy of the follower whose part's instances move in turn up and down by sigmas of each
    instance's own sigma in each of parameters (one or two): the part's mean stays, and only
    the spread between its fingers moves."""
    devices = follower_parts(follower)[part]
    if len(devices) % 2:
        raise NetlistError(f"{follower.name}: the {part} has {len(devices)} instances, no even count to alternate")
    settings = [(device, device_settings(device, {p: (1 if number % 2 == 0 else -1) * sigmas for p in parameters}))
                for number, device in enumerate(devices)]
    return wrapped_copy(text, follower, new_name, settings)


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
