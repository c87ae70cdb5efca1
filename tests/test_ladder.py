"""Ladder synthesis against scipy and the thesis"""

import math
import tomllib
from decimal import ROUND_HALF_EVEN, Decimal
from pathlib import Path

import numpy as np
import pytest
from scipy import signal
from scipy.optimize import brentq

from drylad import approx, ladder, matrices

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests/fixtures/thesis_elements.toml"

# Relative error allowed between the ladder and scipy's zpk
TOLERANCE = 1e-9

APPROXIMATIONS = [("butterworth", None, None)] \
    + [("chebyshev", ripple, None) for ripple in (0.01, 0.1, 0.5, 1.0)] \
    + [("elliptic", ripple, stopband) for ripple in (0.1, 0.5) for stopband in (40, 50, 60, 70)]
ODD_ORDERS = (1, 3, 5, 7)
CASES = [(*approximation, order) for approximation in APPROXIMATIONS for order in ODD_ORDERS]


def case_id(kind, ripple, stopband, order):
    parts = [kind, f"n{order}"]
    if ripple is not None:
        parts.append(f"{ripple}dB")
    if stopband is not None:
        parts.append(f"{stopband}dBs")
    return "-".join(parts)


CASE_IDS = [case_id(*case) for case in CASES]


def finite_zeros(zpk):
    return sorted(float(zero.imag) for zero in zpk[0] if zero.imag > 0)


def lowpass_grid(zpk):
    """400 points from 0.01 to 100 rad/s, plus points close to each transmission zero."""
    omega = np.geomspace(0.01, 100, 400)
    near = [zero * (1 + offset) for zero in finite_zeros(zpk) for offset in (-1e-3, -1e-5, 1e-5, 1e-3)]
    return np.sort(np.concatenate([omega, near]))


def bandpass_of(omega, fraction):
    """Upper band-pass frequency that the low-pass frequency omega maps to (centre 1)."""
    half = np.asarray(omega) * fraction / 2
    return half + np.sqrt(half ** 2 + 1)


def worst_error(actual, expected):
    return float(np.max(np.abs(actual - expected) / np.abs(expected)))


def printed_digits(value, printed):
    """value rounded to as many decimals as the printed string has."""
    places = Decimal(printed).as_tuple().exponent
    return Decimal(repr(float(value))).quantize(Decimal(1).scaleb(places), rounding=ROUND_HALF_EVEN)


def matches_print(value, printed):
    return printed_digits(value, printed) == Decimal(printed)


# Low-pass ladder against scipy

@pytest.mark.parametrize("kind, ripple, stopband, order", CASES, ids=CASE_IDS)
def test_lowpass_ladder_matches_scipy(kind, ripple, stopband, order):
    zpk = approx.lowpass(kind, order, ripple, stopband)
    lowpass = ladder.lowpass_ladder(zpk)
    omega = lowpass_grid(zpk)
    network = matrices.from_network(ladder.lowpass_network(lowpass), output_node=len(lowpass.shunt))
    error = worst_error(network.transfer(1j * omega), 0.5 * approx.response(zpk, omega))
    print(f"{case_id(kind, ripple, stopband, order)}: {len(omega)} points, worst relative error "
          f"{error:.1e}, shunt {np.round(lowpass.shunt, 4).tolist()}")
    assert error < TOLERANCE

    # Check the element count and signs
    assert len(lowpass.shunt) == (order + 1) // 2
    assert len(lowpass.arms) == (order - 1) // 2
    assert all(capacitance > 0 for capacitance in lowpass.shunt)
    assert all(inductance > 0 for inductance, _ in lowpass.arms)
    zeros = finite_zeros(zpk)
    tanks = sorted(1 / math.sqrt(l * c) for l, c in lowpass.arms if c)
    if kind == "elliptic":
        assert all(c > 0 for _, c in lowpass.arms)
    else:
        assert all(c == 0 for _, c in lowpass.arms)
    assert tanks == pytest.approx(zeros, rel=1e-9)


@pytest.mark.parametrize("order", (1, 3, 5, 7))
def test_butterworth_closed_form(order):
    lowpass = ladder.lowpass_ladder(approx.lowpass("butterworth", order))
    expected = [2 * math.sin((2 * k - 1) * math.pi / (2 * order)) for k in range(1, order + 1)]
    print(f"butterworth n{order}: shunt {np.round(lowpass.shunt, 4).tolist()}, "
          f"arms {[round(l, 4) for l, _ in lowpass.arms]}")
    assert lowpass.shunt == pytest.approx(expected[0::2], rel=1e-9)
    assert [l for l, _ in lowpass.arms] == pytest.approx(expected[1::2], rel=1e-9)


def test_first_order_elliptic_is_chebyshev():
    elliptic = approx.lowpass("elliptic", 1, 0.5, 50)
    chebyshev = approx.lowpass("chebyshev", 1, 0.5)
    print(f"elliptic n1: poles {elliptic[1]}, gain {elliptic[2]:.6f}")
    assert len(elliptic[0]) == 0 and len(elliptic[1]) == 1
    assert elliptic[1] == pytest.approx(chebyshev[1], rel=1e-12)
    assert elliptic[2] == pytest.approx(chebyshev[2], rel=1e-12)
    assert ladder.lowpass_ladder(elliptic).shunt == pytest.approx(ladder.lowpass_ladder(chebyshev).shunt)


@pytest.mark.parametrize("kind, ripple, stopband", [("butterworth", None, None), ("chebyshev", 0.1, None),
                                                    ("elliptic", 0.1, 50)])
@pytest.mark.parametrize("order", (2, 4, 6))
def test_even_order_is_refused(kind, ripple, stopband, order):
    zpk = approx.lowpass(kind, order, ripple, stopband)
    with pytest.raises(ladder.LadderError, match=f"^order {order} is even") as error:
        ladder.lowpass_ladder(zpk)
    print(f"{kind} n{order}: {error.value}")


# Band-pass networks against the low-pass response

BANDPASS = [(*case, fraction, together) for case in CASES for fraction in (0.1, 0.25)
            for together in (False, True)]
BANDPASS_IDS = [f"{case_id(*case[:4])}-b{case[4]}-{'pair' if case[5] else 'single'}" for case in BANDPASS]


@pytest.mark.parametrize("kind, ripple, stopband, order, fraction, together", BANDPASS, ids=BANDPASS_IDS)
def test_bandpass_matches_lowpass(kind, ripple, stopband, order, fraction, together):
    zpk = approx.lowpass(kind, order, ripple, stopband)
    lowpass = ladder.lowpass_ladder(zpk)
    branches = ladder.bandpass_network(lowpass, fraction, together=together)
    network = matrices.from_network(branches, output_node=len(lowpass.shunt))

    # Map the low-pass grid onto both sides of the centre
    upper = bandpass_of(lowpass_grid(zpk), fraction)
    omega = np.sort(np.concatenate([1 / upper, upper]))
    expected = 0.5 * approx.response(zpk, (omega - 1 / omega) / fraction)
    error = worst_error(network.transfer(1j * omega), expected)
    print(f"{case_id(kind, ripple, stopband, order)} b={fraction} "
          f"{'pair' if together else 'single'}: {network.representation}, {len(omega)} points, "
          f"worst relative error {error:.1e}")
    assert error < TOLERANCE

    # Check the element signs
    for kind_, a, b, value in branches:
        assert np.all(np.asarray(value) > 0), (kind_, a, b, value)
    if not together:
        assert np.allclose(network.C, network.Gamma, rtol=1e-12, atol=0)


def test_pair_transform_is_not_c_equals_gamma():
    lowpass = ladder.lowpass_ladder(approx.lowpass("elliptic", 3, 0.1, 50))
    network = matrices.from_network(ladder.bandpass_network(lowpass, 0.1, together=True), output_node=2)
    print(f"pair transform: {network.representation} {network.names}")
    assert network.representation == "V"
    assert not np.allclose(network.C, network.Gamma)


# Worked example

CENTRE_KHZ = 400.0
FRACTION = 0.1


def bandpass_khz(omega):
    upper = CENTRE_KHZ * bandpass_of(omega, FRACTION)
    return CENTRE_KHZ ** 2 / upper, upper


def test_worked_example_lowpass():
    zpk = approx.lowpass("elliptic", 3, 0.1, 50)
    lowpass = ladder.lowpass_ladder(zpk)
    (inductance, capacitance), = lowpass.arms
    zero, = finite_zeros(zpk)
    edge = approx.stopband_edge(zpk, 50)
    print(f"worked example: shunt {lowpass.shunt}, L2 {inductance}, C2 {capacitance}, "
          f"zero {zero}, stopband edge {edge}")
    for value in lowpass.shunt:
        assert matches_print(value, "1.0122")
    assert matches_print(inductance, "1.1175")
    assert matches_print(capacitance, "0.025841")
    assert matches_print(zero, "5.8848")
    assert matches_print(edge, "5.1088")


def test_worked_example_bandpass_edges():
    zpk = approx.lowpass("elliptic", 3, 0.1, 50)
    zero, = finite_zeros(zpk)
    edges = {"passband": (1.0, ("380.5", "420.5")),
             "stopband": (approx.stopband_edge(zpk, 50), ("310.7", "515.0")),
             "zero": (zero, ("299.3", "534.7"))}
    for name, (omega, printed) in edges.items():
        lower, upper = bandpass_khz(omega)
        print(f"{name}: {lower:.3f} kHz and {upper:.3f} kHz")
        assert matches_print(lower, printed[0]) and matches_print(upper, printed[1])
        assert lower * upper == pytest.approx(CENTRE_KHZ ** 2, rel=1e-12)


def test_worked_example_bandpass_network():
    zpk = approx.lowpass("elliptic", 3, 0.1, 50)
    lowpass = ladder.lowpass_ladder(zpk)
    network = matrices.from_network(ladder.bandpass_network(lowpass, FRACTION), output_node=2)
    print(f"worked example band-pass: {network.representation} {network.names}")
    assert network.names == ["V1", "V2", "I12"]
    assert np.allclose(network.C, network.Gamma, rtol=1e-12, atol=0)

    # Read the loss at the band-pass edges and zeros
    zero, = finite_zeros(zpk)
    edge = approx.stopband_edge(zpk, 50)
    for name, omega, loss_db in (("passband", 1.0, 0.1), ("stopband", edge, 50.0)):
        for frequency in bandpass_khz(omega):
            gain = abs(network.transfer(1j * frequency / CENTRE_KHZ)[0])
            loss = -20 * math.log10(gain / 0.5)
            print(f"{name} edge {frequency:.3f} kHz: loss {loss:.6f} dB")
            assert loss == pytest.approx(loss_db, abs=1e-6)
    for frequency in bandpass_khz(zero):
        gain = abs(network.transfer(1j * frequency / CENTRE_KHZ)[0])
        print(f"zero {frequency:.3f} kHz: gain {gain:.1e}")
        assert gain < 1e-9


# Stopband edge limits

def test_stopband_edge_inside_range():
    zpk = approx.lowpass("butterworth", 1)
    edge = approx.stopband_edge(zpk, 60.0)
    print(f"butterworth n1, 60 dB: edge {edge:.6f} rad/s")
    assert edge == pytest.approx(math.sqrt(1e6 - 1), rel=1e-9)


def test_stopband_edge_past_range():
    # 60.001 dB is first reached at 1000.1 rad/s, just past the 1000 rad/s search range
    zpk = approx.lowpass("butterworth", 1)
    with pytest.raises(approx.ApproximationError, match="no stopband edge") as error:
        approx.stopband_edge(zpk, 60.001)
    print(f"butterworth n1, 60.001 dB: {error.value}")


def test_stopband_edge_above_guaranteed_attenuation():
    # The loss dips back to 50 dB above the zero, so 50.5 dB is first held beyond it
    zpk = approx.lowpass("elliptic", 3, 0.1, 50)
    zero, = finite_zeros(zpk)
    edge = approx.stopband_edge(zpk, 50.5)
    print(f"elliptic worked example, 50.5 dB: edge {edge:.4f} rad/s, zero {zero:.4f} rad/s")
    assert edge > zero


# Garbled input

GARBLED = [
    (("bessel", 3, 0.1, 50), "unknown approximation 'bessel'"),
    (("Elliptic", 3, 0.1, 50), "unknown approximation 'Elliptic'"),
    ((None, 3, 0.1, 50), "unknown approximation None"),
    (("elliptic", 0, 0.1, 50), "order 0 is below 1"),
    (("chebyshev", -1, 0.1), "order -1 is below 1"),
    (("chebyshev", 2.5, 0.1), "order 2.5 is not a whole number"),
    (("chebyshev", "3", 0.1), "order '3' is not a whole number"),
    (("chebyshev", 3, -0.1), r"passband ripple -0\.1 dB must be above 0 dB"),
    (("chebyshev", 3, 0.0), r"passband ripple 0\.0 dB must be above 0 dB"),
    (("chebyshev", 3, None), "passband ripple None is not a number of dB"),
    (("chebyshev", 3, float("nan")), "passband ripple nan dB must be above 0 dB"),
    (("elliptic", 3, -0.5, 50), r"passband ripple -0\.5 dB must be above 0 dB"),
    (("elliptic", 3, 0.1, None), "stopband attenuation None is not a number of dB"),
    (("elliptic", 3, 0.5, 0.5), r"stopband attenuation 0\.5 dB is not above the passband ripple"),
    (("butterworth", 3, -1.0), r"passband ripple -1\.0 dB must be above 0 dB"),
]


@pytest.mark.parametrize("arguments, message", GARBLED, ids=[str(a) for a, _ in GARBLED])
def test_garbled_approximation(arguments, message):
    with pytest.raises(approx.ApproximationError, match=message) as error:
        approx.lowpass(*arguments)
    print(f"{arguments}: {error.value}")


def test_stopband_just_above_ripple_is_accepted():
    zeros, poles, gain = approx.lowpass("elliptic", 3, 0.5, 0.51)
    print(f"elliptic 0.5 dB / 0.51 dB: {len(poles)} poles, {len(zeros)} zeros")
    assert len(poles) == 3 and np.all(np.real(poles) < 0)


@pytest.mark.parametrize("fraction", (0, -0.1, float("nan"), "0.1", None))
def test_garbled_fraction(fraction):
    lowpass = ladder.lowpass_ladder(approx.lowpass("elliptic", 3, 0.1, 50))
    with pytest.raises(ladder.LadderError, match="relative bandwidth .* is not a positive number") as error:
        ladder.bandpass_network(lowpass, fraction)
    print(f"fraction {fraction!r}: {error.value}")


def test_least_order_unknown_kind():
    with pytest.raises(approx.ApproximationError, match="unknown approximation 'cauer'"):
        approx.least_order("cauer", 0.1, 50, 5.0)


# Thesis element values

def load_fixture():
    data = tomllib.loads(FIXTURE.read_text())
    for figure in data["figure"]:
        assert figure["element"], f"figure {figure['figure']} has no elements"
        for element in figure["element"]:
            Decimal(element["printed"])
            assert element.get("status", "same") in ("same", "differs"), element
            if element.get("status") == "differs":
                assert element["reason"].strip(), element
    for entry in data["unread"]:
        assert entry["reason"].strip(), entry
    return data


FIGURES = {figure["figure"]: figure for figure in load_fixture()["figure"]}


def thesis_lowpass(figure, ripple_db=None, stopband_db=None):
    zpk = approx.lowpass(figure["kind"], figure["lowpass_order"], ripple_db or figure["ripple_db"],
                         stopband_db or figure.get("stopband_db"))
    lowpass = ladder.lowpass_ladder(zpk)
    if figure.get("reversed"):
        lowpass = ladder.Lowpass(lowpass.shunt[::-1], lowpass.arms[::-1], lowpass.zeros[::-1])
    return zpk, lowpass


def v_representation(branches):
    """Split the one series LC branch at a middle node 2; the tool's node 2 becomes node 3."""
    series = [branch for branch in branches if branch[0] == "LC"]
    assert len(series) == 1 and {n for _, a, b, _ in branches for n in (a, b)} == {0, 1, 2}
    renumber = {0: 0, 1: 1, 2: 3}
    out = []
    for kind, a, b, value in branches:
        if kind == "LC":
            inductance, capacitance = value
            out += [("C", renumber[a], 2, capacitance), ("L", 2, renumber[b], inductance)]
        else:
            out.append((kind, renumber[a], renumber[b], value))
    return out


def passive_branches(network):
    """Capacitors and inductors that stamp to the V representation's C and Gamma."""
    nodes = [int(name[1:]) for name in network.names]
    out = []
    for i, a in enumerate(nodes):
        for j in range(i + 1, len(nodes)):
            if network.C[i, j]:
                out.append(("C", a, nodes[j], -network.C[i, j]))
            if network.Gamma[i, j]:
                out.append(("L", a, nodes[j], -1 / network.Gamma[i, j]))
        if abs(network.C[i].sum()) > 1e-12:
            out.append(("C", a, 0, network.C[i].sum()))
        if abs(network.Gamma[i].sum()) > 1e-12:
            out.append(("L", a, 0, 1 / network.Gamma[i].sum()))
    return out


def thesis_network(figure):
    zpk, lowpass = thesis_lowpass(figure)
    kind = figure["network"]
    if kind == "lowpass":
        return ladder.lowpass_network(lowpass)
    if kind == "bandpass":
        return ladder.bandpass_network(lowpass, figure["fraction"])
    if kind == "bandpass_scaled":
        split = v_representation(ladder.bandpass_network(lowpass, figure["fraction"]))
        network = matrices.from_network(split, output_node=3)
        scaled = matrices.scale(network, [1.0, figure["middle_scale"], 1.0])
        return [("R", 1, 0, 1.0), ("R", 3, 0, 1.0)] + passive_branches(scaled)
    raise ValueError(f"figure {figure['figure']}: unknown network {kind!r}")


def element_value(branches, locator):
    kind, a, b = locator[:3]
    found = [value for k, x, y, value in branches if k == kind and {x, y} == {a, b}]
    assert len(found) == 1, f"{len(found)} branches match {locator}"
    if kind == "LC":
        return found[0][("L", "C").index(locator[3])]
    return found[0]


THESIS = []
for figure in FIGURES.values():
    for element in figure["element"]:
        marks = []
        if element.get("status") == "differs":
            marks = [pytest.mark.xfail(strict=True, reason=" ".join(element["reason"].split()))]
        THESIS.append(pytest.param(figure["figure"], element, marks=marks,
                                   id=f"{figure['figure']}-{element['name']}"))


@pytest.mark.parametrize("figure_name, element", THESIS)
def test_thesis_element(figure_name, element):
    figure = FIGURES[figure_name]
    value = element_value(thesis_network(figure), element["branch"])
    print(f"Figure {figure_name} {element['name']}: printed {element['printed']}, "
          f"tool {value:.6g} ({printed_digits(value, element['printed'])})")
    assert matches_print(value, element["printed"])


@pytest.mark.parametrize("figure_name", sorted(FIGURES))
def test_thesis_network_response(figure_name):
    figure = FIGURES[figure_name]
    zpk, lowpass = thesis_lowpass(figure)
    branches = thesis_network(figure)
    output = max(n for _, a, b, _ in branches for n in (a, b))
    network = matrices.from_network(branches, output_node=output)
    if figure["network"] == "lowpass":
        omega = lowpass_grid(zpk)
        expected = 0.5 * approx.response(zpk, omega)
    else:
        omega = np.geomspace(0.5, 2.0, 401)
        expected = 0.5 * approx.response(zpk, (omega - 1 / omega) / figure["fraction"])
    error = worst_error(network.transfer(1j * omega), expected)
    print(f"Figure {figure_name}: {len(branches)} branches, worst relative error {error:.1e}")
    assert error < TOLERANCE


def test_figure_6_3_5_l3_disagrees_with_its_own_figure():
    values = {element["name"]: element["printed"] for element in FIGURES["6.3-5"]["element"]}
    scale = FIGURES["6.3-5"]["middle_scale"]
    from_c3 = 1 / float(values["C3"])
    from_l4 = float(values["L4"]) / (scale - 1)
    print(f"Figure 6.3-5 L3: printed {values['L3']}, 1/C3 {from_c3:.5f}, L4/(v-1) {from_l4:.5f}")
    assert printed_digits(from_c3, values["L3"]) == printed_digits(from_l4, values["L3"]) == Decimal("0.127")


def test_figure_6_2_7_c2_and_c4_need_different_attenuations():
    figure = FIGURES["6.2-7"]
    values = {element["name"]: element for element in figure["element"]}
    fits = {"C2": [], "C4": []}
    for stopband_db in np.arange(68.0, 70.5, 0.005):
        _, lowpass = thesis_lowpass(figure, stopband_db=float(stopband_db))
        branches = ladder.lowpass_network(lowpass)
        for name in fits:
            if matches_print(element_value(branches, values[name]["branch"]), values[name]["printed"]):
                fits[name].append(float(stopband_db))
    for name, window in fits.items():
        print(f"Figure 6.2-7 {name} = {values[name]['printed']}: {min(window):.3f} to {max(window):.3f} dB")
    assert min(fits["C4"]) <= 69.0 <= max(fits["C4"])
    assert max(fits["C4"]) < min(fits["C2"])


def test_figure_6_2_7_follows_table_design():
    figure = FIGURES["6.2-7"]
    design = figure["table_design"]
    ripple_db = -10 * math.log10(1 - (design["reflection_percent"] / 100) ** 2)
    edge = 1 / math.sin(math.radians(design["modular_angle_deg"]))

    # Find the attenuation whose stopband edge is 1/sin(theta)
    def excess(stopband_db):
        return approx.stopband_edge(approx.lowpass("elliptic", 5, ripple_db, stopband_db), stopband_db) - edge
    stopband_db = brentq(excess, 60, 80, xtol=1e-6)

    _, lowpass = thesis_lowpass(figure, ripple_db=ripple_db, stopband_db=stopband_db)
    branches = ladder.lowpass_network(lowpass)
    values = {element["name"]: (element_value(branches, element["branch"]), element["printed"])
              for element in figure["element"]}
    print(f"Figure 6.2-7 table design: ripple {ripple_db:.4f} dB, stopband {stopband_db:.2f} dB, "
          + ", ".join(f"{name} {value:.5f}" for name, (value, _) in values.items()))
    assert round(stopband_db) == figure["stopband_db"] and round(ripple_db, 1) == figure["ripple_db"]
    for name in ("C4", "L4", "C5"):
        assert matches_print(*values[name])
    assert printed_digits(*values["C2"]) == Decimal("0.046")


def test_scipy_zpk_unchanged_by_approx():
    # approx must hand scipy's poles on untouched apart from widening to 1-d
    zeros, poles, gain = approx.lowpass("elliptic", 5, 0.1, 69)
    reference = signal.ellipap(5, 0.1, 69)
    print(f"elliptic n5: {len(poles)} poles, {len(zeros)} zeros")
    assert np.array_equal(poles, reference[1]) and np.array_equal(zeros, reference[0])
    assert gain == reference[2]
