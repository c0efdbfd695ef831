#!/usr/bin/env python3
"""The irr bench's deck on the extracted macro: the same sources, load and sweeps, with the
top taken from the macro's flat extraction instead of the top's schematic."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import model_params  # noqa: E402

DECK = ROOT / "benches" / "irr.sp"
FIGURES = ("irr_a_db", "irr_b_db")
# The flat extraction names a net inside a block after its instance, joined by "_".
PROBES = {"xdut.xsum.rst": "xdut.xsum_rst"}


def macro_deck(header, netlist_path):
    lines = DECK.read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    text = "\n".join([lines[0] + ", extracted macro", f".include {header}", f".include {netlist_path}", *body, ""])
    for schematic, flat in PROBES.items():
        if schematic not in text:
            raise model_params.MeasureError(f"the irr deck no longer probes {schematic}")
        text = text.replace(schematic, flat)
    return text


def main():
    header, netlist_path, folder, _ = model_params.signoff_environment()
    try:
        log = model_params.run(folder, "run", macro_deck(header.resolve(), netlist_path.resolve()))
    except model_params.MeasureError as error:
        print(f"macro_irr: {error}", file=sys.stderr)
        return 1
    for line in log.splitlines():
        if line.startswith("#"):
            print(line)
    for name in FIGURES:
        found = re.search(rf"^{name} = ({model_params.NUMBER})$", log, re.MULTILINE)
        if not found:
            print(f"macro_irr: the deck printed no {name}, see run.log", file=sys.stderr)
            return 1
        print(f"{name} = {found.group(1)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
