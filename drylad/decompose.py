"""Decompositions of J = (G + s C + Gamma / s) V into first-order sections

Every decomposition works on numpy arrays or on sympy matrices of exact rationals.
Rows are normalised to g = 1 and, for Left Inverse type 2, to w0 = 1.
"""

from dataclasses import dataclass

import numpy as np

NAMES = ("topological", "left_direct", "left_inverse_1", "left_inverse_2",
         "right_inverse", "right_direct")


class DecompositionError(ValueError):
    pass


@dataclass
class Sections:
    """Row i: s cint_i w_i = sum_j gm_ij w_j + s sum_j coupling_ij w_j + gin_i u + s cin_i u."""
    decomposition: str
    names: list
    cint: list
    gm: object
    coupling: object
    gin: object
    cin: object
    output: int
    output_scale: object = 1

    def rows(self):
        out = []
        for i, name in enumerate(self.names):
            terms = {self.names[j]: _number(self.gm[i, j])
                     for j in range(len(self.names)) if self.gm[i, j] != 0}
            caps = {self.names[j]: _number(self.coupling[i, j])
                    for j in range(len(self.names)) if self.coupling[i, j] != 0}
            if self.gin[i, 0] != 0:
                terms["in"] = _number(self.gin[i, 0])
            if self.cin[i, 0] != 0:
                caps["in"] = _number(self.cin[i, 0])
            out.append({"node": name, "integrating": _number(self.cint[i]),
                        "transconductance": terms, "capacitive": caps})
        return out

    def as_dict(self):
        return {"decomposition": self.decomposition, "output": self.names[self.output],
                "output_scale": _number(self.output_scale), "sections": self.rows()}

    def nodes(self, s):
        """Numeric value of every section output over input, one row per complex frequency."""
        cint = np.diag(np.array([float(c) for c in self.cint]))
        gm = _float(self.gm)
        coupling = _float(self.coupling)
        gin = _float(self.gin).ravel()
        cin = _float(self.cin).ravel()
        s = np.atleast_1d(np.asarray(s, dtype=complex))
        return np.array([np.linalg.solve(value * (cint - coupling) - gm, gin + value * cin)
                         for value in s])

    def transfer(self, s):
        """Numeric output over input of the sections at each complex frequency."""
        return self.nodes(s)[:, self.output] * float(self.output_scale)


def _number(value):
    try:
        return float(value)
    except TypeError:
        return str(value)


def _float(matrix):
    return np.array(matrix.tolist() if hasattr(matrix, "tolist") else matrix, dtype=float)


def _symbolic(matrix):
    return not isinstance(matrix, np.ndarray)


def _ops(matrix):
    if _symbolic(matrix):
        import sympy

        def inverse(m):
            if m.det() == 0:
                raise DecompositionError("Gamma is singular")
            return m.inv()
        return sympy.zeros, sympy.eye, inverse
    def inverse(m):
        if abs(np.linalg.det(m)) < 1e-12 * max(1.0, np.max(np.abs(m))) ** len(m):
            raise DecompositionError("Gamma is singular")
        return np.linalg.inv(m)
    return (lambda n, k=None: np.zeros((n, n if k is None else k))), np.eye, inverse


def _split(matrix, zeros):
    """Diagonal as integrating capacitors, the rest as coupling with the sign moved across."""
    n = matrix.shape[0]
    diagonal = [matrix[i, i] for i in range(n)]
    coupling = zeros(n, n)
    for i in range(n):
        for j in range(n):
            if i != j:
                coupling[i, j] = -matrix[i, j]
    return diagonal, coupling


def _is_diagonal(matrix):
    n = matrix.shape[0]
    return all(matrix[i, j] == 0 or (not _symbolic(matrix) and abs(matrix[i, j]) < 1e-12)
               for i in range(n) for j in range(n) if i != j)


def _column(vector, zeros):
    n = len(vector)
    out = zeros(n, 1)
    for i in range(n):
        out[i, 0] = vector[i]
    return out


def _assemble(name, names, n, m, zeros, parts):
    """Stack V rows (n) and X rows (m) into one set of sections."""
    size = n + m
    gm, coupling = zeros(size, size), zeros(size, size)
    gin, cin = zeros(size, 1), zeros(size, 1)
    cint = [0] * size
    for (row0, col0), block in parts["gm"].items():
        _put(gm, block, row0, col0)
    for (row0, col0), block in parts["coupling"].items():
        _put(coupling, block, row0, col0)
    for row0, block in parts.get("gin", {}).items():
        _put(gin, block, row0, 0)
    for row0, block in parts.get("cin", {}).items():
        _put(cin, block, row0, 0)
    for row0, values in parts["cint"].items():
        for k, value in enumerate(values):
            cint[row0 + k] = value
    if not _symbolic(gm):
        _clean(gm, coupling, gin, cin)
    return Sections(name, names, cint, gm, coupling, gin, cin, parts["output"],
                    parts.get("output_scale", 1))


def _clean(*arrays):
    """Zero the rounding left where exact arithmetic gives zero."""
    size = max(float(np.max(np.abs(a))) for a in arrays)
    for array in arrays:
        array[np.abs(array) < 1e-12 * size] = 0.0


def _put(target, block, row0, col0):
    rows, cols = block.shape
    for i in range(rows):
        for j in range(cols):
            if block[i, j] != 0:
                target[row0 + i, col0 + j] += block[i, j]


def _x_names(matrices, count=None):
    count = len(matrices.names) if count is None else count
    return [f"X{k + 1}" for k in range(count)]


def _unpack(matrices):
    J, G, C, Gamma = matrices.J, matrices.G, matrices.C, matrices.Gamma
    zeros, eye, inverse = _ops(G)
    n = G.shape[0]
    return J, G, C, Gamma, zeros, eye, inverse, n


def topological(matrices, g=1):
    """X = (s g)^-1 D A^T V with Gamma = A D A^T; C V = s^-1 (J - G V - g A X)."""
    J, G, C, Gamma, zeros, eye, inverse, n = _unpack(matrices)
    incidence, conductances = incidence_of(Gamma)
    m = len(conductances)
    A = zeros(n, m)
    for k, (a, b) in enumerate(incidence):
        A[a, k] = 1
        if b is not None:
            A[b, k] = -1
    cint_v, coupling_v = _split(C, zeros)
    parts = {
        "cint": {0: cint_v, n: [g / d for d in conductances]},
        "gm": {(0, 0): -G, (0, n): -g * A, (n, 0): A.T},
        "coupling": {(0, 0): coupling_v},
        "gin": {0: _column(J, zeros)},
        "output": matrices.output, "output_scale": matrices.output_scale,
    }
    names = list(matrices.names) + [f"X{k + 1}" for k in range(m)]
    return _assemble("topological", names, n, m, zeros, parts)


def incidence_of(Gamma):
    """Branches (a, b or None for ground) and their 1/L with Gamma = A D A^T, D > 0."""
    n = Gamma.shape[0]
    branches, conductances = [], []
    tolerance = 0 if _symbolic(Gamma) else 1e-12 * max(1.0, float(np.max(np.abs(_float(Gamma)))))
    for a in range(n):
        for b in range(a + 1, n):
            value = -Gamma[a, b]
            if abs(Gamma[a, b] - Gamma[b, a]) > tolerance:
                raise DecompositionError("Gamma is not symmetric, so it is not A D A^T")
            if abs(value) <= tolerance:
                continue
            if value < 0:
                raise DecompositionError(f"Gamma[{a},{b}] is positive, so it is not A D A^T with D > 0")
            branches.append((a, b))
            conductances.append(value)
    for a in range(n):
        value = sum(Gamma[a, b] for b in range(n))
        if abs(value) <= tolerance:
            continue
        if value < 0:
            raise DecompositionError(f"row {a} of Gamma sums below zero, so it is not A D A^T with D > 0")
        branches.append((a, None))
        conductances.append(value)
    return branches, conductances


def left_direct(matrices, g=1):
    """g X = s C V; s g X = -Gamma V - s G V + s J, with Gamma diagonal."""
    J, G, C, Gamma, zeros, eye, inverse, n = _unpack(matrices)
    if not _is_diagonal(Gamma):
        raise DecompositionError("Left Direct needs a diagonal Gamma")
    cint_v, coupling_v = _split(C, zeros)
    gamma = [Gamma[i, i] for i in range(n)]
    if any(value == 0 for value in gamma):
        raise DecompositionError("Left Direct needs every diagonal element of Gamma non-zero")
    scale = zeros(n, n)
    for i in range(n):
        scale[i, i] = 1 / gamma[i]
    parts = {
        "cint": {0: cint_v, n: [g / value for value in gamma]},
        "gm": {(0, n): g * eye(n), (n, 0): -eye(n)},
        "coupling": {(0, 0): coupling_v, (n, 0): -(scale @ G)},
        "cin": {n: scale @ _column(J, zeros)},
        "output": matrices.output, "output_scale": matrices.output_scale,
    }
    return _assemble("left_direct", list(matrices.names) + _x_names(matrices), n, n, zeros, parts)


def left_inverse(matrices, kind, g=1):
    """C = Cl Cr, alpha X = s Cr V; alpha Gamma^-1 Cl X = Gamma^-1 J - Gamma^-1 G V - V / s."""
    J, G, C, Gamma, zeros, eye, inverse, n = _unpack(matrices)
    inverse_gamma = inverse(Gamma)
    if kind == 1:
        left, right, alpha = eye(n), C, g
    elif kind == 2:
        left, right, alpha = C, eye(n), 1
    else:
        raise DecompositionError(f"unknown Left Inverse type {kind}")
    cint_x, coupling_x = _split(alpha * (inverse_gamma @ left), zeros)
    cint_v, coupling_v = _split(right, zeros)
    parts = {
        "cint": {0: cint_v, n: cint_x},
        "gm": {(0, n): alpha * eye(n), (n, 0): -eye(n)},
        "coupling": {(0, 0): coupling_v, (n, n): coupling_x, (n, 0): -(inverse_gamma @ G)},
        "cin": {n: inverse_gamma @ _column(J, zeros)},
        "output": matrices.output, "output_scale": matrices.output_scale,
    }
    return _assemble(f"left_inverse_{kind}", list(matrices.names) + _x_names(matrices),
                     n, n, zeros, parts)


def right_inverse(matrices, g=1):
    """g X = s^-1 Gamma V; g Gamma^-1 X = s^-1 V and C V = s^-1 (J - G V - g X)."""
    J, G, C, Gamma, zeros, eye, inverse, n = _unpack(matrices)
    inverse_gamma = inverse(Gamma)
    cint_x, coupling_x = _split(g * inverse_gamma, zeros)
    cint_v, coupling_v = _split(C, zeros)
    parts = {
        "cint": {0: cint_v, n: cint_x},
        "gm": {(0, 0): -G, (0, n): -g * eye(n), (n, 0): eye(n)},
        "coupling": {(0, 0): coupling_v, (n, n): coupling_x},
        "gin": {0: _column(J, zeros)},
        "output": matrices.output, "output_scale": matrices.output_scale,
    }
    return _assemble("right_inverse", list(matrices.names) + _x_names(matrices), n, n, zeros, parts)


def right_direct(matrices, g=1):
    """g X = s^-1 Gamma V and C V = s^-1 (J - G V - g X), with equal magnitudes on each row of Gamma."""
    J, G, C, Gamma, zeros, eye, inverse, n = _unpack(matrices)
    rows = []
    for i in range(n):
        values = [Gamma[i, j] for j in range(n) if Gamma[i, j] != 0]
        if not values:
            raise DecompositionError(f"row {i} of Gamma is empty")
        size = abs(values[0])
        if any(abs(abs(v) - size) > (0 if _symbolic(Gamma) else 1e-9 * float(size)) for v in values):
            raise DecompositionError(
                f"Right Direct needs equal magnitudes on each row of Gamma, row {i} differs")
        rows.append(size)
    scale = zeros(n, n)
    for i in range(n):
        scale[i, i] = 1 / rows[i]
    cint_v, coupling_v = _split(C, zeros)
    parts = {
        "cint": {0: cint_v, n: [g / size for size in rows]},
        "gm": {(0, 0): -G, (0, n): -g * eye(n), (n, 0): scale @ Gamma},
        "coupling": {(0, 0): coupling_v},
        "gin": {0: _column(J, zeros)},
        "output": matrices.output, "output_scale": matrices.output_scale,
    }
    return _assemble("right_direct", list(matrices.names) + _x_names(matrices), n, n, zeros, parts)


def decompose(matrices, name, g=1):
    if name == "topological":
        return topological(matrices, g)
    if name == "left_direct":
        return left_direct(matrices, g)
    if name == "left_inverse_1":
        return left_inverse(matrices, 1, g)
    if name == "left_inverse_2":
        return left_inverse(matrices, 2, g)
    if name == "right_inverse":
        return right_inverse(matrices, g)
    if name == "right_direct":
        return right_direct(matrices, g)
    raise DecompositionError(f"unknown decomposition {name!r}")
