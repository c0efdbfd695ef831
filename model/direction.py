"""The statistical bound: the direction in the space of every part's sigmas that moves the
complex image fastest at the worst point of the band, at the length whose tail holds a
given share of the model's draws.

The image is nearly linear in the deviations, image = image0 + G z (z in sigmas). At a
length L the largest |image0 + L G u| over unit vectors u is the largest over angles phi of
Re(exp(-j phi) image0) + L |Re(exp(-j phi) G)|, reached at u along Re(exp(-j phi) G). That
gives one candidate a band point; the model itself picks the worst of them. The nominal image
outweighs the mismatch part here, so the share of draws beyond a length lies between the
one-sided normal tail (3 sigma for 0.135 %) and the two-component one (3.63 sigma), and is
taken from the draws.
"""
from dataclasses import dataclass

import numpy as np

from .ppf import WANTED, IMAGE, band, outputs
from .search import element_space, pattern_deviations

TAIL = 0.00135          # one-sided 3-sigma share
ANGLES = 360
STEP = 1.0              # sigmas, for the gradient
LONGEST = 10.0          # sigmas searched for the length
TOLERANCE = 1e-4        # sigmas


@dataclass
class Direction:
    length: float          # sigmas
    unit: np.ndarray       # unit vector over element_space()
    frequency: float       # band point that the direction was chosen at, Hz
    model_db: float        # lowest IRR over the band at length times unit, in the model
    quantile_db: float     # IRR that the tail share of draws falls below
    vectors: list

    @property
    def sigmas(self):
        """The pattern itself: sigmas over the vectors."""
        return self.length * self.unit


def image_ratio(params, range_name, frequencies, deviations):
    """Image over wanted output (draws, frequencies), complex."""
    wanted = outputs(params, range_name, frequencies, deviations, WANTED)
    image = outputs(params, range_name, frequencies, deviations, IMAGE)
    return image / wanted


def gradient(params, range_name, frequencies, vectors):
    """(image ratio at typical (frequencies), d ratio / d sigma (vectors, frequencies)), by
    central differences of one sigma."""
    rows = np.vstack([np.zeros(len(vectors)), STEP * np.eye(len(vectors)), -STEP * np.eye(len(vectors))])
    ratio = image_ratio(params, range_name, frequencies, pattern_deviations(params, range_name, rows, vectors))
    count = len(vectors)
    return ratio[0], (ratio[1:1 + count] - ratio[1 + count:]) / (2 * STEP)


def candidates(nominal, slopes, length):
    """One unit vector a band point (points, vectors): the linear model's worst at that length."""
    angles = np.exp(-1j * np.linspace(0, 2 * np.pi, ANGLES, endpoint=False))
    units = []
    for point in range(nominal.size):
        projected = np.real(angles[:, None] * slopes[None, :, point])          # (angles, vectors)
        reach = np.real(angles * nominal[point]) + length * np.linalg.norm(projected, axis=1)
        best = projected[int(np.argmax(reach))]
        units.append(best / np.linalg.norm(best))
    return np.array(units)


def worst_at(params, range_name, frequencies, nominal, slopes, vectors, length):
    """(band minimum in dB, unit vector, band point index) of the worst candidate at a length."""
    units = candidates(nominal, slopes, length)
    ratio = image_ratio(params, range_name, frequencies,
                        pattern_deviations(params, range_name, length * units, vectors))
    irr = -20 * np.log10(np.abs(ratio))
    worst = int(np.argmin(irr.min(axis=1)))
    return float(irr[worst].min()), units[worst], worst


def tail_quantile(minima, share=TAIL):
    """The IRR that the given share of draws falls below."""
    minima = np.asarray(minima, dtype=float)
    if minima.size < 1 / share or not np.all(np.isfinite(minima)):
        raise ValueError(f"{minima.size} draws cannot place a tail of {100 * share:g} %")
    return float(np.quantile(minima, share))


def statistical_bound(params, range_name, minima, share=TAIL):
    """The worst direction at the length where the model's IRR equals the draws' tail quantile."""
    vectors = element_space()
    frequencies = band(params, range_name)
    nominal, slopes = gradient(params, range_name, frequencies, vectors)
    target = tail_quantile(minima, share)
    low, high = 0.0, LONGEST
    if worst_at(params, range_name, frequencies, nominal, slopes, vectors, high)[0] > target:
        raise ValueError(f"no direction reaches {target:.2f} dB within {LONGEST:g} sigma")
    while high - low > TOLERANCE:
        middle = (low + high) / 2
        if worst_at(params, range_name, frequencies, nominal, slopes, vectors, middle)[0] > target:
            low = middle
        else:
            high = middle
    model_db, unit, point = worst_at(params, range_name, frequencies, nominal, slopes, vectors, high)
    return Direction(high, unit, float(frequencies[point]), model_db, target, vectors)


def share_below(minima, figure):
    """Share of draws, in %, whose band minimum lies below a figure."""
    return 100.0 * float(np.mean(np.asarray(minima) < figure))
