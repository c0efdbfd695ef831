import copy
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

from model import parameters  # noqa: E402


def design_parameters():
    """Parameters in the shape of Ormira's at typical, for the tests."""
    units = {1: 2.9e-12, 2: 2.05e-12, 3: 1.45e-12}
    following = {"ip": "qp", "qp": "in", "in": "qn", "qn": "ip"}
    stages = []
    for number in (1, 2, 3):
        stages.append({b: {"to": following[b], "r": 1e4, "r_bulk_c": 1.8e-14, "r_sigma": 1.34e-3,
                           "c_fixed": [units[number]] * 2, "c_switched": [units[number]] * 2,
                           "c_unit_sigma": [2.3e-4] * 4, "c_sigma": {"a": 1.15e-4, "b": 1.6e-4},
                           "ron": 126.0, "ron_sigma": 1.14e-2, "ron_per_vt": 3.16, "ron_per_beta": -0.85, "ron_per_l": 5.0,
                           "ron_per_level": 3.55,
                           "off_g": 0.0, "off_c": 1e-17, "r_keep": 2e6}
                       for b in parameters.BRANCHES})
    # Rout at +3 and -3 sigma of each parameter, as measured at typical; the level falls 1 mV
    # an ohm of Rout
    routs = {"device": {"vt": (388.22, 387.96), "beta": (387.78, 388.40), "l": (384.92, 392.44)},
             "source": {"vt": (390.17, 386.03), "beta": (387.82, 388.35), "l": (388.45, 387.73)},
             "switch": {"vt": (388.10, 387.90), "beta": (387.88, 388.12), "l": (388.44, 387.56)}}
    parts = {part: {parameter: {"rout_up": up, "gain_up": [0.877 - (up - 388.0) * 4e-4, -9e-4],
                                "level_up": 0.35 - (up - 388.0) * 1e-3,
                                "rout_down": down, "gain_down": [0.877 - (down - 388.0) * 4e-4, -9e-4],
                                "level_down": 0.35 - (down - 388.0) * 1e-3}
                    for parameter, (up, down) in moves.items()}
             for part, moves in routs.items()}
    zero = [[0.0] * 3 for _ in range(3)]
    spread = {part: {"fingers": 1, "rout": zero, "gain": [[[0.0, 0.0]] * 3 for _ in range(3)], "level": zero}
              for part in parameters.FOLLOWER_PARTS}
    follower = {"level": 0.35, "rout": 388.0, "gain": [0.877, -9e-4], "noise": 2.6e-9, "parts": parts,
                "spread": spread}
    summer = {}
    for name, centre in (("a", 2e6), ("b", 4e6)):
        y = 2 * math.pi * centre * 1e-12
        load = {o: {b: [0.0, y if o == b else 0.0] for b in parameters.BRANCHES} for o in parameters.BRANCHES}
        weight = {b: [1.86 if b in ("ip", "qp") else -1.86, 0.0] for b in parameters.BRANCHES}
        summer[name] = {"frequency": centre, "load": load, "weight": weight, "noise": 2e-8}
    return {"format": parameters.FORMAT, "corner": {"name": "tt", "vdd": 1.2, "temp": 27},
            "ranges": {"a": {"low": 1.6e6, "centre": 2e6, "high": 2.4e6},
                       "b": {"low": 3.2e6, "centre": 4e6, "high": 4.8e6}},
            "sources": {"r": 1e3}, "stages": stages, "parasitics": [],
            "follower": {"a": follower, "b": copy.deepcopy(follower)}, "summer": summer}


@pytest.fixture
def params():
    return parameters.from_dict(design_parameters())
