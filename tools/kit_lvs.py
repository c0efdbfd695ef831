#!/usr/bin/env python3
import argparse
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
DRIVER = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"

# The deck measures a bent resistor's l as its end stripe's edge plus w, which depends on the
# PCell's drawing. Each entry was read once from a --net_only run on the kit's PCell.
# (model, w um, l um, b) -> the deck's l in um
BENT_LENGTH_UM = {
    ("rhigh", 0.5, 30.3, 19): 31.425,
    ("rhigh", 1.0, 10.0, 3): 11.595,
    ("rppd", 2.0, 20.0, 1): 22.0,
}
DEFAULT_PS = "0.18u"
SUBSTRATE = "sub"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class KitLvsError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise KitLvsError(f"unreadable value {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_subckt(path, cell):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    body, ports = None, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and words[1] == cell.lower():
            ports, body = words[2:], []
        elif words[0] == ".ends" and body is not None:
            return ports, body
        elif body is not None:
            body.append(words)
    raise KitLvsError(f"{path}: no subcircuit {cell}")


def split_instance(words):
    nets = [word for word in words[1:] if "=" not in word]
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return words[0], nets[:-1], nets[-1], params


# SCHEMATIC FOR THE KIT DECK
def kit_schematic(cell, ports, body, taps, dummies):
    # The deck gives every tie a device of its own (ptap1, ntap1) from the tie's net to the
    # substrate or well under it, and puts NMOS and resistor bulks on that substrate net. So
    # each bulk net of the schematic becomes a tie device, and the bulks move below it.
    # Tie sizes and shorted dummies are layout choices that the schematic does not hold, so they
    # come from the deck's own extraction: the compare then judges only where they connect.
    lines = [f".SUBCKT {cell} {' '.join(ports)}"]
    substrate_ties, wells = set(), set()
    for words in body:
        name, nets, model, params = split_instance(words)
        name = name[1:] if name.startswith("x") else name
        if model == "cparasitic":
            continue  # wire estimates, not drawn
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            drain, gate, source, bulk = nets
            if model == "sg13_lv_nmos":
                substrate_ties.add(bulk)
                bulk = SUBSTRATE
            else:
                wells.add(bulk)
                bulk = f"well_{bulk}"
            sizes = " ".join(f"{key.upper()}={params[key]}" for key in ("w", "l", "m") if key in params)
            lines.append(f"M{name} {drain} {gate} {source} {bulk} {model} {sizes}")
        elif model in ("rppd", "rhigh"):
            first, second, bulk = nets
            substrate_ties.add(bulk)
            lines.append(f"R{name} {first} {second} {SUBSTRATE} {model} {resistor_sizes(model, params)}")
        elif model == "cap_cmim":
            top, bottom = nets
            lines.append(f"C{name} {top} {bottom} cap_cmim w={params['w']} l={params['l']}")
        else:
            raise KitLvsError(f"{name}: no mapping for model {model}")

    if len(substrate_ties) > 1:
        raise KitLvsError(f"bulks on several nets ({', '.join(sorted(substrate_ties))}) share one substrate")
    lines += [tie("ptap1", net, SUBSTRATE, taps) for net in sorted(substrate_ties)]
    lines += [tie("ntap1", net, f"well_{net}", taps) for net in sorted(wells)]
    lines += dummies
    lines.append(f".ENDS {cell}")
    return "\n".join(lines) + "\n"


def tie(kind, net, under, taps):
    if kind not in taps:
        raise KitLvsError(f"the schematic needs a {kind} but the layout has none")
    area, perimeter = taps[kind]
    return f"R{kind}_{net} {net} {under} {kind} A={area:.6g}p P={perimeter:.6g}u"


def resistor_sizes(model, params):
    bends = int(params.get("b", "0"))
    length = params["l"]
    if bends:
        key = (model, round(value(params["w"]) * 1e6, 4), round(value(length) * 1e6, 4), bends)
        if key not in BENT_LENGTH_UM:
            raise KitLvsError(f"no deck length for bent {model} w={params['w']} l={length} b={bends}"
                              " (read it from a --net_only run on the kit's PCell)")
        length = f"{BENT_LENGTH_UM[key]}u"
    # The deck reads no poly space on a straight resistor
    spacing = params.get("ps", DEFAULT_PS) if bends else "0"
    return f"w={params['w']} l={length} ps={spacing} b={bends}"


# KIT DRIVER
def driver_command(gds, cell, run_dir, netlist=None, options=()):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise KitLvsError("PYTHON_EXE is not set")
    command = [python, str(DRIVER), f"--layout={gds}", f"--topcell={cell}", f"--run_dir={run_dir}"]
    command += [f"--netlist={netlist}"] if netlist else ["--net_only"]
    return command + list(options)


def run_driver(command, log_path):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
    if result.returncode != 0:
        raise KitLvsError(f"the kit's driver exited with {result.returncode}, see {log_path}")


def layout_extras(path):
    # Ties and shorted dummies as the deck extracts them: the total A and P of each tie kind, and
    # each resistor or capacitor with both ends on one labelled net, bulk moved to the substrate.
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    taps, dummies = {}, []
    for words in (line.split() for line in lines):
        if len(words) < 4 or words[0][0] not in "RC":
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        if words[0][0] == "R" and words[3] in ("ptap1", "ntap1"):
            area, perimeter = taps.get(words[3], (0.0, 0.0))
            taps[words[3]] = (area + value(params["A"]) * 1e12, perimeter + value(params["P"]) * 1e6)
        elif words[1] == words[2] and not words[1].startswith("\\$"):
            name = f"{words[0][0]}dummy{len(dummies) + 1}"
            rest = [SUBSTRATE] + words[4:] if words[0][0] == "R" else words[3:]
            dummies.append(" ".join([name, words[1], words[2]] + rest))
    return taps, dummies


# SUMMARY
STATUS = {
    db.NetlistCrossReference.MatchWithWarning: "parameters differ",
    db.NetlistCrossReference.Mismatch: "mismatch",
    db.NetlistCrossReference.NoMatch: "no match",
    db.NetlistCrossReference.Skipped: "skipped",
}


def describe(item):
    if item is None:
        return "-"
    if isinstance(item, db.Device):
        parameters = " ".join(f"{definition.name}={item.parameter(definition.name):.6g}"
                              for definition in item.device_class().parameter_definitions()
                              if definition.is_primary)
        return f"{item.expanded_name()} ({item.device_class().name} {parameters})"
    return item.expanded_name()


def differences(lvsdb):
    database = db.LayoutVsSchematic()
    database.read(str(lvsdb))
    xref = database.xref()
    report = []
    for circuits in xref.each_circuit_pair():
        for kind, pairs in (("device", xref.each_device_pair(circuits)), ("net", xref.each_net_pair(circuits)),
                            ("pin", xref.each_pin_pair(circuits))):
            for pair in pairs:
                if pair.status() != db.NetlistCrossReference.Match:
                    report.append(f"  {kind:6} layout {describe(pair.first())}  schematic {describe(pair.second())}"
                                  f"  ({STATUS.get(pair.status(), pair.status())})")
    return report


def main():
    parser = argparse.ArgumentParser(description="the kit's KLayout LVS on a drawn cell")
    parser.add_argument("--gds", default="build/gds/ormira_ppf.gds")
    parser.add_argument("--spice", default="cells/ormira_ppf.spice")
    parser.add_argument("--cell", default="ormira_ppf")
    parser.add_argument("--run-dir", default="build/kit_lvs")
    args, options = parser.parse_known_args()  # the rest go to the kit's driver, such as --combine_devices

    gds, spice, run_dir = (Path(path).resolve() for path in (args.gds, args.spice, args.run_dir))
    for path in (gds, spice, DRIVER):
        if not path.is_file():
            sys.exit(f"kit_lvs: {path}: no such file")
    run_dir.mkdir(parents=True, exist_ok=True)

    try:
        extract_dir = run_dir / "extract"
        run_driver(driver_command(gds, args.cell, extract_dir, options=options), run_dir / "extract.log")
        taps, dummies = layout_extras(extract_dir / f"{gds.stem}_extracted.cir")
        ports, body = read_subckt(spice, args.cell)
        netlist = run_dir / f"{args.cell}.cdl"
        netlist.write_text(kit_schematic(args.cell, ports, body, taps, dummies))

        compare_dir = run_dir / "compare"
        command = driver_command(gds, args.cell, compare_dir, netlist, options)
        run_driver(command, run_dir / "compare.log")
    except KitLvsError as error:
        sys.exit(f"kit_lvs: {error}")

    print("run:     " + shlex.join(["python3", "tools/kit_lvs.py"] + sys.argv[1:]))
    print("driver:  " + shlex.join(command))
    log = (compare_dir / f"{gds.stem}.log").read_text() if (compare_dir / f"{gds.stem}.log").is_file() else ""
    if "Congratulations! Netlists match." in log:
        print(f"kit LVS of {args.cell}: netlists match")
        return
    if "Netlists don't match" not in log:
        sys.exit(f"kit_lvs: no verdict in {compare_dir / (gds.stem + '.log')}")
    print(f"kit LVS of {args.cell}: netlists do not match")
    for line in differences(compare_dir / f"{gds.stem}.lvsdb"):
        print(line)
    sys.exit(1)


if __name__ == "__main__":
    main()
