import json
import math
from dataclasses import dataclass
from pathlib import Path

FORMAT = "ormira model parameters 4"
BRANCHES = ("ip", "qp", "in", "qn")
# The side cell's path in front of each follower (its NMOS and PMOS) counts as two more parts
# of the follower; a netlist without a side cell has none.
FOLLOWER_PARTS = ("device", "source", "switch", "side_n", "side_p")
SIDE_PARTS = ("side_n", "side_p")
FOLLOWER_PARAMETERS = ("vt", "beta", "l")
RANGES = ("a", "b")
STAGES = 3


class ParameterError(Exception):
    pass


@dataclass
class BranchValues:
    to: str                  # branch whose input the capacitors reach
    r: float                 # rppd, ohm
    r_bulk_c: float          # rppd capacitance to the substrate, F, half at each end
    r_sigma: float           # relative one-sigma of r
    c_fixed: list            # unit capacitances of the fixed half, F
    c_switched: list         # unit capacitances of the switched half, F
    c_unit_sigma: list       # relative one-sigma of each unit, fixed units first
    c_sigma: dict            # relative one-sigma of the branch capacitance in use, per range
    ron: float               # range switch on, ohm
    ron_sigma: float         # relative one-sigma of ron
    ron_per_vt: float        # relative change of ron per volt of threshold, measured
    ron_per_beta: float      # relative change of ron per unit of relative beta, measured
    ron_per_l: float         # relative change of ron per um of length, measured
    ron_per_level: float     # relative change of ron per volt of the branch's DC level, measured
    off_g: float             # range switch off, S
    off_c: float             # range switch off, F
    r_keep: float            # rhigh across the switch, ohm


@dataclass
class FollowerMove:
    rout_up: float           # output resistance with one parameter of one part at +3 sigma, ohm
    gain_up: complex
    level_up: float          # output DC level, V
    rout_down: float         # at -3 sigma
    gain_down: complex
    level_down: float


@dataclass
class FollowerSpread:
    """Second-order response to the spread between a part's fingers, which each draw their own
    mismatch: a change of x is sum over p, q of x[p][q] S[p][q] / 2, where S is the scatter
    matrix of the fingers' threshold, beta and length about their mean, each in the finger's
    own sigmas. A part drawn as one instance has fingers 1 and no spread."""
    fingers: int
    rout: list               # 3 x 3, ohm
    gain: list               # 3 x 3, complex
    level: list              # 3 x 3, V


@dataclass
class FollowerValues:
    level: float             # output DC level, V
    rout: float              # output resistance, ohm
    gain: complex            # input to open output
    noise: float             # open-output noise, V/rtHz
    parts: dict              # 'device' (the follower transistor), 'source', 'switch' and the side path's
                             # 'side_n' and 'side_p' where there is one -> parameter -> FollowerMove
    spread: dict             # part -> FollowerSpread


@dataclass
class SummerValues:
    frequency: float
    load: dict               # load[o][b]: current into input o per volt on input b, S (complex)
    weight: dict             # differential output per volt on each input (complex)
    noise: float             # input-referred to the differential I pair, V/rtHz


@dataclass
class Parameters:
    corner: dict
    temperature: float       # K
    ranges: dict             # name -> (low, centre, high), Hz
    source_r: float
    stages: list             # per stage, {branch: BranchValues}
    follower: dict           # range -> FollowerValues
    summer: dict             # range -> SummerValues
    parasitics: list         # (net, net, farads): the core's capacitances that are no kit device


def positive(value, where):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise ParameterError(f"{where} is {value!r}, not a positive number")
    return float(value)


def finite(value, where):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ParameterError(f"{where} is {value!r}, not a number")
    return float(value)


def complex_pair(value, where):
    if not isinstance(value, list) or len(value) != 2:
        raise ParameterError(f"{where} is {value!r}, not a [real, imaginary] pair")
    return complex(finite(value[0], where), finite(value[1], where))


def section(data, key, where):
    if not isinstance(data, dict) or key not in data:
        raise ParameterError(f"{where} lacks {key}")
    return data[key]


def read_branch(data, where):
    fields = {}
    for key in ("r", "r_sigma", "ron", "ron_sigma", "r_keep"):
        fields[key] = positive(section(data, key, where), f"{where}.{key}")
    for key in ("ron_per_vt", "ron_per_beta", "ron_per_l", "ron_per_level"):
        fields[key] = finite(section(data, key, where), f"{where}.{key}")
    for key in ("r_bulk_c", "off_g", "off_c"):
        fields[key] = finite(section(data, key, where), f"{where}.{key}")
        if fields[key] < 0:
            raise ParameterError(f"{where}.{key} is negative")
    to = section(data, "to", where)
    if to not in BRANCHES:
        raise ParameterError(f"{where}.to is {to!r}, not a branch")
    fields["to"] = to
    for key in ("c_fixed", "c_switched", "c_unit_sigma"):
        units = section(data, key, where)
        if not isinstance(units, list) or not units:
            raise ParameterError(f"{where}.{key} is not a list of units")
        fields[key] = [positive(u, f"{where}.{key}") for u in units]
    if len(fields["c_unit_sigma"]) != len(fields["c_fixed"]) + len(fields["c_switched"]):
        raise ParameterError(f"{where}.c_unit_sigma does not give one sigma a unit")
    sigma = section(data, "c_sigma", where)
    fields["c_sigma"] = {r: positive(section(sigma, r, f"{where}.c_sigma"), f"{where}.c_sigma.{r}")
                         for r in RANGES}
    return BranchValues(**fields)


def matrix(value, where, read):
    size = len(FOLLOWER_PARAMETERS)
    if not isinstance(value, list) or len(value) != size or any(not isinstance(r, list) or len(r) != size
                                                               for r in value):
        raise ParameterError(f"{where} is not a {size} x {size} matrix")
    rows = [[read(v, f"{where}[{i}][{j}]") for j, v in enumerate(row)] for i, row in enumerate(value)]
    if any(rows[i][j] != rows[j][i] for i in range(size) for j in range(size)):
        raise ParameterError(f"{where} is not symmetric")
    return rows


def read_spread(data, where):
    fingers = section(data, "fingers", where)
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise ParameterError(f"{where}.fingers is {fingers!r}, not a count")
    return FollowerSpread(fingers, matrix(section(data, "rout", where), f"{where}.rout", finite),
                          matrix(section(data, "gain", where), f"{where}.gain", complex_pair),
                          matrix(section(data, "level", where), f"{where}.level", finite))


def from_dict(data):
    if not isinstance(data, dict) or data.get("format") != FORMAT:
        raise ParameterError(f"not a parameter file of format {FORMAT!r}")
    corner = section(data, "corner", "file")
    temperature = finite(section(corner, "temp", "corner"), "corner.temp") + 273.15

    ranges = {}
    for name in RANGES:
        band = section(section(data, "ranges", "file"), name, "ranges")
        low, centre, high = (positive(section(band, k, f"ranges.{name}"), f"ranges.{name}.{k}")
                             for k in ("low", "centre", "high"))
        if not low < centre < high:
            raise ParameterError(f"range {name} is not low < centre < high")
        ranges[name] = (low, centre, high)

    stages = []
    listed = section(data, "stages", "file")
    if not isinstance(listed, list) or len(listed) != STAGES:
        raise ParameterError(f"stages is not a list of {STAGES}")
    for number, stage in enumerate(listed, 1):
        stages.append({b: read_branch(section(stage, b, f"stage {number}"), f"stage {number}.{b}")
                       for b in BRANCHES})

    follower = {}
    for name in RANGES:
        block = section(section(data, "follower", "file"), name, "follower")
        values = {k: positive(section(block, k, f"follower.{name}"), f"follower.{name}.{k}")
                  for k in ("level", "rout", "noise")}
        values["gain"] = complex_pair(section(block, "gain", f"follower.{name}"), f"follower.{name}.gain")
        parts, spread = {}, {}
        listed = section(block, "parts", f"follower.{name}")
        sides = [part for part in SIDE_PARTS if isinstance(listed, dict) and part in listed]
        if sides and len(sides) != len(SIDE_PARTS):
            raise ParameterError(f"follower.{name}.parts holds {sides[0]} without the rest of the side path")
        for part in FOLLOWER_PARTS:
            if part in SIDE_PARTS and not sides:
                continue
            moves = section(listed, part, f"follower.{name}.parts")
            parts[part] = {}
            for parameter in FOLLOWER_PARAMETERS:
                where = f"follower.{name}.{part}.{parameter}"
                move = section(moves, parameter, f"follower.{name}.{part}")
                parts[part][parameter] = FollowerMove(**{
                    k: (complex_pair if k.startswith("gain") else positive)(section(move, k, where), f"{where}.{k}")
                    for k in FollowerMove.__dataclass_fields__})
            spread[part] = read_spread(section(section(block, "spread", f"follower.{name}"), part,
                                               f"follower.{name}.spread"), f"follower.{name}.spread.{part}")
        follower[name] = FollowerValues(parts=parts, spread=spread, **values)
    if len({tuple(values.parts) for values in follower.values()}) != 1:
        raise ParameterError("the ranges' followers do not hold the same parts")

    summer = {}
    for name in RANGES:
        block = section(section(data, "summer", "file"), name, "summer")
        summer[name] = SummerValues(
            frequency=positive(section(block, "frequency", f"summer.{name}"), f"summer.{name}.frequency"),
            load={o: {b: complex_pair(section(section(section(block, "load", f"summer.{name}"), o, "load"), b,
                                              f"load.{o}"), f"summer.{name}.load.{o}.{b}")
                      for b in BRANCHES} for o in BRANCHES},
            weight={b: complex_pair(section(section(block, "weight", f"summer.{name}"), b, "weight"),
                                    f"summer.{name}.weight.{b}") for b in BRANCHES},
            noise=positive(section(block, "noise", f"summer.{name}"), f"summer.{name}.noise"))

    parasitics = []
    listed = section(data, "parasitics", "file")
    if not isinstance(listed, list):
        raise ParameterError("parasitics is not a list")
    for number, entry in enumerate(listed):
        where = f"parasitics[{number}]"
        if not isinstance(entry, list) or len(entry) != 3 or not all(isinstance(n, str) and n for n in entry[:2]):
            raise ParameterError(f"{where} is {entry!r}, not [net, net, farads]")
        if entry[0] == entry[1]:
            raise ParameterError(f"{where} has both ends on {entry[0]}")
        parasitics.append((entry[0], entry[1], positive(entry[2], where)))

    source_r = positive(section(section(data, "sources", "file"), "r", "sources"), "sources.r")
    return Parameters(corner, temperature, ranges, source_r, stages, follower, summer, parasitics)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"no parameter file {path}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None
    return from_dict(data)
