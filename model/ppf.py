import math

import numpy as np

from .network import GROUND, Element, MultiPort, Network
from .parameters import BRANCHES, FOLLOWER_PARAMETERS, FOLLOWER_PARTS, STAGES

BOLTZMANN = 1.380649e-23
BAND_POINTS = 33
CHUNK = 50          # draws solved at once, to bound the memory
MOVE_SIGMAS = 3.0   # the followers' parameters are measured at +3 and -3 sigma

# Wanted sequence: I = cos, Q = sin (Q lagging); the image has Q leading.
WANTED = {"ip": 1, "qp": -1j, "in": -1, "qn": 1j}
IMAGE = {"ip": 1, "qp": 1j, "in": -1, "qn": -1j}

# SIDE SELECT
# The pin that feeds each filter input: side = 1 crosses Q, and the wanted channel then
# arrives at the pins with Q leading, so the filter sees the wanted sequence again.
SIDE_ROUTES = {
    0: {"ip": "ip", "in": "in", "qp": "qp", "qn": "qn"},
    1: {"ip": "ip", "in": "in", "qp": "qn", "qn": "qp"},
}
PIN_SEQUENCES = {0: (WANTED, IMAGE), 1: (IMAGE, WANTED)}   # (wanted channel, its image) at the pins


def behind_side(pins, side):
    """The filter inputs' drive from the pins' drive at a side setting."""
    return {branch: pins[pin] for branch, pin in SIDE_ROUTES[side].items()}


class Deviations:
    """Relative deviations of a batch of draws; each follower part's threshold, beta and length
    in sigmas of the part, and the scatter of its fingers about that mean in each finger's own
    sigmas (zero for a part drawn as one instance)."""

    def __init__(self, draws=1):
        self.draws = draws
        self.r = np.zeros((draws, STAGES, len(BRANCHES)))
        self.c = np.zeros((draws, STAGES, len(BRANCHES)))
        self.ron = np.zeros((draws, STAGES, len(BRANCHES)))
        size = len(FOLLOWER_PARAMETERS)
        self.follower = np.zeros((draws, len(BRANCHES), len(FOLLOWER_PARTS), size))
        self.follower_spread = np.zeros((draws, len(BRANCHES), len(FOLLOWER_PARTS), size, size))
        self.c_units = {}    # (stage, branch) -> (draws, units), fixed units first

    ARRAYS = ("r", "c", "ron", "follower", "follower_spread")

    def part(self, start, stop):
        piece = Deviations(0)
        piece.draws = min(stop, self.draws) - start
        for key in self.ARRAYS:
            setattr(piece, key, getattr(self, key)[start:stop])
        piece.c_units = {key: units[start:stop] for key, units in self.c_units.items()}
        return piece

    @classmethod
    def joined(cls, pieces):
        """One batch of the draws of several, in order."""
        batch = cls(0)
        batch.draws = sum(piece.draws for piece in pieces)
        for key in cls.ARRAYS:
            setattr(batch, key, np.concatenate([getattr(piece, key) for piece in pieces]))
        batch.c_units = {key: np.concatenate([piece.c_units[key] for piece in pieces]) for key in pieces[0].c_units}
        return batch


def follower_values(follower, z, spread=None):
    """Output resistance, gain and the change of the output DC level (draws, branch) of followers
    whose parts' parameters move by z sigmas (draws, branch, part, parameter); each move is
    taken on a straight line to its measured 3 sigma point on its own side, and the moves add.
    spread (draws, branch, part, parameter, parameter) adds each part's fingers' scatter. A part
    that the follower does not hold (no side cell) moves nothing."""
    rout = np.full(z.shape[:2], follower.rout)
    gain = np.full(z.shape[:2], follower.gain, dtype=complex)
    level = np.zeros(z.shape[:2])
    for index, part in enumerate(FOLLOWER_PARTS):
        if part not in follower.parts:
            continue
        for column, parameter in enumerate(FOLLOWER_PARAMETERS):
            move, step = follower.parts[part][parameter], z[..., index, column] / MOVE_SIGMAS
            up = step >= 0
            rout = rout + np.where(up, step * (move.rout_up - follower.rout),
                                   -step * (move.rout_down - follower.rout))
            gain = gain + np.where(up, step * (move.gain_up - follower.gain),
                                   -step * (move.gain_down - follower.gain))
            level = level + np.where(up, step * (move.level_up - follower.level),
                                     -step * (move.level_down - follower.level))
        if spread is not None:
            scatter = spread[..., index, :, :]
            second = follower.spread[part]
            rout = rout + np.einsum("...pq,pq->...", scatter, np.array(second.rout)) / 2
            gain = gain + np.einsum("...pq,pq->...", scatter, np.array(second.gain)) / 2
            level = level + np.einsum("...pq,pq->...", scatter, np.array(second.level)) / 2
    return rout, gain, level


def stage_input(stage, branch):
    return f"f_{branch}" if stage == 0 else f"s{stage}_{branch}"


def branch_capacitors(values, deviation, units):
    """(fixed, switched) capacitance of a branch over the draws."""
    fixed = np.zeros(deviation.shape)
    switched = np.zeros(deviation.shape)
    for number, unit in enumerate(values.c_fixed + values.c_switched):
        own = units[:, number] if units is not None else 0.0
        scaled = unit * (1 + deviation + own)
        if number < len(values.c_fixed):
            fixed = fixed + scaled
        else:
            switched = switched + scaled
    return fixed, switched


def branch_elements(tag, source, node, middle, target, values, range_name, r, fixed, switched, ron):
    """One branch: the resistor from its input to its node, the fixed half of its capacitor to the
    next branch's input, and the switched half through the range switch, on or off."""
    elements = [Element(f"{tag} r", source, node, "r", r, noisy=True)]
    if values.r_bulk_c > 0:
        elements.append(Element(f"{tag} r bulk in", source, GROUND, "c", values.r_bulk_c / 2))
        elements.append(Element(f"{tag} r bulk out", node, GROUND, "c", values.r_bulk_c / 2))
    elements.append(Element(f"{tag} c fixed", node, target, "c", fixed))
    elements.append(Element(f"{tag} c switched", middle, target, "c", switched))
    if range_name == "a":
        elements.append(Element(f"{tag} switch", middle, node, "r", ron, noisy=True))
    else:
        if values.off_g > 0:
            elements.append(Element(f"{tag} switch off g", middle, node, "y", values.off_g))
        elements.append(Element(f"{tag} switch off c", middle, node, "c", values.off_c))
    elements.append(Element(f"{tag} keep", middle, node, "r", values.r_keep, noisy=True))
    return elements


def filter_elements(params, range_name, deviations, level=None):
    """The three stages, branch by branch, and the core's own wiring and coupling capacitances.
    level (draws, branch) is the change of each branch's DC level, which its follower sets and
    which moves its switches' Ron."""
    elements = [Element(f"wiring {a} {b}", a, b, "c", value) for a, b, value in params.parasitics]
    level = np.zeros((deviations.draws, len(BRANCHES))) if level is None else level
    for stage, branches in enumerate(params.stages):
        for column, name in enumerate(BRANCHES):
            values = branches[name]
            fixed, switched = branch_capacitors(values, deviations.c[:, stage, column],
                                                deviations.c_units.get((stage, name)))
            elements += branch_elements(
                f"stage {stage + 1} {name}", stage_input(stage, name), f"s{stage + 1}_{name}",
                f"m{stage + 1}_{name}", stage_input(stage, values.to), values, range_name,
                values.r * (1 + deviations.r[:, stage, column]), fixed, switched,
                values.ron * (1 + deviations.ron[:, stage, column] + values.ron_per_level * level[:, column]))
    return elements


def receive_network(params, range_name, deviations):
    """Followers as Thevenin sources into the filter, loaded by the summer's inputs.

    Returns the network, the followers' gains (draws, branch) and the summer's weights.
    """
    rout, gain, level = follower_values(params.follower[range_name], deviations.follower,
                                        deviations.follower_spread)
    summer = params.summer[range_name]
    elements = []
    for column, name in enumerate(BRANCHES):
        elements.append(Element(f"follower {name} rout", f"v_{name}", f"f_{name}", "r", rout[:, column]))
    elements += filter_elements(params, range_name, deviations, level)
    # The summing nodes are no perfect ground, so every input's current depends on all four.
    load = np.array([[summer.load[o][b] for b in BRANCHES] for o in BRANCHES])
    elements.append(MultiPort("summer inputs", [f"s{STAGES}_{name}" for name in BRANCHES],
                              load.real, load.imag / (2 * math.pi * summer.frequency)))
    network = Network(elements, [f"v_{name}" for name in BRANCHES])
    weights = {f"s{STAGES}_{name}": summer.weight[name] for name in BRANCHES}
    return network, gain, weights


def band(params, range_name, points=BAND_POINTS):
    low, _, high = params.ranges[range_name]
    return np.linspace(low, high, points)


def over_band(gain, frequencies, centre):
    """Followers' gains (draws) measured at the range centre, over the band (draws,
    frequencies). Their imaginary part is the phase of the capacitances behind the 1 kohm
    sources (the side path's channel, the follower's gate), which grows with frequency."""
    scale = np.asarray(frequencies, dtype=float) / centre
    return gain.real[:, None] + 1j * gain.imag[:, None] * scale[None, :]


def outputs(params, range_name, frequencies, deviations, sequence):
    """Summer output (draws, frequencies) for the four inputs driven with unit phasors."""
    omega = 2 * math.pi * np.asarray(frequencies, dtype=float)
    centre = params.ranges[range_name][1]
    pieces = []
    for start in range(0, deviations.draws, CHUNK):
        network, gain, weights = receive_network(params, range_name, deviations.part(start, start + CHUNK))
        sources = {f"v_{name}": over_band(gain[:, column], frequencies, centre) * sequence[name]
                   for column, name in enumerate(BRANCHES)}
        voltages = network.solve(omega, sources)
        pieces.append(sum(weight * voltages[..., network.index[net]] for net, weight in weights.items()))
    return np.concatenate(pieces)


def irr_and_image(params, range_name, frequencies, deviations=None, side=0):
    """Image rejection in dB and the image output, each (draws, frequencies)."""
    deviations = deviations or Deviations()
    wanted_pins, image_pins = PIN_SEQUENCES[side]
    wanted = outputs(params, range_name, frequencies, deviations, behind_side(wanted_pins, side))
    image = outputs(params, range_name, frequencies, deviations, behind_side(image_pins, side))
    return 20 * np.log10(np.abs(wanted) / np.abs(image)), image


def irr_db(params, range_name, frequencies, deviations=None, side=0):
    """Image rejection (draws, frequencies) in dB."""
    return irr_and_image(params, range_name, frequencies, deviations, side)[0]


def gain_db(params, range_name, frequencies, deviations=None):
    """Wanted-sequence gain from the differential I input, in dB."""
    deviations = deviations or Deviations()
    wanted = outputs(params, range_name, frequencies, deviations, WANTED)
    return 20 * np.log10(np.abs(wanted) / abs(WANTED["ip"] - WANTED["in"]))


def noise(params, range_name, frequency):
    """Output noise referred to the differential I input, V/rtHz, by contributor group."""
    deviations = Deviations()
    network, gain, weights = receive_network(params, range_name, deviations)
    omega = np.array([2 * math.pi * frequency])
    z, held = network.adjoint(omega, weights)
    four_kt = 4 * BOLTZMANN * params.temperature

    power = {}

    def add(group, value):
        power[group] = power.get(group, 0.0) + float(value)

    for element in network.elements:
        if not element.noisy:
            continue
        transfer = 0
        for net, sign in ((element.a, 1), (element.b, -1)):
            if net in network.index:
                transfer = transfer + sign * z[0, 0, network.index[net]]
        group = element.name.split()[0:2]
        if element.name.endswith(" r"):
            label = f"PPF {group[0]} {group[1]} resistors"
        elif element.name.endswith("switch"):
            label = "PPF switches"
        else:
            label = "keep resistors"
        add(label, four_kt / element.value[0] * abs(transfer) ** 2)

    for column, name in enumerate(BRANCHES):
        through = abs(held[0, 0, network.held.index(f"v_{name}")]) ** 2
        add("followers", params.follower[range_name].noise ** 2 * through)
        add("sources", four_kt * params.source_r * abs(gain[0, column]) ** 2 * through)

    summer = params.summer[range_name]
    pair = abs(summer.weight["ip"] - summer.weight["in"]) / 2
    add("summer", (summer.noise * pair) ** 2)

    wanted = outputs(params, range_name, [frequency], deviations, WANTED)[0, 0]
    referral = abs(wanted) / abs(WANTED["ip"] - WANTED["in"])
    table = {group: math.sqrt(p) / referral for group, p in power.items()}
    table["total"] = math.sqrt(sum(power.values())) / referral
    return table
