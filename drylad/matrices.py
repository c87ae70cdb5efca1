"""Nodal matrices of a ladder, J = (G + s C + Gamma / s) V"""

from dataclasses import dataclass

import numpy as np


class MatrixError(ValueError):
    pass


@dataclass
class Matrices:
    names: list
    J: np.ndarray
    G: np.ndarray
    C: np.ndarray
    Gamma: np.ndarray
    output: int
    output_scale: float = 1.0

    @property
    def representation(self):
        return "VI" if any(name.startswith("I") for name in self.names) else "V"

    def transfer(self, s):
        """Output over input at each complex frequency (normalised)."""
        s = np.atleast_1d(np.asarray(s, dtype=complex))
        out = np.empty(len(s), dtype=complex)
        for index, value in enumerate(s):
            system = self.G + value * self.C + self.Gamma / value
            out[index] = np.linalg.solve(system, self.J)[self.output]
        return out * self.output_scale

    def nodes(self, s):
        """Every variable over input, each column one frequency."""
        s = np.atleast_1d(np.asarray(s, dtype=complex))
        columns = [np.linalg.solve(self.G + v * self.C + self.Gamma / v, self.J) for v in s]
        return np.array(columns).T

    def as_dict(self):
        return {"representation": self.representation, "names": self.names,
                "J": self.J.tolist(), "G": self.G.tolist(), "C": self.C.tolist(),
                "Gamma": self.Gamma.tolist(), "output": self.names[self.output],
                "output_scale": self.output_scale}


def from_network(branches, output_node, source_node=1, exact=False):
    """Stamp the branches; a series LC branch adds a current variable (VI representation).

    With exact the matrices are sympy matrices, each element value taken as the exact
    rational of its float, so nothing is rounded.
    """
    nodes = sorted({n for _, a, b, _ in branches for n in (a, b) if n})
    for role, node in (("output", output_node), ("source", source_node)):
        if node not in nodes:
            raise MatrixError(f"{role} node {node!r} is not a node of the network")
    names = [f"V{n}" for n in nodes]
    series = [(a, b) for kind, a, b, _ in branches if kind == "LC"]
    names += [f"I{a}{b}" for a, b in series]
    index = {n: i for i, n in enumerate(nodes)}
    size = len(names)
    if exact:
        import sympy

        def number(value):
            return sympy.Rational(float(value))
        G, C, Gamma = (sympy.zeros(size, size) for _ in range(3))
        J = sympy.zeros(size, 1)
        output_scale = sympy.Integer(1)
    else:
        def number(value):
            return value
        G, C, Gamma = (np.zeros((size, size)) for _ in range(3))
        J = np.zeros(size)
        output_scale = 1.0

    def stamp(matrix, a, b, value):
        for node, sign in ((a, 1), (b, -1)):
            if not node:
                continue
            matrix[index[node], index[node]] += value
            other = b if node == a else a
            if other:
                matrix[index[node], index[other]] -= value

    current = len(nodes)
    for kind, a, b, value in branches:
        if kind == "R":
            stamp(G, a, b, 1 / number(value))
        elif kind == "C":
            stamp(C, a, b, number(value))
        elif kind == "L":
            stamp(Gamma, a, b, 1 / number(value))
        elif kind == "LC":
            inductance, capacitance = value
            # V_ab = R I (L s + 1/(C s)) with R = 1
            for node, sign in ((a, 1), (b, -1)):
                if node:
                    G[index[node], current] += sign
                    G[current, index[node]] -= sign
            C[current, current] += number(inductance)
            Gamma[current, current] += 1 / number(capacitance)
            current += 1
        else:
            raise MatrixError(f"unknown branch kind {kind!r}")
    J[index[source_node]] = 1
    return Matrices(names, J, G, C, Gamma, index[output_node], output_scale)


def scale(matrices, factors):
    """Congruence V = T V' with T diagonal, which keeps C = Gamma when it holds."""
    factors = np.asarray(factors, dtype=float)
    if np.any(factors <= 0):
        raise MatrixError("node scale factors must be positive")
    T = np.diag(factors)
    return Matrices(matrices.names, T @ matrices.J, T @ matrices.G @ T, T @ matrices.C @ T,
                    T @ matrices.Gamma @ T, matrices.output,
                    matrices.output_scale * factors[matrices.output])


def peak_gains(matrices, fraction, points=2001):
    """Peak gain of every variable over 0.5 to 2 times the band edges (normalised)."""
    omega = np.geomspace(1 - 3 * fraction, 1 + 3 * fraction, points)
    return np.max(np.abs(matrices.nodes(1j * omega)), axis=1)


def equalise(matrices, fraction, level=1.0):
    """Scale every variable to the output's peak gain times level."""
    peaks = peak_gains(matrices, fraction)
    target = peaks[matrices.output] * matrices.output_scale * level
    return scale(matrices, peaks / target)
