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

FOLLOWER_PARTS = ("device", "source")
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
    """(delvto in V, factuo relative, length in um), one sigma of one kit NMOS instance."""
    return part_sigmas([device])


def part_sigmas(devices):
    """(delvto in V, factuo relative, length in um), one sigma of a part made of equal instances:
    threshold and beta over the total area, the length over the square root of the count,
    because each instance draws its own length."""
    area = sum(size_um(d, "w") * size_um(d, "l") * parse_value(d.params.get("m", "1")) for d in devices)
    return (NMOS_VT_MV_UM * 1e-3 / math.sqrt(area), NMOS_BETA_PCT_UM / 100 / math.sqrt(area),
            NMOS_L_UM / math.sqrt(len(devices)))


def switch_sigma(devices, per_vt, per_beta):
    """Relative Ron sigma of the parallel switches of one branch, from the relative change of
    Ron per volt of threshold and per unit of relative beta, both measured at the corner."""
    vt, beta, _ = mos_sigmas(devices[0])
    one = math.hypot(per_vt * vt, per_beta * beta)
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


def follower_part(device, follower):
    """'device' for the follower transistor (gate on the cell's input), 'source' for the
    current source (gate on nbias), None for the rest (switch, dummies)."""
    gate = device.nodes[1]
    return {follower.ports[0]: "device", follower.ports[2]: "source"}.get(gate)


def follower_parts(follower):
    """The kit NMOS instances of each follower part. An extracted follower has one instance a
    finger, each with its own mismatch draw."""
    parts = {part: [] for part in FOLLOWER_PARTS}
    for device in follower.devices:
        if device.model == "sg13_lv_nmos" and follower_part(device, follower):
            parts[follower_part(device, follower)].append(device)
    for part, devices in parts.items():
        if not devices:
            raise NetlistError(f"{follower.name}: no NMOS with its gate on the {part}'s net")
    return parts


def device_settings(device, moves, sigmas=None):
    """delvto (V), factuo and l (um) of one NMOS moved by {parameter: sigmas} of its part
    (sigmas, by default the device's own)."""
    vt, beta, length = sigmas or mos_sigmas(device)
    return (moves.get("vt", 0.0) * vt, 1 + moves.get("beta", 0.0) * beta,
            size_um(device, "l") + moves.get("l", 0.0) * length)


def wrapper_subckt(model_dir):
    """The kit's lv NMOS with delvto and factuo brought out as parameters."""
    parm = Path(model_dir) / "sg13g2_moslv_parm.lib"
    return f"""
.subckt bound_lv_nmos d g s b w=1u l=1u ng=1 m=1 as=0 ad=0 ps=0 pd=0 delvto=0 factuo=1
+ rfmode=0 pre_layout=1
.include {parm}
nmain d g s b sg13g2_lv_nmos_psp w=w l=l nf=ng mult=m as=as ad=ad ps=ps pd=pd
+ dta=0 ngcon=2 delvto=delvto factuo=factuo
.ends bound_lv_nmos
"""


def follower_copy(text, follower, moves, new_name):
    """A copy of the follower with each part moved by {part: {parameter: sigmas}} of the part:
    every instance of a part moves by the part's sigma, so that their mean moves by it."""
    lines = renamed_lines(text, follower, new_name)
    offset = follower.start
    lengths = {}
    for part, devices in follower_parts(follower).items():
        sigmas = part_sigmas(devices)
        for device in devices:
            delvto, factuo, length = device_settings(device, moves.get(part, {}), sigmas)
            line, count = re.subn(r"\bsg13_lv_nmos\b", "bound_lv_nmos", lines[device.line - offset], count=1)
            if count != 1:
                raise NetlistError(f"{device.name}: the model name is not on its first line")
            lines[device.line - offset] = line + f" delvto={format_number(delvto)} factuo={format_number(factuo)}"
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
