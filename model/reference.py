"""Closed forms of one open-circuit stage with opposite deviation x on its I and Q branches.

Typed in from Martinez Perez et al., "Estimation of the mismatch degradation of image
rejection in passive polyphase filters", section "Mismatch analysis". b is the frequency
normalised to the stage's zero, 1 / (2 pi R C). The text copy of the paper prints the peak's
denominator as 1 + sqrt(1 - x^2); putting b_max into the phase form gives 1 - sqrt(1 - x^2),
which is what the approximation 4 / x^2 needs.
"""
import math


def amplitude_ratio(b, x):
    """I over Q amplitude."""
    return math.sqrt((1 + b ** 2 * (1 - x) ** 2) / (1 + b ** 2 * (1 + x) ** 2)) / (b * (1 - x))


def phase_cosine(b, x):
    """Cosine of the departure from quadrature."""
    return (1 + b ** 2 * (1 - x ** 2)) / math.sqrt((1 + b ** 2 * (1 - x) ** 2) * (1 + b ** 2 * (1 + x) ** 2))


def irr_amplitude(b, x):
    """IRR_ABAL, the image rejection that the amplitude error alone leaves (power ratio)."""
    ratio = amplitude_ratio(b, x)
    return ((1 + ratio) / (1 - ratio)) ** 2


def irr_phase(b, x):
    """IRR_dtheta, the image rejection that the phase error alone leaves (power ratio)."""
    cosine = phase_cosine(b, x)
    return (1 + cosine) / (1 - cosine)


def irr_both(b, x):
    """Both errors together, by the usual relation (1 + 2 A cos e + A^2) / (1 - 2 A cos e + A^2)."""
    ratio, cosine = amplitude_ratio(b, x), phase_cosine(b, x)
    return (1 + 2 * ratio * cosine + ratio ** 2) / (1 - 2 * ratio * cosine + ratio ** 2)


def b_max(x):
    """The pole of IRR_ABAL, where the peak lies."""
    return 1 / math.sqrt(1 - x ** 2)


def irr_peak(x):
    root = math.sqrt(1 - x ** 2)
    return (1 + root) / (1 - root)


def db(power_ratio):
    return 10 * math.log10(power_ratio)
