#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))

import model_params  # noqa: E402
import netlist  # noqa: E402
from model import draws, parameters  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="mismatch draws of the model at signoff's corner")
    parser.add_argument("--count", type=int, default=1000)
    parser.add_argument("--seed", type=int, required=True)
    args = parser.parse_args(argv)
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        print("model_yield: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    work = Path(work)
    try:
        params = parameters.load(model_params.measure_here(work / "model"))
    except (OSError, netlist.NetlistError, model_params.MeasureError, parameters.ParameterError) as error:
        print(f"model_yield: {error}", file=sys.stderr)
        return 1

    minimum = draws.band_minimum(params, draws.draw(params, args.count, args.seed))
    worst = np.minimum(minimum["a"], minimum["b"])
    if not np.all(np.isfinite(worst)):
        print("model_yield: a draw gave no finite image rejection", file=sys.stderr)
        return 1
    header = (f"worst-band image rejection in dB of {args.count} model draws, seed {args.seed}, "
              f"corner {params.corner['name']}; written by benches/model_yield.py")
    np.savetxt(work / "yield_irr.txt", np.column_stack([minimum["a"], minimum["b"], worst]),
               fmt="%.3f", header=header + "\nrange_a range_b worst")
    for name in parameters.RANGES:
        print(f"# range {name}: lowest {minimum[name].min():.2f} dB, median {np.median(minimum[name]):.2f} dB")
    print(f"# {args.count} draws, seed {args.seed}; distribution in yield_irr.txt")
    print(f"both_pct = {draws.yield_share(minimum):.2f}")
    print(f"worst_db = {worst.min():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
