import numpy as np

GROUND = "0"


class Element:
    """A two-terminal admittance between nets a and b, batched over draws.

    kind "r" holds ohms, "c" farads and "y" a complex admittance fixed over the band.
    """

    def __init__(self, name, a, b, kind, value, noisy=False):
        if kind not in ("r", "c", "y"):
            raise ValueError(f"{name}: unknown element kind {kind!r}")
        self.name, self.a, self.b, self.kind = name, a, b, kind
        self.value = np.atleast_1d(np.asarray(value, dtype=complex if kind == "y" else float))
        self.noisy = noisy

    def admittance(self, omega):
        """(draws, frequencies) admittance."""
        value = self.value[:, None]
        if self.kind == "r":
            return np.broadcast_to(1.0 / value, (value.shape[0], omega.size)).astype(complex)
        if self.kind == "c":
            return 1j * omega[None, :] * value
        return np.broadcast_to(value, (value.shape[0], omega.size)).astype(complex)


class MultiPort:
    """Admittances between several nets, Y[i][j] = G[i][j] + j omega C[i][j]: the current
    into net i per volt on net j. Noiseless."""

    def __init__(self, name, nets, conductance, capacitance):
        self.name, self.nets = name, list(nets)
        self.conductance = np.asarray(conductance, dtype=float)
        self.capacitance = np.asarray(capacitance, dtype=float)
        self.noisy = False


class Network:
    """Nodal equations Y V = I of a linear network with some nets held by voltage sources."""

    def __init__(self, elements, held):
        self.elements = list(elements)
        self.held = list(held)
        nets = []
        for element in self.elements:
            for net in getattr(element, "nets", None) or (element.a, element.b):
                if net != GROUND and net not in self.held and net not in nets:
                    nets.append(net)
        self.nets = nets
        self.index = {net: n for n, net in enumerate(nets)}
        self.draws = max(e.value.shape[0] for e in self.elements if isinstance(e, Element))

    def matrices(self, omega):
        """Y between free nets and Y from held nets to free nets, (draws, frequencies, ...)."""
        shape = (self.draws, omega.size)
        free = np.zeros(shape + (len(self.nets), len(self.nets)), dtype=complex)
        held = np.zeros(shape + (len(self.nets), len(self.held)), dtype=complex)
        for element in self.elements:
            if isinstance(element, MultiPort):
                for i, row in enumerate(element.nets):
                    for j, column in enumerate(element.nets):
                        y = element.conductance[i, j] + 1j * omega * element.capacitance[i, j]
                        free[..., self.index[row], self.index[column]] += y
                continue
            y = np.broadcast_to(element.admittance(omega), shape)
            ends = [(element.a, element.b), (element.b, element.a)]
            for net, other in ends:
                if net not in self.index:
                    continue
                row = self.index[net]
                free[..., row, row] += y
                if other in self.index:
                    free[..., row, self.index[other]] -= y
                elif other in self.held:
                    held[..., row, self.held.index(other)] -= y
        return free, held

    def solve(self, omega, sources):
        """Free-net voltages for the held-net voltages sources[net], each (draws, frequencies)."""
        free, held = self.matrices(omega)
        drive = np.stack([np.broadcast_to(sources[net], (self.draws, omega.size)) for net in self.held], axis=-1)
        current = -np.einsum("dfnh,dfh->dfn", held, drive)
        return np.linalg.solve(free, current[..., None])[..., 0]

    def adjoint(self, omega, weights):
        """Transfers to the output sum(weights[net] V(net)).

        Returns (z, held): z[..., n] is the output per ampere pushed into free net n, and
        held[..., h] the output per volt on held net h.
        """
        free, held = self.matrices(omega)
        vector = np.zeros((self.draws, omega.size, len(self.nets)), dtype=complex)
        for net, weight in weights.items():
            vector[..., self.index[net]] += weight
        z = np.linalg.solve(np.swapaxes(free, -1, -2), vector[..., None])[..., 0]
        return z, -np.einsum("dfnh,dfn->dfh", held, z)
