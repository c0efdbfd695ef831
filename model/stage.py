"""One stage as in the reference: driven from ideal sources into an open circuit, built from
the same branch elements as the filter."""
import math

import numpy as np

from .network import Network
from .parameters import BRANCHES, BranchValues
from .ppf import branch_elements

NEXT = {"ip": "qp", "qp": "in", "in": "qn", "qn": "ip"}
I_BRANCHES = ("ip", "in")


def reference_branch(r, c):
    """A branch with all of its capacitor in the fixed half and no substrate capacitance. The
    switched half is empty, so its switch and keep resistor carry no current."""
    return BranchValues(to="", r=r, r_bulk_c=0.0, r_sigma=0.0, c_fixed=[c], c_switched=[0.0],
                        c_unit_sigma=[0.0, 0.0], c_sigma={}, ron=r, ron_sigma=0.0, ron_per_vt=0.0,
                        ron_per_beta=0.0, ron_per_l=0.0, ron_per_level=0.0, off_g=0.0, off_c=0.0, r_keep=r)


def stage_network(x, r=1e4, c=1e-11):
    """I branches with R (1 + x), Q branches with R (1 - x); each capacitor reaches the next input."""
    elements = []
    values = reference_branch(r, c)
    for name in BRANCHES:
        deviation = x if name in I_BRANCHES else -x
        elements += branch_elements(name, name, f"out_{name}", f"idle_{name}", NEXT[name], values, "a",
                                    np.array([r * (1 + deviation)]), np.array([c]), np.array([0.0]),
                                    np.array([r]))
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
