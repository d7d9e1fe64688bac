# ------------------------------------------------------------------------------
# network.py    complex nodal matrix, G + sC, solved per frequency
# ------------------------------------------------------------------------------

import math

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


# ---------------------------------------------------------------- poles and zeros
# A pole of the network is an s at which G + sC is singular; a zero of a
# transfer from a current into node a to the voltage at node b is one at
# which the bordered matrix [[G + sC, e_a], [e_b', 0]] is singular. An entry
# with a lag, g/(1 + s tau), is given a state of its own, x (1 + s tau) = v,
# so that both are pencils G + sC of constant matrices.
LARGEST_RAD_S = 2 * np.pi * 1e11
SHIFT_RAD_S = 2 * np.pi * 1.0


def descriptor(circuit):
    """(G, C, names) over the free nodes and one state per lagged entry."""
    free = len(circuit.nodes)
    # entries from driven nodes act on the inputs only, so they are left out
    lagged = [(r, c) for r in range(free) for c in range(free) if circuit.tau[r, c]]
    size = free + len(lagged)
    g = np.zeros((size, size))
    c = np.zeros((size, size))
    g[:free, :free] = circuit.g[:free, :free]
    c[:free, :free] = circuit.c[:free, :free]
    names = list(circuit.nodes)
    for k, (row, column) in enumerate(lagged):
        state = free + k
        g[row, column] = 0.0
        g[row, state] = circuit.g[row, column]
        g[state, state] = 1.0
        g[state, column] = -1.0
        c[state, state] = circuit.tau[row, column]
        names.append(f"lag {circuit.nodes[row]}<{circuit.nodes[column]}")
    return g, c, names


def pencil_roots(g, c):
    """Finite s with det(g + s c) = 0, in rad/s, from a shifted eigenproblem."""
    shifted = g + SHIFT_RAD_S * c
    try:
        values = np.linalg.eigvals(np.linalg.solve(shifted, c))
    except np.linalg.LinAlgError:
        raise ModelError("the pencil is singular at its shift") from None
    roots = []
    for value in values:
        if abs(value) > 1 / LARGEST_RAD_S:
            roots.append(SHIFT_RAD_S - 1 / value)
    return np.array(sorted(roots, key=abs))


def poles(circuit):
    g, c, _ = descriptor(circuit)
    return pencil_roots(g, c)


def zeros(circuit, into, at):
    """Zeros of v(at) per unit current into node `into`."""
    g, c, _ = descriptor(circuit)
    return transfer_zeros(g, c, circuit.index[into], circuit.index[at])


def transfer_zeros(g, c, into, at):
    """Zeros of the transfer from a current into state `into` to state `at` of a pencil."""
    size = len(g)
    bordered_g = np.zeros((size + 1, size + 1))
    bordered_c = np.zeros((size + 1, size + 1))
    bordered_g[:size, :size], bordered_c[:size, :size] = g, c
    bordered_g[into, size] = 1.0
    bordered_g[size, at] = 1.0
    return pencil_roots(bordered_g, bordered_c)


def hertz(roots):
    """(frequency in Hz, Q) of each root; Q is 0.5 for a real root and negative in the right half plane."""
    result = []
    for root in roots:
        if root.imag < 0 and np.any(np.isclose(roots, np.conj(root), rtol=1e-9)):
            continue      # a complex pair is given once
        magnitude = abs(root)
        real = -root.real
        q = magnitude / (2 * real) if real else np.inf
        result.append((magnitude / (2 * np.pi), float(q)))
    return result


DOUBLET_SPREAD = 0.05


def cancel_doublets(poles, zeros, spread=DOUBLET_SPREAD):
    """Poles and zeros, as (Hz, Q), less the pairs that cancel.

    A pole and a zero in the same half plane within `spread` of each other in
    frequency, and both real or both a complex pair of like Q, leave the
    response unchanged outside a narrow band; each such pair is dropped,
    nearest first. Returns (poles, zeros, number of pairs dropped).
    """
    poles, zeros = list(poles), list(zeros)
    candidates = []
    for i, (fp, qp) in enumerate(poles):
        for j, (fz, qz) in enumerate(zeros):
            apart = abs(math.log(fp / fz))
            like = (qp > 0) == (qz > 0) and abs(abs(qp) - abs(qz)) <= max(0.1, 0.2 * abs(qp))
            if like and apart <= math.log(1 + spread):
                candidates.append((apart, i, j))
    used_poles, used_zeros = set(), set()
    for apart, i, j in sorted(candidates):
        if i not in used_poles and j not in used_zeros:
            used_poles.add(i)
            used_zeros.add(j)
    return ([pole for k, pole in enumerate(poles) if k not in used_poles],
            [zero for k, zero in enumerate(zeros) if k not in used_zeros], len(used_poles))
