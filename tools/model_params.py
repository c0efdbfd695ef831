#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import mismatch  # noqa: E402
import netlist  # noqa: E402
from netlist import size_um  # noqa: E402

FORMAT = "ormira model parameters 4"
RANGES = {"a": (1.6e6, 2.0e6, 2.4e6), "b": (3.2e6, 4.0e6, 4.8e6)}
BRANCHES = ("ip", "qp", "in", "qn")
STAGES = 3
SOURCE_R = 1e3
LOAD = "rload outp outn 20k\ncloadp outp 0 2p\ncloadn outn 0 2p"
SUMMER_INPUTS = {"ip": "inp_i", "qp": "inp_q", "in": "inn_i", "qn": "inn_q"}
DC_STEP = 1e-3
LEVEL_STEP = 10e-3          # V, the switches' DC level moved for Ron's slope
SIZE_KEYS = ("w", "l", "b", "ng", "m", "as", "ad", "ps", "pd")
SIGMAS = 3.0


def part_moves(parts):
    """Each part's threshold, beta and length, one at a time at +3 and -3 sigma, and a copy
    through the same wrapper with no move, from which the moves are taken."""
    return {"zero": {}, **{f"{part}_{parameter}_{way}": {part: {parameter: sign * SIGMAS}}
                           for part in parts for parameter in mismatch.FOLLOWER_PARAMETERS
                           for way, sign in (("up", 1), ("down", -1))}}


MOVES = part_moves(mismatch.FOLLOWER_PARTS)

# The spread between a part's fingers: the fingers in turn up and down by this many of their
# own sigmas in one parameter or in a pair, which leaves the part's mean where it is.
SPREAD_SIGMAS = 2.0
PAIRS = [(first, second) for number, first in enumerate(mismatch.FOLLOWER_PARAMETERS)
         for second in mismatch.FOLLOWER_PARAMETERS[number:]]


class MeasureError(Exception):
    pass


# DECKS
# ngspice's echo of $&name keeps six digits, which rounds a follower's gain move of 1e-5 by a
# tenth, so every deck prints its results through print with twelve digits.
PRECISION = "set numdgt=12"


def print_value(name, expression):
    """Control lines that print a real result as 'm_name = value'."""
    return [f"let m_{name} = {expression}", f"print m_{name}"]


def print_complex(name, expression):
    """Control lines that print a complex AC result as 'm_name_re = ...' and 'm_name_im = ...'."""
    return [f"let m_{name}_re = real({expression})", f"let m_{name}_im = imag({expression})",
            f"print m_{name}_re m_{name}_im"]


# SIDE PATH
# The follower copies are driven through a copy of the side cell's path into the ip follower
# at side = 0, as the top drives them; the four paths are drawn alike.
PATH_CELL = "ormira_path"


def side_path(cells_text, cells):
    """(text, subckt) of the side cell's path into the ip follower at side = 0, as a cell
    PATH_CELL_nom (a g vdd vss), or (None, None) for a netlist without a side cell."""
    if netlist.SIDE_CELL not in cells:
        return None, None
    pin = "ip"
    gate = next(output for output, source in netlist.SIDE_ROUTES[0].items() if source == pin)
    return mismatch.side_path(cells_text, cells[netlist.SIDE_CELL], pin, gate, f"{PATH_CELL}_nom")


def input_parts(follower, path=None):
    """{part: kit MOS instances} in front of a filter input: the follower's parts and, behind
    a side cell, its path's."""
    parts = mismatch.follower_parts(follower)
    if path is not None:
        parts.update(mismatch.side_parts(path, *mismatch.PATH_PORTS[:2]))
    return parts


def spreads(follower, path=None):
    """{copy name: (part, parameters)} for the spread of each part with an even count of
    instances above one; a part drawn as one instance has no spread."""
    found = {}
    for part, devices in input_parts(follower, path).items():
        if len(devices) > 1 and len(devices) % 2 == 0:
            found.update({f"spread_{part}_{'_'.join(dict.fromkeys(pair))}": (part, tuple(dict.fromkeys(pair)))
                          for pair in PAIRS})
        elif len(devices) > 1:
            raise MeasureError(f"the follower's {part} has {len(devices)} instances, no even count to spread")
    return found


def follower_copies(cells_text, cells, model_dir, moves, spread=None):
    """The wrappers on the kit's MOS, one follower copy for each entry of moves and one for each
    entry of spread, and with a side cell a path copy for each of them and the nominal path."""
    follower = cells[netlist.FOLLOWER_CELL]
    path_text, path = side_path(cells_text, cells)
    on_path = mismatch.side_parts(path, *mismatch.PATH_PORTS[:2]) if path is not None else {}
    texts = [mismatch.wrapper_subckt(model_dir)]
    for name, move in moves.items():
        texts.append(mismatch.follower_copy(cells_text, follower, move, f"ormira_follower_{name}"))
        if path is not None:
            texts.append(mismatch.moved_copy(path_text, path, on_path, move, f"{PATH_CELL}_{name}"))
    for name, (part, parameters) in (spread or {}).items():
        if part in on_path:
            texts.append(mismatch.follower_copy(cells_text, follower, {}, f"ormira_follower_{name}"))
            texts.append(mismatch.spread_copy(path_text, path, part, on_path[part], parameters, SPREAD_SIGMAS,
                                              f"{PATH_CELL}_{name}"))
            continue
        texts.append(mismatch.follower_spread_copy(cells_text, follower, part, parameters, SPREAD_SIGMAS,
                                                   f"ormira_follower_{name}"))
        if path is not None:
            texts.append(mismatch.moved_copy(path_text, path, on_path, {}, f"{PATH_CELL}_{name}"))
    if path is not None:
        texts.append(path_text)
    return "\n".join(texts)


def follower_deck(header, cells_path, copies_path, names, path=False):
    """The nominal follower and its copies, driven from 1 kohm with the bias cell running; with
    path, each through its own copy of the side cell's path."""
    everyone = ("nom", *names)
    control = [PRECISION, "op", "let nbias_level = v(nbias)", "alter vcopy dc = $&nbias_level", "op",
               *print_value("ready", "v(ready)"), *print_value("pd", "v(pd)")]
    for copy in everyone:
        control += print_value(f"level_{copy}", f"v(fo_{copy})")
    for name, (_, centre, _) in RANGES.items():
        analysis = f"ac lin 1 {centre:g} {centre:g}"
        control += [analysis]
        for copy in everyone:
            control += print_complex(f"gain_{copy}_{name}", f"v(fo_{copy})")
        control += ["destroy all"]
        control += [f"alter @{k}_{c}[acmag] = {v}" for k, v in (("vf", 0), ("if", 1)) for c in everyone]
        control += [analysis]
        for copy in everyone:
            control += print_complex(f"rout_{copy}_{name}", f"v(fo_{copy})")
        control += ["destroy all"]
        control += [f"alter @{k}_{c}[acmag] = {v}" for k, v in (("vf", 1), ("if", 0)) for c in everyone]
        control += [f"noise v(fo_quiet) vf_quiet lin 1 {centre:g} {centre:g} 1",
                    *print_value(f"follower_noise_{name}", "onoise_spectrum"), "destroy all"]
    followers = []
    for copy in everyone + ("quiet",):
        cell = "ormira_follower" if copy in ("nom", "quiet") else f"ormira_follower_{copy}"
        gate = f"fi_{copy}"
        if path:
            gate = f"fg_{copy}"
            followers.append(f"xp_{copy} fi_{copy} {gate} vdd 0 {PATH_CELL}_{'nom' if copy == 'quiet' else copy}")
        followers.append(f"xf_{copy} {gate} fo_{copy} nbc pd vdd 0 {cell}")
        if copy == "quiet":
            followers.append(f"vf_{copy} fi_{copy} 0 dc 0.75 ac 0")
        else:
            followers += [f"vf_{copy} fs_{copy} 0 dc 0.75 ac 1", f"rf_{copy} fs_{copy} fi_{copy} {SOURCE_R:g}",
                          f"if_{copy} 0 fo_{copy} dc 0 ac 0"]
    return "\n".join([
        "* Ormira model parameters: the followers at one corner",
        f".include {header}", f".include {cells_path}", f".include {copies_path}",
        "vdd vdd 0 {vdd}", "ven en 0 {vdd}", "xbias en nbias isum vocm pd ready vdd 0 ormira_bias",
        "visum isum 0 0.8", "",
        "* The followers' gates are held at the bias cell's nbias level by a source set after the",
        "* operating point, so their noise leaves out the bias, which all four followers share and",
        "* the differential output cancels.",
        "vcopy nbc 0 dc 0.3", *followers,
        ".control", *control, ".endc", ".end", ""])


def summer_deck(header, cells_path):
    """The summer with each input driven alone, and its noise."""
    control = [PRECISION, "op", *print_value("ready", "v(ready)"), *print_value("pd", "v(pd)"),
               *print_value("summer_cm", "(v(outp) + v(outn)) / 2")]
    for name, (_, centre, _) in RANGES.items():
        analysis = f"ac lin 1 {centre:g} {centre:g}"
        for branch in BRANCHES:
            control += [f"alter @vs_{o}[acmag] = {1 if o == branch else 0}" for o in BRANCHES]
            control += [analysis]
            for other in BRANCHES:
                control += print_complex(f"load_{other}_{branch}_{name}", f"-i(vs_{other})")
            control += print_complex(f"weight_{branch}_{name}", "v(outp) - v(outn)")
            control += ["destroy all"]
        control += [f"alter @vs_{o}[acmag] = 0" for o in BRANCHES]
        control += [f"noise v(outp,outn) vs_ip lin 1 {centre:g} {centre:g} 1",
                    *print_value(f"summer_noise_{name}", "onoise_spectrum"), "destroy all"]
    summer_sources = [f"vs_{b} s_{b} 0 dc 0.35 ac 0" for b in BRANCHES]
    return "\n".join([
        "* Ormira model parameters: the summer at one corner",
        f".include {header}", f".include {cells_path}",
        "vdd vdd 0 {vdd}", "ven en 0 {vdd}", "xbias en nbias isum vocm pd ready vdd 0 ormira_bias", "",
        "* SUMMER, inputs held near the filter's level", *summer_sources,
        "xsum s_ip s_qp s_in s_qn outp outn outp outn vocm isum ready pd vdd 0 ormira_summer", LOAD,
        ".control", *control, ".endc", ".end", ""])


def size_key(device):
    return (device.model,) + tuple((k, device.params[k].lower()) for k in SIZE_KEYS if k in device.params)


def instance_text(name, nodes, device, model=None):
    sizes = " ".join(f"{k}={device.params[k]}" for k in SIZE_KEYS if k in device.params)
    return f"{name} {' '.join(nodes)} {model or device.model} {sizes}"


def device_deck(header, kinds, level, vdd, model_dir):
    """Every size of resistor, capacitor and switch at the filter's DC level. Each switch is
    simulated again through the wrapper, as it is and with its threshold or its beta one sigma high."""
    lines = [f"* Ormira model parameters: the filter's parts at {level:.4f} V",
             f".include {header}", mismatch.wrapper_subckt(model_dir),
             "vdd vdd 0 {vdd}", f"vgate g_on 0 {vdd:g}", "vgoff g_off 0 0"]
    dc, ac = [], []
    for number, (key, device) in enumerate(kinds.items()):
        model = key[0]
        if model in ("rppd", "rhigh"):
            lines += [instance_text(f"xd{number}", [f"a{number}", f"b{number}", "0"], device),
                      f"va{number} a{number} 0 dc {level + DC_STEP:.6g} ac 1",
                      f"vb{number} b{number} 0 dc {level:.6g} ac 1"]
            dc += print_value(f"dc{number}", f"i(vb{number})")
            ac.append((f"bulk{number}", f"-(i(va{number}) + i(vb{number}))"))
        elif model == "cap_cmim":
            lines += [instance_text(f"xd{number}", [f"a{number}", "0"], device),
                      f"va{number} a{number} 0 dc {level:.6g} ac 1"]
            ac.append((f"cap{number}", f"-i(va{number})"))
        elif model == "sg13_lv_nmos":
            vt, beta, _ = mismatch.mos_sigmas(device)
            lines += [instance_text(f"xd{number}", [f"a{number}", "g_on", f"b{number}", "0"], device),
                      f"va{number} a{number} 0 dc {level + DC_STEP:.6g} ac 0",
                      f"vb{number} b{number} 0 dc {level:.6g} ac 0",
                      instance_text(f"xo{number}", [f"c{number}", "g_off", f"e{number}", "0"], device),
                      f"vc{number} c{number} 0 dc {level:.6g} ac 1",
                      f"ve{number} e{number} 0 dc {level:.6g} ac 0"]
            dc += print_value(f"dc{number}", f"i(vb{number})")
            longer = replace(device, params={**device.params,
                                             "l": f"{size_um(device, 'l') + mismatch.NMOS_L_UM:.12g}u"})
            for tag, setting, sized, at in (("w", "", device, level), ("vt", f"delvto={vt:.12g}", device, level),
                                            ("beta", f"factuo={1 + beta:.12g}", device, level),
                                            ("l", "", longer, level), ("lv", "", device, level + LEVEL_STEP)):
                lines += [instance_text(f"x{tag}{number}", [f"{tag}a{number}", "g_on", f"{tag}b{number}", "0"],
                                        sized, "bound_lv_nmos") + " " + setting,
                          f"v{tag}a{number} {tag}a{number} 0 dc {at + DC_STEP:.6g}",
                          f"v{tag}b{number} {tag}b{number} 0 dc {at:.6g}"]
                dc += print_value(f"{tag}{number}", f"i(v{tag}b{number})")
            ac.append((f"off{number}", f"i(ve{number})"))
        else:
            raise MeasureError(f"no measurement for {model}")
    lines += [".control", PRECISION, "op", *dc]
    for name, (_, centre, _) in RANGES.items():
        lines.append(f"ac lin 1 {centre:g} {centre:g}")
        for label, expression in ac:
            lines += print_complex(f"{label}_{name}", expression)
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# RUNS
def run(folder, name, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"ngspice failed on {folder / name}.sp, see {name}.log")
    return log


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_values(log):
    """name = value pairs that the decks print or echo. A complex value is echoed as
    'real,imag', or printed as m_name_re and m_name_im; print_value's m_ is dropped."""
    values = {}
    for name, real, imag in re.findall(rf"(\w+) = ({NUMBER})(?:,\s*({NUMBER}))?", log):
        values[name] = complex(float(real), float(imag)) if imag else float(real)
    for name in [n for n in values if n.startswith("m_")]:
        if name.endswith("_re") and f"{name[:-3]}_im" in values:
            values[name[2:-3]] = complex(values[name], values[f"{name[:-3]}_im"])
        elif not name.endswith("_im"):
            values[name[2:]] = values[name]
    return values


def need(values, name):
    if name not in values:
        raise MeasureError(f"the run printed no {name}")
    value = values[name]
    if not math.isfinite(abs(value)):
        raise MeasureError(f"{name} is {value}")
    return value


def real_part(values, name):
    value = need(values, name)
    return value.real if isinstance(value, complex) else value


def check_bias(values, vdd):
    if need(values, "ready") < 0.9 * vdd or need(values, "pd") > 0.1 * vdd:
        raise MeasureError(f"the bias is not running (ready {values['ready']:.3f} V, pd {values['pd']:.3f} V)")


def measure_followers(header, cells_path, folder, moves, vdd):
    """{copy: {range: (rout, gain, level)}} of the nominal follower ('nom') and of a copy for
    each entry of moves ({name: {part: {parameter: sigmas}}}) and each spread, and the noise.
    Behind a side cell every follower is driven through a copy of its path."""
    cells_text = Path(cells_path).read_text()
    cells = netlist.read_netlist(cells_text)
    if netlist.FOLLOWER_CELL not in cells:
        raise MeasureError(f"the netlist holds no {netlist.FOLLOWER_CELL}")
    model_dir = netlist.model_dir_from_header(Path(header).read_text())
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copies = folder / "followers.spice"
    _, path = side_path(cells_text, cells)
    spread = spreads(cells[netlist.FOLLOWER_CELL], path)
    copies.write_text(follower_copies(cells_text, cells, model_dir, moves, spread))
    names = [*moves, *spread]
    deck = follower_deck(header, cells_path, copies.resolve(), names, path is not None)
    values = read_values(run(folder, "followers", deck))
    check_bias(values, vdd)
    measured = {copy: {name: (real_part(values, f"rout_{copy}_{name}"), complex(need(values, f"gain_{copy}_{name}")),
                              need(values, f"level_{copy}"))
                       for name in RANGES} for copy in ("nom", *names)}
    noise = {name: need(values, f"follower_noise_{name}") for name in RANGES}
    return measured, noise


def switch_slopes(values, number, device):
    """Relative change of a switch's Ron per volt of threshold, per unit of relative beta, per
    um of length and per volt of its DC level (source and drain together), from the device
    deck's wrapper runs."""
    vt, beta, _ = mismatch.mos_sigmas(device)
    wrapped = abs(need(values, f"w{number}"))
    return ((wrapped / abs(need(values, f"vt{number}")) - 1) / vt,
            (wrapped / abs(need(values, f"beta{number}")) - 1) / beta,
            (wrapped / abs(need(values, f"l{number}")) - 1) / mismatch.NMOS_L_UM,
            (wrapped / abs(need(values, f"lv{number}")) - 1) / LEVEL_STEP)


def follower_values(moved, name, noise, follower, path=None):
    """One range's follower entry: the nominal follower, and each move and spread taken from
    the wrapped copy without a move, so that the wrapper itself moves nothing. With path, the
    side cell's, its parts are the follower's too."""
    nominal, zero = moved["nom"][name], moved["zero"][name]

    def value(key, index, copy):
        number = nominal[index] + moved[copy][name][index] - zero[index]
        return [number.real, number.imag] if key == "gain" else number.real

    keys = ("rout", "gain", "level")
    devices_of = input_parts(follower, path)
    parts = {part: {parameter: {f"{key}_{way}": value(key, index, f"{part}_{parameter}_{way}")
                                for index, key in enumerate(keys) for way in ("up", "down")}
                    for parameter in mismatch.FOLLOWER_PARAMETERS}
             for part in devices_of}
    found = spreads(follower, path)
    spread = {}
    for part, devices in devices_of.items():
        size = len(mismatch.FOLLOWER_PARAMETERS)
        second = {}
        scale = 2 / (len(devices) * SPREAD_SIGMAS ** 2)
        change = {}
        for copy, (owner, parameters) in found.items():
            if owner == part:
                change[parameters] = [moved[copy][name][index] - zero[index] for index in range(len(keys))]
        for index, key in enumerate(keys):
            matrix = [[0j] * size for _ in range(size)]
            for (first,), moves in ((p, m) for p, m in change.items() if len(p) == 1):
                at = mismatch.FOLLOWER_PARAMETERS.index(first)
                matrix[at][at] = scale * moves[index]
            for parameters, moves in change.items():
                if len(parameters) == 2:
                    i, j = (mismatch.FOLLOWER_PARAMETERS.index(p) for p in parameters)
                    matrix[i][j] = matrix[j][i] = (scale * moves[index] - matrix[i][i] - matrix[j][j]) / 2
            second[key] = [[[v.real, v.imag] if key == "gain" else v.real for v in row] for row in matrix]
        spread[part] = {"fingers": len(devices), **second}
    gain = nominal[1]
    return {"level": nominal[2], "rout": nominal[0], "gain": [gain.real, gain.imag], "noise": noise,
            "parts": parts, "spread": spread}


# CORE CAPACITANCES
AC_GROUNDS = ("vss", "vdd", "range_a", "range_b")


def model_nets(stages):
    """The model's name of every branch net of the core: f_<branch> for the stage-1 inputs,
    s<n>_<branch> for each stage's node and m<n>_<branch> for its switched capacitors' plate."""
    names = {net: f"f_{net}" for net in netlist.STAGE1_INPUTS}
    for number, stage in enumerate(stages, 1):
        for name, branch in stage.items():
            names[branch.node] = f"s{number}_{name}"
            for switch in branch.switches:
                drain, source = switch.nodes[0], switch.nodes[2]
                names[source if drain == branch.node else drain] = f"m{number}_{name}"
    names.update({net: "0" for net in AC_GROUNDS})
    return names


def core_capacitances(ppf, stages):
    """[model net, model net, farads] of every capacitor of the core that is no kit device: an
    extracted core's wiring and coupling capacitances, summed by pair of nets. A net that is no
    branch net (a dummy's plate, a tie) stays in the model as a net of its own, x_<net>."""
    names = model_nets(stages)
    pairs = {}
    for device in ppf.devices:
        if device.model or not device.name.startswith("c"):
            continue
        if "value" not in device.params:
            raise MeasureError(f"capacitor {device.name} of {ppf.name} has no value")
        ends = sorted(names.get(net, f"x_{net}") for net in device.nodes[:2])
        if ends[0] != ends[1]:
            pairs[tuple(ends)] = pairs.get(tuple(ends), 0.0) + netlist.parse_value(device.params["value"])
    return [[a, b, value] for (a, b), value in sorted(pairs.items())]


def plain_header(text):
    """A simulation header with each _mismatch library section replaced by its plain one."""
    return re.sub(r"^(\s*\.lib\s+\S+\s+\w+?)_mismatch\b", r"\1", text, flags=re.IGNORECASE | re.MULTILINE)


# PARAMETERS
def measure(header, cells_path, folder, corner):
    header, cells_path, folder = Path(header).resolve(), Path(cells_path).resolve(), Path(folder)
    if re.search(r"^\s*\.lib\s+\S+\s+\w*_mismatch\b", header.read_text(), re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"{header} names a mismatch library; the model's parameters are measured without "
                           "mismatch (plain_header gives that header)")
    folder.mkdir(parents=True, exist_ok=True)
    cells = netlist.read_netlist(cells_path.read_text())
    for name in (netlist.PPF_CELL, netlist.FOLLOWER_CELL, netlist.SUMMER_CELL, "ormira_bias"):
        if name not in cells:
            raise MeasureError(f"the netlist holds no {name}")
    model_dir = netlist.model_dir_from_header(header.read_text())
    vdd = corner["vdd"]

    blocks = read_values(run(folder, "summer", summer_deck(header, cells_path)))
    check_bias(blocks, vdd)
    if abs(need(blocks, "summer_cm") - 0.375 * vdd) > 0.1:
        raise MeasureError(f"the summer's output common mode is {blocks['summer_cm']:.3f} V")
    _, path = side_path(cells_path.read_text(), cells)
    moves = part_moves(input_parts(cells[netlist.FOLLOWER_CELL], path))
    moved, follower_noise = measure_followers(header, cells_path, folder, moves, vdd)
    level = moved["nom"]["a"][2]

    stages = netlist.filter_stages(cells[netlist.PPF_CELL], STAGES)
    kinds = {}
    for stage in stages:
        for branch in stage.values():
            for device in branch.resistors + branch.fixed + branch.switched + branch.switches + branch.keep:
                kinds.setdefault(size_key(device), device)
    parts = read_values(run(folder, "devices", device_deck(header, kinds, level, vdd, model_dir)))
    measured = {}
    omega = {name: 2 * math.pi * RANGES[name][1] for name in RANGES}
    for number, (key, device) in enumerate(kinds.items()):
        model = key[0]
        if model in ("rppd", "rhigh"):
            measured[key] = {"r": DC_STEP / abs(need(parts, f"dc{number}")),
                             "bulk": need(parts, f"bulk{number}_a").imag / omega["a"]}
        elif model == "cap_cmim":
            measured[key] = {"c": need(parts, f"cap{number}_a").imag / omega["a"]}
        else:
            through = need(parts, f"off{number}_b")
            per_vt, per_beta, per_l, per_level = switch_slopes(parts, number, device)
            measured[key] = {"r": DC_STEP / abs(need(parts, f"dc{number}")), "per_vt": per_vt, "per_beta": per_beta,
                             "per_l": per_l, "per_level": per_level,
                             "off_g": max(through.real, 0.0), "off_c": max(through.imag / omega["b"], 0.0)}

    stage_values = []
    for stage in stages:
        values = {}
        inputs = {branch.source: name for name, branch in stage.items()}
        for name, branch in stage.items():
            if len(branch.resistors) != 1:
                raise MeasureError(f"branch {branch.node} has {len(branch.resistors)} resistors; the model takes one")
            if not branch.keep:
                raise MeasureError(f"branch {branch.node} has no keep resistor across its switch")
            resistor = measured[size_key(branch.resistors[0])]
            switches = [measured[size_key(s)] for s in branch.switches]
            keep = [measured[size_key(k)]["r"] for k in branch.keep]
            per_vt = switches[0]["per_vt"]
            per_beta = switches[0]["per_beta"]
            per_l = switches[0]["per_l"]
            values[name] = {
                "to": inputs.get(branch.to),
                "r": resistor["r"],
                "r_bulk_c": resistor["bulk"],
                "r_sigma": mismatch.rppd_sigma(branch.resistors),
                "c_fixed": [measured[size_key(c)]["c"] for c in branch.fixed],
                "c_switched": [measured[size_key(c)]["c"] for c in branch.switched],
                "c_unit_sigma": [mismatch.cmim_sigma([c]) for c in branch.fixed + branch.switched],
                "c_sigma": {"a": mismatch.cmim_sigma(branch.fixed + branch.switched),
                            "b": mismatch.cmim_sigma(branch.fixed)},
                "ron": 1 / sum(1 / s["r"] for s in switches),
                "ron_per_vt": per_vt,
                "ron_per_beta": per_beta,
                "ron_per_l": per_l,
                "ron_per_level": switches[0]["per_level"],
                "ron_sigma": mismatch.switch_sigma(branch.switches, per_vt, per_beta, per_l),
                "off_g": sum(s["off_g"] for s in switches),
                "off_c": sum(s["off_c"] for s in switches),
                "r_keep": 1 / sum(1 / r for r in keep),
            }
            if values[name]["to"] is None:
                raise MeasureError(f"branch {branch.node} reaches {branch.to}, which is no input of its stage")
        stage_values.append(values)

    summer = {}
    for name in RANGES:
        load = {o: {b: need(blocks, f"load_{o}_{b}_{name}") for b in BRANCHES} for o in BRANCHES}
        weight = {b: need(blocks, f"weight_{b}_{name}") for b in BRANCHES}
        pair = abs(weight["ip"] - weight["in"]) / 2
        summer[name] = {"frequency": RANGES[name][1],
                        "load": {o: {b: [v.real, v.imag] for b, v in row.items()} for o, row in load.items()},
                        "weight": {b: [v.real, v.imag] for b, v in weight.items()},
                        "noise": need(blocks, f"summer_noise_{name}") / pair}

    follower = {name: follower_values(moved, name, follower_noise[name], cells[netlist.FOLLOWER_CELL], path)
                for name in RANGES}

    return {"format": FORMAT,
            "generated_by": "tools/model_params.py from block simulations at this corner",
            "corner": corner,
            "ranges": {n: {"low": lo, "centre": c, "high": hi} for n, (lo, c, hi) in RANGES.items()},
            "sources": {"r": SOURCE_R},
            "stages": stage_values,
            "parasitics": core_capacitances(cells[netlist.PPF_CELL], stages),
            "follower": follower,
            "summer": summer}


def signoff_environment():
    """Header, netlist, run folder and supply that signoff hands a command bench."""
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))


def corner_from_environment():
    try:
        return {"name": os.environ["SIGNOFF_CORNER"], "process": os.environ.get("SIGNOFF_PROCESS", ""),
                "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"])}
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set") from None


def measure_parameters(header, cells_path, folder, corner):
    """Parameters measured through header and netlist, written to folder/parameters.json."""
    parameters = measure(header, cells_path, folder, corner)
    path = Path(folder) / "parameters.json"
    path.write_text(json.dumps(parameters, indent=1) + "\n")
    return path


def measure_here(folder):
    """Parameters at the corner that signoff names, written to folder/parameters.json."""
    try:
        header, cells_path = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set") from None
    return measure_parameters(header, cells_path, folder, corner_from_environment())


def main(argv=None):
    parser = argparse.ArgumentParser(description="measure the model's parameters at signoff's corner")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        print("model_params: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        path = measure_here(Path(args.folder) / "model")
    except (OSError, MeasureError, netlist.NetlistError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    print(f"# parameters in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
