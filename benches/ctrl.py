#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "ormira_ctrl.sv", ROOT / "tb" / "ormira_ctrl_tb.sv"]
FAILURES = re.compile(r"^failures = (\d+)$", re.MULTILINE)


class BenchError(Exception):
    pass


def run(command, log, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise BenchError(f"{command[0]} exited with {result.returncode}: " + " | ".join(tail))
    return result.stdout


def failures_line(output):
    found = FAILURES.findall(output)
    if len(found) != 1:
        raise BenchError(f"expected one 'failures = N' line from the testbench, found {len(found)}")
    return int(found[0])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctrl")
    work.mkdir(parents=True, exist_ok=True)
    image = work / "ormira_ctrl_tb.vvp"
    try:
        run(["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in SOURCES],
            work / "iverilog.log", work)
        output = run(["vvp", "-n", str(image)], work / "vvp.log", work)
        failures = failures_line(output)
    except (BenchError, OSError) as error:
        print(f"ctrl: {error}", file=sys.stderr)
        return 1

    for line in output.splitlines():
        if line.startswith("#") or line.startswith("cycles ="):
            print(line)
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
