# ------------------------------------------------------------------------------
# network.py    complex nodal matrix, G + sC, solved per frequency
# ------------------------------------------------------------------------------

import numpy as np

from mystic_rail.model import ModelError

GROUND = "0"


class Network:
    """Nodal admittances Y(s) = G/(1 + s tau) + sC between named nodes.

    Each entry is the current flowing into node `into` per volt at node
    `source`. Nodes listed in `driven` are sources: their voltages are given
    and their rows are never solved.
    """

    def __init__(self, nodes, driven=()):
        self.nodes = list(nodes)
        self.driven = list(driven)
        everything = self.nodes + self.driven
        if len(set(everything)) != len(everything) or GROUND in everything:
            raise ModelError(f"node names must be unique and not '{GROUND}'")
        self.index = {name: k for k, name in enumerate(everything)}
        size = len(everything)
        self.g = np.zeros((size, size))
        self.c = np.zeros((size, size))
        self.tau = np.zeros((size, size))

    def _position(self, name):
        if name == GROUND:
            return None
        try:
            return self.index[name]
        except KeyError:
            raise ModelError(f"unknown node '{name}'") from None

    # ---------------------------------------------------------------- stamps
    def entry(self, into, source, g=0.0, c=0.0, tau=0.0):
        """Add to one entry; tau is the lag of a transconductance whose node lies inside a block."""
        row, column = self._position(into), self._position(source)
        if row is None or column is None:
            return
        if tau and self.g[row, column]:
            raise ModelError(f"entry {into} from {source} is given a lag twice")
        self.g[row, column] += g
        self.c[row, column] += c
        if tau:
            self.tau[row, column] = tau

    def admittance(self, a, b, g=0.0, c=0.0):
        """A conductance g and capacitance c between a and b."""
        self.entry(a, a, g, c)
        self.entry(b, b, g, c)
        self.entry(a, b, -g, -c)
        self.entry(b, a, -g, -c)

    def transconductance(self, into, positive, negative, gm):
        """Current gm (v(positive) - v(negative)) flowing into node `into`."""
        self.entry(into, positive, -gm)
        self.entry(into, negative, gm)

    # ---------------------------------------------------------------- solution
    def matrix(self, frequency):
        s = 2j * np.pi * frequency
        return self.g / (1 + s * self.tau) + s * self.c

    def solve(self, frequency, voltages=None, currents=None, probe=None):
        """Node voltages at each frequency.

        voltages maps driven nodes to their complex voltages, currents maps
        nodes to injected currents. probe = (x, d, vi) adds a voltage source
        v(x) - v(d) = vi, whose branch current from x to d is returned as the
        last column.
        """
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        voltages = voltages or {}
        currents = currents or {}
        free = len(self.nodes)
        source = np.zeros(len(self.driven), dtype=complex)
        for name, value in voltages.items():
            if name not in self.driven:
                raise ModelError(f"'{name}' is not a driven node")
            source[self.driven.index(name)] = value
        injected = np.zeros(free, dtype=complex)
        for name, value in currents.items():
            position = self._position(name)
            if position is None or position >= free:
                raise ModelError(f"current injected into '{name}', which is not a free node")
            injected[position] += value
        size = free + (1 if probe else 0)

        results = []
        for f in frequency:
            full = self.matrix(f)
            system = np.zeros((size, size), dtype=complex)
            system[:free, :free] = full[:free, :free]
            right = np.zeros(size, dtype=complex)
            right[:free] = injected - full[:free, free:] @ source
            if probe:
                x, d, vi = probe
                x, d = self._position(x), self._position(d)
                system[x, free] += 1
                system[d, free] -= 1
                system[free, x] += 1
                system[free, d] -= 1
                right[free] = vi
            try:
                results.append(np.linalg.solve(system, right))
            except np.linalg.LinAlgError:
                raise ModelError(f"nodal matrix is singular at {f:g} Hz") from None
        return np.array(results)

    def voltage(self, frequency, node, **arguments):
        return self.solve(frequency, **arguments)[:, self._position(node)]
