#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "ormira_ctrl"
PLATFORM = "ihp-sg13g2"
CONFIG = ROOT / "flow" / "config.mk"
RTL = ROOT / "rtl" / "ormira_ctrl.sv"
TESTBENCH = ROOT / "tb" / "ormira_ctrl_tb.sv"

# METRICS
SETUP_SLACK = "finish__timing__setup__ws"
HOLD_SLACK = "finish__timing__hold__ws"
CELLS = "finish__design__instance__count__stdcell"
FILL = "finish__design__instance__count__class:fill_cell"
DRC = "detailedroute__route__drc_errors"

FINISH_LINES = {
    "worst_slack": re.compile(r"^worst slack max (\S+)$", re.MULTILINE),
    "setup_violations": re.compile(r"^setup violation count (\d+)$", re.MULTILINE),
    "hold_violations": re.compile(r"^hold violation count (\d+)$", re.MULTILINE),
}
FAILURES = re.compile(r"^failures = (\d+)$", re.MULTILINE)


class FlowError(Exception):
    pass


# REPORT PARSER
def read_metrics(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such metrics file")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: unreadable JSON ({error})")
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: no metrics object")
    return metrics


def metric(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path}: metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: metric {key} is not a number ({value!r})")
    return value


def read_finish_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such report")
    text = path.read_text()
    values = {}
    for name, pattern in FINISH_LINES.items():
        found = pattern.findall(text)
        if len(found) != 1:
            raise FlowError(f"{path}: expected one '{pattern.pattern}' line, found {len(found)}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise FlowError(f"{path}: {name} is not a number ({found[0]!r})")
    return values


def flow_figures(logs, reports):
    """Figures of a finished run, from its log and report folders."""
    report_path = Path(logs) / "6_report.json"
    route_path = Path(logs) / "5_2_route.json"
    finish_path = Path(reports) / "6_finish.rpt"
    final = read_metrics(report_path)
    route = read_metrics(route_path)
    finish = read_finish_report(finish_path)

    figures = {
        "setup_slack_ns": metric(final, SETUP_SLACK, report_path),
        "hold_slack_ns": metric(final, HOLD_SLACK, report_path),
        "drc_errors": metric(route, DRC, route_path),
        "cells": metric(final, CELLS, report_path),
    }

    # The report rounds to 10 ps; a larger gap means the two files come from different runs.
    if abs(finish["worst_slack"] - figures["setup_slack_ns"]) > 0.01:
        raise FlowError(f"{finish_path}: worst slack max {finish['worst_slack']} disagrees with "
                        f"{SETUP_SLACK} {figures['setup_slack_ns']} in {report_path}")
    figures["setup_violations"] = int(finish["setup_violations"])
    figures["hold_violations"] = int(finish["hold_violations"])
    figures["fill_cells"] = final.get(FILL, 0)
    return figures


# TOOLS
def run(command, log, cwd=ROOT):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        tail = Path(log).read_text().strip().splitlines()[-10:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}:\n" + "\n".join(tail))
    return Path(log).read_text()


def rtl_parameter(name):
    found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", RTL.read_text())
    if len(found) != 1:
        raise FlowError(f"{RTL}: no single default for {name}")
    return int(found[0])


def lvs_mismatches(lvsdb):
    import klayout.db as db

    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    good = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning,
            db.NetlistCrossReference.Skipped)
    circuits = list(xref.each_circuit_pair())
    names = {pair.first().name.lower() for pair in circuits if pair.first() and pair.second()}
    if DESIGN not in names:
        raise FlowError(f"{lvsdb}: {DESIGN} is not paired between layout and netlist")
    count = 0
    for circuit in circuits:
        count += circuit.status() not in good
        for pairs in (xref.each_net_pair, xref.each_device_pair, xref.each_pin_pair,
                      xref.each_subcircuit_pair):
            count += sum(pair.status() not in good for pair in pairs(circuit))
    return count


def main():
    for name in ("FLOW_HOME", "PDK_ROOT", "PYTHON_EXE"):
        if not os.environ.get(name):
            print(f"flow: {name} is not set", file=sys.stderr)
            return 1
    flow_home = os.environ["FLOW_HOME"]
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow_bench").resolve()
    work_home = work / "orfs"
    logs = work_home / "logs" / PLATFORM / DESIGN / "base"
    reports = work_home / "reports" / PLATFORM / DESIGN / "base"
    results = work_home / "results" / PLATFORM / DESIGN / "base"
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work_home}"]

    try:
        # FLOW
        shutil.rmtree(work_home, ignore_errors=True)
        work.mkdir(parents=True, exist_ok=True)
        start = time.monotonic()
        run(make, work / "flow.log")
        flow_seconds = time.monotonic() - start
        figures = flow_figures(logs, reports)

        # LVS
        # The flow's own lvs target only writes "LVS not supported on this platform", so the
        # kit's deck compares the GDS with the routed netlist. Its exit status is 0 on a
        # mismatch too, which is why the database is read.
        start = time.monotonic()
        run(make + [str(results / "6_final.cdl")], work / "cdl.log")
        schematic = work / "ormira_ctrl_lvs.cdl"
        schematic.write_text((results / "6_final.cdl").read_text() + "\n"
                             + (kit / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl").read_text())
        lvs_dir = work / "lvs"
        shutil.rmtree(lvs_dir, ignore_errors=True)
        run([os.environ["PYTHON_EXE"], str(kit / "libs.tech/klayout/tech/lvs/run_lvs.py"),
             f"--layout={results / '6_final.gds'}", f"--netlist={schematic}", f"--topcell={DESIGN}",
             f"--run_dir={lvs_dir}", "--run_mode=deep"], work / "lvs.log")
        figures["lvs_mismatches"] = lvs_mismatches(lvs_dir / "6_final.lvsdb")
        lvs_seconds = time.monotonic() - start

        # ROUTED NETLIST SIMULATION
        start = time.monotonic()
        cells = kit / "libs.ref/sg13g2_stdcell/verilog"
        image = work / "netlist_tb.vvp"
        run(["iverilog", "-g2012", "-DNETLIST",
             f"-DNETLIST_WAKE_CYCLES={rtl_parameter('WAKE_CYCLES')}",
             f"-DNETLIST_CHANGE_CYCLES={rtl_parameter('CHANGE_CYCLES')}", "-o", str(image),
             str(results / "6_final.v"), str(cells / "sg13g2_stdcell.v"), str(cells / "sg13g2_udp.v"),
             str(TESTBENCH)], work / "iverilog.log")
        output = run(["vvp", "-n", str(image)], work / "vvp.log")
        found = FAILURES.findall(output)
        if len(found) != 1:
            raise FlowError(f"expected one 'failures = N' line from the netlist simulation, found {len(found)}")
        figures["netlist_failures"] = int(found[0])
        simulation_seconds = time.monotonic() - start
    except (FlowError, OSError, RuntimeError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"# run time {flow_seconds:.0f} s flow, {lvs_seconds:.0f} s LVS, "
          f"{simulation_seconds:.0f} s netlist simulation")
    print(f"# {figures['fill_cells']} fill cells, setup violations {figures['setup_violations']}, "
          f"hold violations {figures['hold_violations']} (6_finish.rpt)")
    for name in ("setup_slack_ns", "hold_slack_ns", "drc_errors", "cells", "lvs_mismatches",
                 "netlist_failures"):
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
