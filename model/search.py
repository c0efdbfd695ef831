"""Worst-case patterns: the specification's four, and the basis search of the reference's section
"Worst mismatch combination" (Martinez Perez et al., "Estimation of the mismatch degradation
of image rejection in passive polyphase filters"). Every vector is counted in sigmas of its
own part: a filter part's R, C or switch, or one parameter (threshold, beta, length) of a
follower's transistor, current source or drain switch, or of the side cell's NMOS or PMOS in
front of it."""
import itertools
import math
from dataclasses import dataclass

import numpy as np

from .parameters import BRANCHES, FOLLOWER_PARAMETERS, FOLLOWER_PARTS, SIDE_PARTS, STAGES
from .ppf import MOVE_SIGMAS, Deviations, band, irr_and_image, irr_db

SIGMAS = 3.0
I_BRANCHES = ("ip", "in")
KIND_LABELS = {"r": "R", "c": "C", "ron": "switch"}

# A basis vector matters when it moves the image by at least this share of the largest move.
# At 10 % the search left out the C and switch vectors of stages 1 and 2, which together
# cost 0.4 dB at typical in range A.
MATTERS = 0.02
ANGLES = 360


@dataclass
class Vector:
    name: str
    kind: str          # r, c, ron or follower
    stage: int         # 0-based; None for a follower
    branch: str
    part: str = ""     # a follower part (FOLLOWER_PARTS)
    parameter: str = ""  # a follower part's vt, beta or l


def element_space():
    vectors = []
    for stage in range(STAGES):
        for branch in BRANCHES:
            for kind, label in KIND_LABELS.items():
                vectors.append(Vector(f"stage {stage + 1} {branch} {label}", kind, stage, branch))
    for branch in BRANCHES:
        for part in FOLLOWER_PARTS:
            for parameter in FOLLOWER_PARAMETERS:
                vectors.append(Vector(f"follower {branch} {part} {parameter}", "follower", None, branch,
                                      part, parameter))
    return vectors


def sigma(params, range_name, vector):
    """Relative one sigma of a filter part in this range; a follower parameter is counted in sigmas."""
    if vector.kind == "follower":
        return 1.0
    values = params.stages[vector.stage][vector.branch]
    return {"r": values.r_sigma, "c": values.c_sigma[range_name], "ron": values.ron_sigma}[vector.kind]


def pattern_deviations(params, range_name, rows, vectors):
    """Deviations for each row of sigmas over the vectors (rows: draws by vectors)."""
    rows = np.atleast_2d(np.asarray(rows, dtype=float))
    deviations = Deviations(rows.shape[0])
    for column, vector in enumerate(vectors):
        step = rows[:, column] * sigma(params, range_name, vector)
        branch = BRANCHES.index(vector.branch)
        if vector.kind == "follower":
            deviations.follower[:, branch, FOLLOWER_PARTS.index(vector.part),
                                FOLLOWER_PARAMETERS.index(vector.parameter)] += step
        else:
            getattr(deviations, vector.kind)[:, vector.stage, branch] += step
    return deviations


# THE SPECIFICATION'S PATTERN
def follower_gm_direction(params, range_name):
    """{(part, parameter): share} of one follower's parameters that lowers its output
    resistance fastest, as a unit vector in sigmas. Moved by 3 along it, the follower's Rout
    drops by 3 sigma of its own spread. The side cell's path is no part of the follower here."""
    follower = params.follower[range_name]
    slopes = {(part, parameter): (follower.parts[part][parameter].rout_up
                                  - follower.parts[part][parameter].rout_down) / (2 * MOVE_SIGMAS)
              for part in FOLLOWER_PARTS if part not in SIDE_PARTS for parameter in FOLLOWER_PARAMETERS}
    spread = math.sqrt(sum(s ** 2 for s in slopes.values()))
    if not spread > 0:
        raise ValueError("the follower's output resistance moves with none of its parameters")
    return {key: -slope / spread for key, slope in slopes.items()}, spread


def spec_patterns_signs():
    """The specification's patterns: (stage 1, followers), the second relative to the first."""
    return list(itertools.product((+1, -1), repeat=2))


def spec_pattern(params, range_name, pattern, vectors):
    """Sigmas over the vectors of one pattern: stage 1's I branches at 3 sigma by its sign in
    R, C and switch, Q branches opposite; the I followers 3 sigma towards more gm by their
    sign (along follower_gm_direction), the Q followers opposite."""
    stage1, followers = pattern
    direction, _ = follower_gm_direction(params, range_name)
    row = np.zeros(len(vectors))
    for column, vector in enumerate(vectors):
        side = 1 if vector.branch in I_BRANCHES else -1
        if vector.kind == "follower":
            row[column] = SIGMAS * side * followers * stage1 * direction.get((vector.part, vector.parameter), 0.0)
        elif vector.stage == 0:
            row[column] = SIGMAS * side * stage1
    return row


def spec_patterns(params, range_name, frequencies=None):
    """IRR (pattern, frequency) of the specification's patterns, in the order of spec_patterns_signs."""
    vectors = element_space()
    frequencies = band(params, range_name) if frequencies is None else np.asarray(frequencies)
    rows = np.array([spec_pattern(params, range_name, p, vectors) for p in spec_patterns_signs()])
    return irr_db(params, range_name, frequencies, pattern_deviations(params, range_name, rows, vectors))


def pattern_label(pattern):
    stage1, followers = pattern
    return f"stage1 {stage1:+d} followers {stage1 * followers:+d}"


# BASIS SEARCH
@dataclass
class SearchResult:
    nominal_db: float
    losses: list           # (loss dB, vector) for every basis vector, worst first
    pattern: np.ndarray    # sigmas over the vectors: +3, -3, or 0 for those that do not matter
    pattern_db: float
    vectors: list

    @property
    def length(self):
        """Distance of the pattern from typical, in sigmas."""
        return float(np.linalg.norm(self.pattern))


def basis_search(params, range_name):
    """Each basis vector alone at 3 sigma, then the worst sign pattern of those that matter."""
    vectors = element_space()
    frequencies = band(params, range_name)
    nominal, image_nominal = irr_and_image(params, range_name, frequencies, Deviations())
    nominal_db = float(nominal.min())

    identity = SIGMAS * np.eye(len(vectors))
    singles = pattern_deviations(params, range_name, identity, vectors)
    single, image_single = irr_and_image(params, range_name, frequencies, singles)
    losses = sorted(((nominal_db - float(single[n].min()), vectors[n]) for n in range(len(vectors))),
                    key=lambda item: -item[0])

    # Image moves of each vector; the worst signs line them up with one phase at some frequency.
    moves = image_single - image_nominal
    largest = np.abs(moves).max(axis=1)
    matters = largest >= MATTERS * largest.max()
    candidates = set()
    for point in range(frequencies.size):
        for angle in np.linspace(0, 2 * np.pi, ANGLES, endpoint=False):
            projection = np.real(moves[:, point] * np.exp(-1j * angle))
            candidates.add(tuple(np.where(matters, np.sign(projection), 0).astype(int)))
    rows = SIGMAS * np.array(sorted(candidates), dtype=float)
    deviations = pattern_deviations(params, range_name, rows, vectors)
    irr, _ = irr_and_image(params, range_name, frequencies, deviations)
    worst = int(np.argmin(irr.min(axis=1)))
    return SearchResult(nominal_db, losses, rows[worst], float(irr[worst].min()), vectors)


def pattern_stages(result):
    """Which parts the worst pattern moves: stage numbers and 'followers'."""
    parts = set()
    for value, vector in zip(result.pattern, result.vectors):
        if value:
            parts.add("followers" if vector.kind == "follower" else f"stage {vector.stage + 1}")
    return sorted(parts)
