"""Worst-case patterns: the bench's four, and the basis search of the reference's section
"Worst mismatch combination" (Martinez Perez et al., "Estimation of the mismatch degradation
of image rejection in passive polyphase filters")."""
import itertools
from dataclasses import dataclass

import numpy as np

from .parameters import BRANCHES, FOLLOWER_PARTS, STAGES
from .ppf import Deviations, band, irr_and_image, irr_db

SIGMAS = 3.0
I_BRANCHES = ("ip", "in")

# A basis vector matters when it moves the image by at least this share of the largest move.
# At 10 % the search left out the C and switch vectors of stages 1 and 2, which together
# cost 0.4 dB at typical in range A.
MATTERS = 0.02
ANGLES = 360


@dataclass
class Vector:
    name: str
    kind: str        # r, c, ron or follower
    stage: int       # 0-based; None for a follower
    branch: str
    part: str = ""   # a follower's device or current source


def element_space():
    vectors = []
    for stage in range(STAGES):
        for branch in BRANCHES:
            for kind in ("r", "c", "ron"):
                label = {"r": "R", "c": "C", "ron": "switch"}[kind]
                vectors.append(Vector(f"stage {stage + 1} {branch} {label}", kind, stage, branch))
    for branch in BRANCHES:
        for part in FOLLOWER_PARTS:
            vectors.append(Vector(f"follower {branch} {part}", "follower", None, branch, part))
    return vectors


def three_sigma(params, range_name, vector):
    """The vector's deviation at the kit's 3 sigma; a follower moves by the bench's 3 sigma."""
    if vector.kind == "follower":
        return 1.0
    values = params.stages[vector.stage][vector.branch]
    sigma = {"r": values.r_sigma, "c": values.c_sigma[range_name], "ron": values.ron_sigma}[vector.kind]
    return SIGMAS * sigma


def pattern_deviations(params, range_name, patterns, vectors):
    """Deviations for each row of signs (patterns: rows of -1, 0, +1 over the vectors)."""
    patterns = np.atleast_2d(patterns)
    deviations = Deviations(patterns.shape[0])
    for column, vector in enumerate(vectors):
        step = patterns[:, column] * three_sigma(params, range_name, vector)
        branch = BRANCHES.index(vector.branch)
        if vector.kind == "follower":
            deviations.follower[:, branch, FOLLOWER_PARTS.index(vector.part)] += step
        else:
            getattr(deviations, vector.kind)[:, vector.stage, branch] += step
    return deviations


def bench_patterns_signs():
    """The worst-case bench's patterns: (stage 1, stage 2, followers), the last two relative to stage 1."""
    return list(itertools.product((+1, -1), repeat=3))


def bench_pattern(pattern, vectors):
    """Signs of one bench pattern: a stage's I branches by its sign and Q by the opposite
    (R, C and switch), stage 3 left alone, the I followers by their sign and Q by the opposite."""
    stage1, stage2, followers = pattern
    stage_signs = {0: stage1, 1: stage1 * stage2}
    signs = np.zeros(len(vectors))
    for column, vector in enumerate(vectors):
        side = 1 if vector.branch in I_BRANCHES else -1
        if vector.kind == "follower":
            signs[column] = side * followers * stage1
        elif vector.stage in stage_signs:
            signs[column] = side * stage_signs[vector.stage]
    return signs


def bench_patterns(params, range_name, frequencies=None):
    """IRR (pattern, frequency) of the bench's patterns, in the order of bench_patterns_signs."""
    vectors = element_space()
    frequencies = band(params, range_name) if frequencies is None else np.asarray(frequencies)
    rows = np.array([bench_pattern(pattern, vectors) for pattern in bench_patterns_signs()])
    return irr_db(params, range_name, frequencies, pattern_deviations(params, range_name, rows, vectors))


@dataclass
class SearchResult:
    nominal_db: float
    losses: list           # (loss dB, vector) for every basis vector, worst first
    pattern: np.ndarray    # signs over the vectors; 0 for those that do not matter
    pattern_db: float
    vectors: list


def basis_search(params, range_name):
    """Each basis vector alone at 3 sigma, then the worst sign pattern of those that matter."""
    vectors = element_space()
    frequencies = band(params, range_name)
    nominal, image_nominal = irr_and_image(params, range_name, frequencies, Deviations())
    nominal_db = float(nominal.min())

    identity = np.eye(len(vectors))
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
    rows = np.array(sorted(candidates), dtype=float)
    deviations = pattern_deviations(params, range_name, rows, vectors)
    irr, _ = irr_and_image(params, range_name, frequencies, deviations)
    worst = int(np.argmin(irr.min(axis=1)))
    return SearchResult(nominal_db, losses, rows[worst], float(irr[worst].min()), vectors)


def pattern_stages(result):
    """Which parts the worst pattern moves: stage numbers and 'followers'."""
    parts = set()
    for sign, vector in zip(result.pattern, result.vectors):
        if sign:
            parts.add("followers" if vector.kind == "follower" else f"stage {vector.stage + 1}")
    return sorted(parts)


def pattern_label(pattern):
    stage1, stage2, followers = pattern
    return f"stage1 {stage1:+d} stage2 {stage1 * stage2:+d} followers {stage1 * followers:+d}"
