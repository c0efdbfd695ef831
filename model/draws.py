"""Mismatch draws about one corner: each resistor, capacitor unit and switch its own draw, and
each finger of each follower part (the side cell's path in front of it included) its own
threshold, beta and length, as the kit draws an extracted follower."""
import numpy as np

from .parameters import BRANCHES, FOLLOWER_PARTS, RANGES
from .ppf import Deviations, band, irr_db

LIMIT_DB = 40.0


def draw(params, count, seed):
    """One set of deviations, used in both ranges, so each draw is one chip."""
    generator = np.random.default_rng(seed)
    deviations = Deviations(count)
    for stage, branches in enumerate(params.stages):
        for column, name in enumerate(BRANCHES):
            values = branches[name]
            deviations.r[:, stage, column] = generator.standard_normal(count) * values.r_sigma
            deviations.ron[:, stage, column] = generator.standard_normal(count) * values.ron_sigma
            units = np.array(values.c_unit_sigma)
            deviations.c_units[(stage, name)] = generator.standard_normal((count, units.size)) * units
    # Each finger in its own sigmas: the part's mean in the part's sigmas is the fingers' mean
    # times the square root of their count, and the scatter about it is kept for the second order.
    spread = params.follower[RANGES[0]].spread
    for index, part in enumerate(FOLLOWER_PARTS):
        if part not in spread:
            continue
        fingers = spread[part].fingers
        drawn = generator.standard_normal((count, len(BRANCHES), fingers, deviations.follower.shape[-1]))
        mean = drawn.mean(axis=2)
        deviations.follower[:, :, index, :] = mean * np.sqrt(fingers)
        about = drawn - mean[:, :, None, :]
        deviations.follower_spread[:, :, index] = np.einsum("dbfp,dbfq->dbpq", about, about)
    return deviations


def band_minimum(params, deviations):
    """{range: lowest IRR over the band of each draw}."""
    return {name: irr_db(params, name, band(params, name), deviations).min(axis=1) for name in RANGES}


def yield_share(minimum, limit=LIMIT_DB):
    """Share of draws, in %, with at least limit dB over both bands."""
    both = np.logical_and.reduce([minimum[name] >= limit for name in RANGES])
    return 100.0 * both.mean()
