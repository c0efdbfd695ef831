import argparse
import sys

import numpy as np

from . import direction, draws, parameters, ppf, search, stage


def command_stage(args):
    b, irr = stage.curve(args.x, args.points)
    for point, value in zip(b, irr):
        print(f"{point:.6f} {value:.6f}")


def command_irr(args):
    params = parameters.load(args.parameters)
    for name in parameters.RANGES:
        frequencies = ppf.band(params, name)
        irr = ppf.irr_db(params, name, frequencies)[0]
        _, centre, _ = params.ranges[name]
        at_centre = ppf.irr_db(params, name, [centre])[0, 0]
        gain = ppf.gain_db(params, name, [centre])[0, 0]
        print(f"range {name}: IRR {irr.min():.2f} dB at worst over the band, {at_centre:.2f} dB and "
              f"gain {gain:.2f} dB at {centre / 1e6:g} MHz")


def command_noise(args):
    params = parameters.load(args.parameters)
    tables = {name: ppf.noise(params, name, params.ranges[name][1]) for name in parameters.RANGES}
    groups = sorted(tables["a"], key=lambda g: (g == "total", -tables["a"][g]))
    print(f"{'contributor, nV/rtHz at the differential I input':<50}{'range A':>10}{'range B':>10}")
    for group in groups:
        print(f"{group:<50}" + "".join(f"{tables[n].get(group, 0.0) * 1e9:10.2f}" for n in parameters.RANGES))


def command_basis(args):
    params = parameters.load(args.parameters)
    for name in parameters.RANGES:
        result = search.basis_search(params, name)
        print(f"range {name}: nominal {result.nominal_db:.2f} dB at worst over the band")
        for loss, vector in result.losses[:5]:
            print(f"  {vector.name:<24} at 3 sigma costs {loss:.3f} dB")
        moved = [v.name for sign, v in zip(result.pattern, result.vectors) if sign]
        print(f"  worst corner: {result.pattern_db:.2f} dB, moving {', '.join(search.pattern_stages(result))} "
              f"({len(moved)} of {len(result.vectors)} vectors, {result.length:.1f} sigma from typical)")
        spec = search.spec_patterns(params, name).min(axis=1)
        lowest = int(np.argmin(spec))
        print(f"  the specification's lowest pattern {search.pattern_label(search.spec_patterns_signs()[lowest])}: "
              f"{spec[lowest]:.2f} dB")


def command_direction(args):
    params = parameters.load(args.parameters)
    minimum = draws.band_minimum(params, draws.draw(params, args.count, args.seed))
    for name in parameters.RANGES:
        found = direction.statistical_bound(params, name, minimum[name])
        print(f"range {name}: {100 * direction.TAIL:g} % of {args.count} draws fall below {found.quantile_db:.2f} dB; "
              f"the worst direction, chosen at {found.frequency / 1e6:.3f} MHz, reaches it at "
              f"{found.length:.3f} sigma")


def command_draws(args):
    params = parameters.load(args.parameters)
    deviations = draws.draw(params, args.count, args.seed)
    minimum = draws.band_minimum(params, deviations)
    worst = np.minimum(minimum["a"], minimum["b"])
    print(f"{args.count} draws, seed {args.seed}: {draws.yield_share(minimum):.1f} % reach "
          f"{draws.LIMIT_DB:g} dB over both bands; worst band {worst.min():.2f} dB at lowest, "
          f"{np.median(worst):.2f} dB median")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("stage", help="one stage as in the reference: b and IRR in dB, one pair a line")
    one.add_argument("--x", type=float, required=True, help="opposite relative deviation of I and Q")
    one.add_argument("--points", type=int, default=161)
    for name, helptext in (("irr", "image rejection and gain"), ("noise", "noise contributors"),
                           ("basis", "basis search for the worst pattern")):
        sub = commands.add_parser(name, help=helptext)
        sub.add_argument("parameters", help="parameter file written by tools/model_params.py")
    for name, helptext, count in (("draws", "mismatch draws about the parameters' corner", 1000),
                                  ("direction", "the worst direction at the draws' 0.135 % tail", 20000)):
        sub = commands.add_parser(name, help=helptext)
        sub.add_argument("parameters")
        sub.add_argument("--count", type=int, default=count)
        sub.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    if args.command == "stage" and not 0 <= args.x < 1:
        parser.error("--x must lie in [0, 1)")
    try:
        {"stage": command_stage, "irr": command_irr, "noise": command_noise, "basis": command_basis,
         "draws": command_draws, "direction": command_direction}[args.command](args)
    except (parameters.ParameterError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
