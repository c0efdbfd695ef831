"""One stage as in the reference: driven from ideal sources into an open circuit."""
import math

import numpy as np

from .network import Element, Network
from .parameters import BRANCHES

NEXT = {"ip": "qp", "qp": "in", "in": "qn", "qn": "ip"}
I_BRANCHES = ("ip", "in")


def stage_network(x, r=1e4, c=1e-11):
    """I branches with R (1 + x), Q branches with R (1 - x); each capacitor reaches the next input."""
    elements = []
    for name in BRANCHES:
        deviation = x if name in I_BRANCHES else -x
        elements.append(Element(f"{name} r", name, f"out_{name}", "r", r * (1 + deviation)))
        elements.append(Element(f"{name} c", f"out_{name}", NEXT[name], "c", c))
    return Network(elements, list(BRANCHES))


def stage_irr_db(b, x, r=1e4, c=1e-11):
    """Image rejection of the quadrature pair made from a differential I drive, over b."""
    b = np.atleast_1d(np.asarray(b, dtype=float))
    omega = b / (r * c)
    network = stage_network(x, r, c)
    drive = {"ip": 0.5, "in": -0.5, "qp": 0.0, "qn": 0.0}
    voltages = network.solve(omega, {name: np.full((1, omega.size), v) for name, v in drive.items()})[0]
    level = {name: voltages[:, network.index[f"out_{name}"]] for name in BRANCHES}
    in_phase = level["ip"] - level["in"]       # through the resistors
    quadrature = level["qn"] - level["qp"]     # through the capacitors, leading by 90 degrees
    wanted = np.abs(in_phase - 1j * quadrature)
    image = np.abs(in_phase + 1j * quadrature)
    return 20 * np.log10(wanted / image)


def curve(x, points=161):
    """(b, irr_db) over 0.25 <= b <= 4, spaced evenly in log b."""
    b = np.logspace(math.log10(0.25), math.log10(4), points)
    return b, stage_irr_db(b, x)
