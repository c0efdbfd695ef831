#!/usr/bin/env python3
"""Spread of the filter's parts and of the follower in the kit's own mismatch models at
typical, against the one-sigma figures of the kit's mismatch formulas that the worst-case bench
and the model take (tools/mismatch.py), with the switch's sensitivities measured here."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import mismatch  # noqa: E402
import model_params  # noqa: E402
import netlist  # noqa: E402

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = MODELS.parent / "osdi"
HEADER = [f".lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch", f".lib {MODELS}/cornerMOShv.lib mos_tt_mismatch",
          f".lib {MODELS}/cornerRES.lib res_typ_mismatch", f".lib {MODELS}/cornerCAP.lib cap_typ_mismatch",
          f".lib {MODELS}/cornerDIO.lib dio_tt", ".temp 27", ".param vdd=1.2"]
LEVEL = 0.35
PPF = ROOT / "cells" / "ormira_ppf.spice"
FOLLOWER = ROOT / "cells" / "ormira_follower.spice"
BIAS = ROOT / "cells" / "ormira_bias.spice"


class SpreadError(Exception):
    pass


def run(folder, name, lines):
    folder.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {OSDI}/{n}.osdi" for n in ("psp103", "r3_cmc")]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "HOME": str(folder)})
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise SpreadError(f"ngspice failed on {folder / name}.sp")
    return log


def values(log, tag, count):
    found = [float(m.group(1)) for m in re.finditer(rf"^{tag} \d+ (\S+)", log, re.MULTILINE)]
    if len(found) != count:
        raise SpreadError(f"{tag}: {len(found)} values, expected {count}")
    return np.abs(np.array(found))


def stage_one_parts():
    ppf = netlist.read_netlist(PPF.read_text())["ormira_ppf"]
    branch = netlist.stage_one_branches(ppf)["s1ip"]
    return branch.resistors[0], branch.fixed[0], branch.switches[0]


def sizes(device):
    return " ".join(f"{k}={v}" for k, v in device.params.items())


def parts(folder, seed, count):
    """Relative one-sigma of a stage-1 resistor, capacitor unit and switch current."""
    resistor, capacitor, switch = stage_one_parts()
    lines = ["* kit spread of the filter's parts", *HEADER, f".option seed={seed}", "vg g 0 {vdd}"]
    for k in range(count):
        lines += [f"xr{k} a{k} 0 0 rppd {sizes(resistor)}", f"va{k} a{k} 0 0.1",
                  f"xc{k} c{k} 0 cap_cmim {sizes(capacitor)}", f"vc{k} c{k} 0 dc 0 ac 1",
                  f"xs{k} d{k} g s{k} 0 sg13_lv_nmos {sizes(switch)}",
                  f"vd{k} d{k} 0 {LEVEL + 0.001}", f"vs{k} s{k} 0 {LEVEL}"]
    lines += [".control", "op"]
    lines += [f'echo "r {k} $&i(va{k})"' for k in range(count)]
    lines += [f'echo "s {k} $&i(vs{k})"' for k in range(count)]
    lines += ["ac lin 1 2e6 2e6"]
    for k in range(count):
        lines += [f"let ci = imag(i(vc{k}))", f'echo "c {k} $&ci"']
    lines += [".endc", ".end"]
    log = run(folder, "parts", lines)
    spread = {tag: values(log, tag, count) for tag in ("r", "c", "s")}
    measured = {tag: v.std(ddof=1) / v.mean() for tag, v in spread.items()}
    formula = {"r": mismatch.rppd_sigma([resistor]), "c": mismatch.cmim_sigma([capacitor]),
               "s": mismatch.switch_sigma([switch], *switch_slopes(folder, switch))}
    return measured, formula, resistor, capacitor, switch


def switch_slopes(folder, switch):
    """The switch's Ron sensitivities at typical without mismatch, by the model's device deck."""
    header = folder / "typical.spice"
    header.write_text("\n".join(line.replace("_mismatch", "") for line in HEADER) + "\n")
    deck = model_params.device_deck(header.resolve(), {model_params.size_key(switch): switch}, LEVEL, 1.2, MODELS)
    values = model_params.read_values(run(folder, "slopes", deck.splitlines()))
    return model_params.switch_slopes(values, 0, switch)


def follower_copy(quiet):
    """The follower with the kit's mismatch turned off in the parts named in quiet."""
    text = FOLLOWER.read_text().replace(".subckt ormira_follower", f".subckt fol_{'_'.join(quiet) or 'all'}")
    text = text.replace(".ends ormira_follower", f".ends fol_{'_'.join(quiet) or 'all'}")
    cell = netlist.read_netlist(FOLLOWER.read_text())["ormira_follower"]
    lines = text.splitlines()
    for device in cell.devices:
        if device.name in quiet:
            lines[device.line] = lines[device.line].split("$")[0] + " mm_ok=0"
    return "\n".join(lines)


def followers(folder, seed, count):
    """Output resistance (ohm) of count followers, for each set of parts left to vary."""
    cases = {"both": [], "device": ["xcs", "xsw"], "source": ["xsf", "xsw"]}
    lines = ["* kit spread of the follower's output resistance", *HEADER, f".option seed={seed}",
             f".include {BIAS}", "vdd vdd 0 {vdd}", "ven en 0 {vdd}",
             "xbias en nbias isum vocm pd ready vdd 0 ormira_bias", "visum isum 0 0.8"]
    for name, quiet in cases.items():
        lines.append(follower_copy(quiet).replace(f"fol_{'_'.join(quiet) or 'all'}", f"fol_{name}"))
        for k in range(count):
            lines += [f"vi_{name}{k} i_{name}{k} 0 0.75",
                      f"xf_{name}{k} i_{name}{k} o_{name}{k} nbias pd vdd 0 fol_{name}",
                      f"ii_{name}{k} 0 o_{name}{k} dc 0 ac 1"]
    lines += [".control", "op", "ac lin 1 2e6 2e6"]
    for name in cases:
        for k in range(count):
            lines += [f"let zr = real(v(o_{name}{k}))", f'echo "{name} {k} $&zr"']
    lines += [".endc", ".end"]
    log = run(folder, "followers", lines)
    return {name: values(log, name, count) for name in cases}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    parser.add_argument("--count", type=int, default=60)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        measured, formula, resistor, capacitor, switch = parts(args.folder, args.seed, args.count)
        rout = followers(args.folder, args.seed, args.count)
    except (OSError, SpreadError, netlist.NetlistError, model_params.MeasureError) as error:
        print(f"kit_spread: {error}", file=sys.stderr)
        return 1
    print(f"# {args.count} devices of each kind in one run, seed {args.seed}, typical, kit mismatch models")
    print(f"{'part':<44}{'kit, %':>10}{'bench, %':>10}")
    for tag, label in (("r", f"rppd {sizes(resistor)}, resistance"),
                       ("c", f"cap_cmim {sizes(capacitor)}, capacitance"),
                       ("s", "range switch, current at 1 mV")):
        print(f"{label[:44]:<44}{100 * measured[tag]:10.3f}{100 * formula[tag]:10.3f}")
    print(f"# follower output resistance at 2 MHz, {args.count} followers a case, one sigma in ohm")
    for name, label in (("both", "every device varies"), ("device", "follower transistor only"),
                        ("source", "current source only")):
        print(f"{label:<44}{rout[name].std(ddof=1):10.3f}  mean {rout[name].mean():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
