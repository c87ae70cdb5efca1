"""Symbolic proof of the decompositions"""

import dataclasses
import time
from functools import cache

import numpy as np
import pytest
import sympy

from drylad import approx, ladder, matrices, proof
from drylad.decompose import DecompositionError, decompose

# Rational node scale factors for V1, V2 and I12
FACTORS = (sympy.Rational(1, 2), sympy.Rational(3, 4), sympy.Integer(2))


@cache
def networks():
    elliptic = ladder.lowpass_ladder(approx.lowpass("elliptic", 3, 0.1, 50))
    chebyshev = ladder.lowpass_ladder(approx.lowpass("chebyshev", 3, 0.1))
    butterworth = ladder.lowpass_ladder(approx.lowpass("butterworth", 3))
    # L2 and C2 transformed together as in Transconductor ladder filters, section 6.3,
    # Figure 6.3-13, without the node scaling components C3 and L3
    return {
        "elliptic": ladder.bandpass_network(elliptic, 0.1),
        "chebyshev": ladder.bandpass_network(chebyshev, 0.1),
        "butterworth": ladder.lowpass_network(butterworth),
        "pair": ladder.bandpass_network(elliptic, 0.1, together=True),
    }


@cache
def exact(case):
    return proof.exact_matrices(networks()[case], output_node=2)


def floating(case):
    return matrices.from_network(networks()[case], output_node=2)


def as_array(matrix):
    return np.array(matrix.tolist(), dtype=float)


def equal_within_rounding(first, second):
    """C and Gamma come from C/b and b/C in floats, so they differ in the last bit."""
    difference = as_array(first - second)
    return float(np.max(np.abs(difference))) <= 1e-15 * float(np.max(np.abs(as_array(first))))


CASES = [
    ("elliptic", "topological", True),
    ("elliptic", "left_inverse_1", True),
    ("elliptic", "left_inverse_2", True),
    ("elliptic", "right_inverse", True),
    ("elliptic", "left_direct", "diagonal Gamma"),
    ("elliptic", "right_direct", "equal magnitudes"),
    ("chebyshev", "topological", True),
    ("chebyshev", "left_direct", True),
    ("chebyshev", "left_inverse_1", True),
    ("chebyshev", "left_inverse_2", True),
    ("chebyshev", "right_inverse", True),
    ("chebyshev", "right_direct", True),
    ("butterworth", "topological", True),
    ("butterworth", "right_direct", True),
    ("butterworth", "left_direct", "diagonal Gamma"),
    ("butterworth", "left_inverse_1", "singular"),
    ("butterworth", "left_inverse_2", "singular"),
    ("butterworth", "right_inverse", "singular"),
    ("pair", "left_inverse_1", True),
    ("pair", "left_inverse_2", True),
]


@pytest.mark.parametrize("case, name, expected", CASES)
def test_decomposition(case, name, expected):
    start = time.perf_counter()
    if expected is True:
        assert proof.prove(exact(case), name) is True
        outcome = "proves"
    else:
        with pytest.raises(DecompositionError, match=expected):
            proof.prove(exact(case), name)
        outcome = f"refused ({expected})"
    print(f"{case} {name}: {outcome} in {time.perf_counter() - start:.2f} s")


def test_representations():
    expected = {"elliptic": ["V1", "V2", "I12"], "chebyshev": ["V1", "V2", "I12"],
                "butterworth": ["V1", "V2"], "pair": ["V1", "V2", "V3"]}
    for case, names in expected.items():
        print(f"{case}: {names}")
        assert exact(case).names == names
    elliptic = exact("elliptic")
    assert elliptic.Gamma[0, 1] != 0
    assert equal_within_rounding(elliptic.C, elliptic.Gamma)
    chebyshev = exact("chebyshev").Gamma
    assert chebyshev == sympy.diag(*[chebyshev[i, i] for i in range(3)])


@pytest.mark.parametrize("case", ["elliptic", "chebyshev", "butterworth", "pair"])
def test_exact_matches_float(case):
    exact_matrices, float_matrices = exact(case), floating(case)
    worst = 0.0
    for label in ("J", "G", "C", "Gamma"):
        values = as_array(getattr(exact_matrices, label)).reshape(getattr(float_matrices, label).shape)
        worst = max(worst, float(np.max(np.abs(values - getattr(float_matrices, label)))))

    # Compare transfers across the band as well
    omega = np.linspace(0.8, 1.2, 9) if case != "butterworth" else np.linspace(0.1, 2.0, 9)
    function = sympy.lambdify(proof.s, proof.prototype_transfer(exact_matrices), "numpy")
    symbolic = np.array([complex(function(1j * w)) for w in omega])
    numeric = float_matrices.transfer(1j * omega)
    spread = float(np.max(np.abs(symbolic - numeric)))
    print(f"{case}: matrices within {worst:.1e}, transfers within {spread:.1e}")
    assert worst < 1e-12
    assert spread < 1e-12
    assert np.max(np.abs(numeric)) > 0.4


def test_scaled_ladder():
    scaled = proof.exact_scale(exact("elliptic"), FACTORS)
    assert equal_within_rounding(scaled.C, scaled.Gamma)
    assert sympy.cancel(proof.prototype_transfer(scaled)
                        - proof.prototype_transfer(exact("elliptic"))) == 0
    assert proof.prove(scaled, "left_inverse_2") is True

    # Check the float congruence gives the same ladder
    reference = matrices.scale(floating("elliptic"), [float(f) for f in FACTORS])
    worst = max(float(np.max(np.abs(as_array(getattr(scaled, label)).reshape(
        getattr(reference, label).shape) - getattr(reference, label))))
        for label in ("J", "G", "C", "Gamma"))
    assert abs(float(scaled.output_scale) - reference.output_scale) < 1e-15
    print(f"scaled elliptic left_inverse_2: proves, float congruence within {worst:.1e}")
    assert worst < 1e-12


def planted(sections, label, row, column, change):
    matrix = getattr(sections, label).copy()
    matrix[row, column] = change(matrix[row, column])
    return dataclasses.replace(sections, **{label: matrix})


def first_nonzero(matrix, skip=()):
    rows, columns = matrix.shape
    return next((i, j) for i in range(rows) for j in range(columns)
                if matrix[i, j] != 0 and (i, j) not in skip)


def test_planted_coupling_fails():
    sections = decompose(exact("elliptic"), "left_inverse_2")
    assert proof.compare(exact("elliptic"), sections) is True
    row, column = first_nonzero(sections.coupling)
    changed = planted(sections, "coupling", row, column, lambda v: v + sympy.Rational(1, 1000))
    assert sections.coupling[row, column] != changed.coupling[row, column]
    with pytest.raises(proof.ProofError, match="left_inverse_2: sections differ") as error:
        proof.compare(exact("elliptic"), changed)
    print(f"coupling[{row},{column}] + 1/1000: {error.value}")


def test_change_below_float_resolution_fails():
    sections = decompose(exact("elliptic"), "left_inverse_2")
    row, column = first_nonzero(sections.coupling)
    changed = planted(sections, "coupling", row, column, lambda v: v * (1 + sympy.Rational(1, 2 ** 80)))

    # Check that floats cannot see the change
    assert float(changed.coupling[row, column]) == float(sections.coupling[row, column])
    with pytest.raises(proof.ProofError, match="sections differ"):
        proof.compare(exact("elliptic"), changed)
    print(f"coupling[{row},{column}] times 1 + 2^-80: fails")


def test_swapped_transconductance_sign_fails():
    sections = decompose(exact("elliptic"), "left_inverse_2")
    row, column = first_nonzero(sections.gm)
    changed = planted(sections, "gm", row, column, lambda v: -v)
    with pytest.raises(proof.ProofError, match="left_inverse_2: sections differ"):
        proof.compare(exact("elliptic"), changed)
    print(f"gm[{row},{column}] sign swapped: fails")


def test_float_matrices_refused():
    with pytest.raises(proof.ProofError, match="not a sympy matrix"):
        proof.prove(floating("elliptic"), "left_inverse_2")

    # Refuse the float congruence, which turns exact entries into floats
    rounded = matrices.scale(exact("elliptic"), list(FACTORS))
    with pytest.raises(proof.ProofError, match="not an exact rational"):
        proof.prove(rounded, "left_inverse_2")
    print("float and rounded matrices: refused")


def test_garbled_sections_refused():
    sections = decompose(exact("elliptic"), "left_inverse_2")
    short = dataclasses.replace(sections, gin=sections.gin[:-1, :])
    with pytest.raises(proof.ProofError, match="gin is 5 by 1, expected 6 by 1"):
        proof.compare(exact("elliptic"), short)

    outside = dataclasses.replace(sections, output=6)
    with pytest.raises(proof.ProofError, match="output index 6"):
        proof.compare(exact("elliptic"), outside)

    floats = dataclasses.replace(sections, cint=[float(v) for v in sections.cint])
    with pytest.raises(proof.ProofError, match="not an exact rational"):
        proof.compare(exact("elliptic"), floats)

    # Rows with no capacitor and no transconductance leave the system singular
    empty = sympy.zeros(*sections.gm.shape)
    singular = dataclasses.replace(sections, gm=empty, cint=[0] * len(sections.cint),
                                   coupling=empty)
    with pytest.raises(proof.ProofError, match="singular"):
        proof.compare(exact("elliptic"), singular)
    print("short, out of range, float and singular sections: refused")


def test_unknown_decomposition_passes_through():
    with pytest.raises(DecompositionError, match="unknown decomposition 'left_inverse_3'"):
        proof.prove(exact("elliptic"), "left_inverse_3")
    print("unknown decomposition: DecompositionError")


def test_bad_scale_factors_refused():
    with pytest.raises(proof.ProofError, match="must be positive"):
        proof.exact_scale(exact("elliptic"), (1, 0, 2))
    with pytest.raises(proof.ProofError, match="2 scale factors for 3 variables"):
        proof.exact_scale(exact("elliptic"), (1, 2))
    with pytest.raises(proof.ProofError, match="not an exact rational"):
        proof.exact_scale(exact("elliptic"), (0.5, 1, 2))
    print("zero, missing and float scale factors: refused")


def test_bad_network_refused():
    with pytest.raises(matrices.MatrixError, match="output node 5"):
        proof.exact_matrices(networks()["elliptic"], output_node=5)
    with pytest.raises(matrices.MatrixError, match="source node 3"):
        proof.exact_matrices(networks()["elliptic"], output_node=2, source_node=3)
    with pytest.raises(matrices.MatrixError, match="unknown branch kind 'X'"):
        proof.exact_matrices([("R", 1, 0, 1.0), ("X", 1, 0, 1.0)], output_node=1)
    print("missing output and source nodes, unknown branch kind: MatrixError")
