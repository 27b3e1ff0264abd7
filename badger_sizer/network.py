import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
GROUND = "0"
INPUT = "in"    # the ideal input source, 1 V


class NetworkError(Exception):
    pass


def kelvin(celsius):
    return celsius + 273.15


@dataclass(frozen=True)
class _Element:
    kind: str       # "c", "g" or "gm"
    a: str          # capacitor and conductance: the two ends; gm: the output node
    b: str          # gm: the control node
    value: object   # float or array over the batch
    pole_hz: object = None


class Network:
    """Linear nodal network of a half circuit, solved in the frequency domain.

    Element values may be arrays of one shape, which are solved together as a batch.
    """

    def __init__(self, nodes):
        self.nodes = list(nodes)
        if len(set(self.nodes)) != len(self.nodes) or {GROUND, INPUT} & set(self.nodes):
            raise NetworkError(f"node names must be unique and not {GROUND} or {INPUT}")
        self.index = {name: number for number, name in enumerate(self.nodes)}
        self.elements = []
        self.noise = []     # (name, node, noise conductance): current PSD 4kT * value

    def _known(self, *names):
        for name in names:
            if name not in self.index and name not in (GROUND, INPUT):
                raise NetworkError(f"unknown node {name}")

    def capacitor(self, a, b, value):
        self._known(a, b)
        self.elements.append(_Element("c", a, b, value))

    def conductance(self, a, b, value):
        self._known(a, b)
        self.elements.append(_Element("g", a, b, value))

    def vccs(self, out, control, gm, pole_hz=None):
        """Current gm / (1 + s / wp) * v(control) into node out."""
        self._known(out, control)
        if out in (GROUND, INPUT):
            raise NetworkError(f"a transconductor cannot drive {out}")
        self.elements.append(_Element("gm", out, control, gm, pole_hz))

    def noise_current(self, name, node, conductance):
        self._known(node)
        self.noise.append((name, node, conductance))

    def transconductor(self, name, out, control, gm, sign=1, a0=None, pole_hz=None, noise_factor=None):
        """A transconductor with its output conductance gm / a0 and its noise 4kT gamma gm at the output."""
        self.vccs(out, control, sign * np.asarray(gm, dtype=float), pole_hz)
        if a0 is not None:
            self.conductance(out, GROUND, np.asarray(gm, dtype=float) / a0)
        if noise_factor is not None:
            self.noise_current(name, out, noise_factor * np.asarray(gm, dtype=float))

    def solve(self, freq):
        """Solve at the frequencies freq, whose last axis is frequency and whose others join the batch."""
        freq = np.atleast_1d(np.asarray(freq, dtype=float))
        values = [np.asarray(element.value, dtype=float) for element in self.elements]
        values += [np.asarray(element.pole_hz, dtype=float) for element in self.elements
                   if element.pole_hz is not None]
        values += [np.asarray(value, dtype=float) for _, _, value in self.noise]
        batch = np.broadcast_shapes(freq.shape[:-1], *(value.shape for value in values))
        size = len(self.nodes)
        s = 2j * math.pi * freq
        # node-major layout: the elimination then works on contiguous rows
        system = np.zeros((size, size + 1) + batch + freq.shape[-1:], dtype=complex)

        def admittance(element):
            value = np.asarray(element.value, dtype=float)[..., None]
            if element.kind == "c":
                return value * s
            if element.kind == "g":
                return value * np.ones_like(s)
            if element.pole_hz is None:
                return value * np.ones_like(s)
            pole = np.asarray(element.pole_hz, dtype=float)[..., None]
            return value / (1 + s / (2 * math.pi * pole))

        def stamp(row, column, value):
            if row in (GROUND, INPUT) or column == GROUND:
                return
            if column == INPUT:
                system[self.index[row], size] -= value
            else:
                system[self.index[row], self.index[column]] += value

        for element in self.elements:
            value = admittance(element)
            if element.kind == "gm":
                # the current into the output node leaves it as -gm v(control)
                stamp(element.a, element.b, -value)
            else:
                stamp(element.a, element.a, value)
                stamp(element.a, element.b, -value)
                stamp(element.b, element.b, value)
                stamp(element.b, element.a, -value)

        matrix = system[:, :size].copy()
        voltages = _solve(system)
        return Solution(self, freq, matrix, voltages)


def _solve(system):
    """Gaussian elimination with partial pivoting on (n, n + 1, ...) arrays, overwritten.

    Much faster than numpy.linalg for the millions of small systems that the synthesis solves.
    """
    size = system.shape[0]
    scale = np.abs(system[:, :size]).max(axis=(0, 1))
    for column in range(size):
        pivot = column + np.argmax(np.abs(system[column:, column]), axis=0)
        for row in range(column + 1, size):
            swap = pivot == row
            if np.any(swap):
                upper = system[column].copy()
                system[column] = np.where(swap, system[row], system[column])
                system[row] = np.where(swap, upper, system[row])
        if np.any(np.abs(system[column, column]) <= 1e-14 * scale):
            raise NetworkError("singular network: a node has no path to ground, or the network has "
                               "a pole on the frequency axis")
        for row in range(column + 1, size):
            factor = system[row, column] / system[column, column]
            system[row, column:] -= factor * system[column, column:]
    solution = np.empty((size,) + system.shape[2:], dtype=complex)
    for row in reversed(range(size)):
        known = system[row, size] - sum(system[row, later] * solution[later] for later in range(row + 1, size))
        solution[row] = known / system[row, row]
    return solution


class Solution:
    def __init__(self, network, freq, matrix, voltages):
        self.network = network
        self.freq = freq
        self.matrix = matrix
        self.voltages = voltages
        self._rows = {}

    def _row(self, node):
        """Transimpedances from a current injected at every node to node, one solve of the transpose."""
        if node not in self._rows:
            size = len(self.network.nodes)
            system = np.zeros((size, size + 1) + self.matrix.shape[2:], dtype=complex)
            system[:, :size] = np.swapaxes(self.matrix, 0, 1)
            system[self._number(node), size] = 1
            self._rows[node] = _solve(system)
        return self._rows[node]

    def _number(self, node):
        if node not in self.network.index:
            raise NetworkError(f"unknown node {node}")
        return self.network.index[node]

    def response(self, node):
        """Complex voltage at node for 1 V at the input."""
        return self.voltages[self._number(node)]

    def noise_contributions(self, node, temp_c):
        """Output noise PSD at node from each noise source, V2/Hz."""
        row = self._row(node)
        four_kt = 4 * BOLTZMANN * kelvin(temp_c)
        found = {}
        for name, source, conductance in self.network.noise:
            if source == GROUND:
                continue
            gain = np.abs(row[self.network.index[source]]) ** 2
            psd = four_kt * np.asarray(conductance, dtype=float)[..., None] * gain
            found[name] = found.get(name, 0) + psd
        return found

    def output_noise(self, node, temp_c):
        contributions = self.noise_contributions(node, temp_c)
        if not contributions:
            raise NetworkError("the network has no noise source")
        return sum(contributions.values())

    def input_noise(self, node, temp_c):
        """Input-referred noise PSD of the half circuit, V2/Hz."""
        return self.output_noise(node, temp_c) / np.abs(self.response(node)) ** 2
