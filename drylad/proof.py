"""Symbolic proof of the decompositions"""

import sympy
from sympy.polys.matrices import DomainMatrix
from sympy.polys.matrices.exceptions import DMNonInvertibleMatrixError

from . import decompose as decomposition
from . import matrices as nodal

s = sympy.Symbol("s")
FUNCTIONS = sympy.QQ.frac_field(s)


class ProofError(ValueError):
    pass


def exact_matrices(branches, output_node, source_node=1):
    return nodal.from_network(branches, output_node, source_node, exact=True)


def exact_scale(matrices, factors):
    """Congruence V = T V' with T diagonal, in exact rationals."""
    factors = [_rational(value, "scale factor") for value in factors]
    if len(factors) != len(matrices.names):
        raise ProofError(f"{len(factors)} scale factors for {len(matrices.names)} variables")
    if any(value <= 0 for value in factors):
        raise ProofError("node scale factors must be positive")
    T = sympy.diag(*factors)
    return nodal.Matrices(list(matrices.names), T * matrices.J, T * matrices.G * T,
                          T * matrices.C * T, T * matrices.Gamma * T, matrices.output,
                          matrices.output_scale * factors[matrices.output])


def prototype_transfer(matrices):
    """output_scale e_out^T (G + s C + Gamma / s)^-1 J as a rational function of s."""
    _check_exact(matrices)

    # Multiply through by s so the system is polynomial
    system = s * matrices.G + s ** 2 * matrices.C + matrices.Gamma
    solution = _solve(system, s * matrices.J, "prototype")
    return sympy.cancel(matrices.output_scale * solution[matrices.output])


def sections_transfer(sections):
    """Output of the sections, w = (s (cint - coupling) - gm)^-1 (gin + s cin)."""
    # Check every part is exact and sized to the sections
    size = len(sections.names)
    parts = {"gm": sections.gm, "coupling": sections.coupling,
             "gin": sections.gin, "cin": sections.cin}
    for label, matrix in parts.items():
        if not isinstance(matrix, sympy.MatrixBase):
            raise ProofError(f"{sections.decomposition}: {label} is not a sympy matrix")
        columns = size if label in ("gm", "coupling") else 1
        if matrix.shape != (size, columns):
            raise ProofError(f"{sections.decomposition}: {label} is {matrix.shape[0]} by "
                             f"{matrix.shape[1]}, expected {size} by {columns}")
        for value in matrix:
            _rational(value, f"{sections.decomposition} {label} entry")
    if len(sections.cint) != size:
        raise ProofError(f"{sections.decomposition}: {len(sections.cint)} integrating "
                         f"capacitors for {size} sections")
    integrating = sympy.diag(*[_rational(value, "integrating capacitor")
                               for value in sections.cint])
    if not 0 <= sections.output < size:
        raise ProofError(f"{sections.decomposition}: output index {sections.output} is outside "
                         f"the {size} sections")
    scale = _rational(sections.output_scale, "output scale")

    # Solve the rows for the output
    system = s * (integrating - sections.coupling) - sections.gm
    solution = _solve(system, sections.gin + s * sections.cin, sections.decomposition)
    return sympy.cancel(scale * solution[sections.output])


def compare(matrices, sections):
    """True when the sections' transfer equals the prototype's; ProofError otherwise."""
    name = sections.decomposition
    difference = sympy.cancel(prototype_transfer(matrices) - sections_transfer(sections))
    if difference != 0:
        numerator, _ = sympy.fraction(difference)
        degree = sympy.Poly(numerator, s).degree()
        at_centre = complex(difference.subs(s, sympy.I))
        raise ProofError(f"{name}: sections differ from the prototype ladder, difference has "
                         f"a numerator of degree {degree} and is {abs(at_centre):.3g} at s = j")
    return True


def prove(matrices, name):
    """Decompose the exact matrices and compare transfers; DecompositionError passes through."""
    _check_exact(matrices)
    return compare(matrices, decomposition.decompose(matrices, name))


def _check_exact(matrices):
    size = len(matrices.names)
    shapes = {"J": (size, 1), "G": (size, size), "C": (size, size), "Gamma": (size, size)}
    for label, shape in shapes.items():
        matrix = getattr(matrices, label)
        if not isinstance(matrix, sympy.MatrixBase):
            raise ProofError(f"{label} is not a sympy matrix, use exact matrices")
        if matrix.shape != shape:
            raise ProofError(f"{label} is {matrix.shape[0]} by {matrix.shape[1]}, "
                             f"expected {shape[0]} by {shape[1]}")
        for value in matrix:
            _rational(value, f"{label} entry")
    if not 0 <= matrices.output < size:
        raise ProofError(f"output index {matrices.output} is outside the {size} variables")
    _rational(matrices.output_scale, "output scale")


def _rational(value, label):
    """An exact rational; a float would let rounding pass as equality."""
    value = sympy.sympify(value) if isinstance(value, int) else value
    if not isinstance(value, sympy.Rational):
        raise ProofError(f"{label} {value!r} is not an exact rational")
    return value


def _solve(system, right, label):
    """LU solve over the rational functions of s.

    Plain Matrix.LUsolve nests the quotients and takes minutes on six sections, so the
    solve runs on domain matrices, which cancel as they go.
    """
    system = DomainMatrix.from_Matrix(system).convert_to(FUNCTIONS)
    right = DomainMatrix.from_Matrix(right).convert_to(FUNCTIONS)
    try:
        return system.lu_solve(right).to_Matrix()
    except DMNonInvertibleMatrixError as error:
        raise ProofError(f"{label}: the system is singular") from error
