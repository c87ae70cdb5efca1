"""Centre-frequency window tests"""

import numpy as np
import pytest

from drylad import approx, decompose, ladder, matrices, window

LIMITS = window.Limits(400e3, (380e3, 420e3), 0.5, (310.7e3, 515.0e3), 45.0)
EXAMPLE = window.Prototype("elliptic", 3, 0.1, 50.0, 40e3, 400e3)
PHASES = (-0.10, 0.0, 0.05)


def limits(**changes):
    values = dict(LIMITS.__dict__)
    values.update(changes)
    return window.Limits(**values)


def ripple_at(prototype, error=0.0, phase=0.0):
    ripple, _ = window.figures(prototype, LIMITS, [error], phase_deg=phase)
    return float(ripple[0])


# Worked example

def test_worked_example_window():
    edges = window.window(EXAMPLE, LIMITS)
    print(f"worked example window {edges[0]:+.4%} to {edges[1]:+.4%}")
    assert edges[0] == pytest.approx(-0.0071, abs=5e-5)
    assert edges[1] == pytest.approx(0.0047, abs=5e-5)
    stopband = window.window(EXAMPLE, LIMITS, "stopband")
    print(f"stopband alone {stopband[0]:+.4%} to {stopband[1]:+.4%}")
    assert stopband[0] == pytest.approx(-0.0173, abs=1e-4)
    assert stopband[1] == pytest.approx(0.0177, abs=1e-4)


def test_window_edges_hold_inside_and_fail_outside():
    low, high = window.window(EXAMPLE, LIMITS)
    for error, good in ((low, True), (high, True), (low - 2e-6, False), (high + 2e-6, False)):
        ripple, attenuation = window.figures(EXAMPLE, LIMITS, [error])
        print(f"error {error:+.6%}: ripple {ripple[0]:.5f} dB")
        assert (ripple[0] <= 0.5 and attenuation[0] >= 45) == good


@pytest.mark.parametrize("phase, expected", [
    (0.0, 0.16), (-0.1, 0.28), (-0.2, 0.53), (0.05, 0.28), (0.1, 0.40)])
def test_phase_ripple_matches_the_architecture_study(phase, expected):
    value = ripple_at(EXAMPLE, phase=phase)
    print(f"{phase:+.2f} degree: ripple {value:.3f} dB, study {expected} dB")
    assert value == pytest.approx(expected, abs=0.005)


def test_phase_model_against_the_sections():
    """A second calculation: LI type 2 sections with every g turned by the phase."""
    lowpass = ladder.lowpass_ladder(approx.lowpass("elliptic", 3, 0.1, 50.0))
    prototype = matrices.from_network(ladder.bandpass_network(lowpass, 0.1), 2)
    sections = decompose.decompose(prototype, "left_inverse_2")
    cint = np.diag([float(c) for c in sections.cint])
    frequencies = np.linspace(370e3, 430e3, 61)
    for phase in (-0.2, 0.1):
        turned = sections.gm * np.exp(1j * np.radians(phase))
        values = []
        for f in frequencies:
            s = 1j * f / 400e3
            solution = np.linalg.solve(s * (cint - sections.coupling) - turned,
                                       sections.gin.ravel() + s * sections.cin.ravel())
            values.append(abs(solution[sections.output]))
        expected = 20 * np.log10(values)
        model = EXAMPLE.gain_db(frequencies, 0.0, phase_deg=phase)
        print(f"{phase:+.1f} degree: largest difference {np.max(np.abs(model - expected)):.2e} dB")
        assert np.max(np.abs(model - expected)) < 1e-9


def test_gain_against_the_ladder_matrices():
    lowpass = ladder.lowpass_ladder(approx.lowpass("elliptic", 3, 0.1, 50.0))
    prototype = matrices.from_network(ladder.bandpass_network(lowpass, 0.1), 2)
    frequencies = np.array([300e3, 395e3, 521e3])
    for error in (0.0, 0.01):
        expected = 20 * np.log10(np.abs(prototype.transfer(1j * frequencies / (400e3 * (1 + error)))))
        print(f"error {error:+.0%}: {EXAMPLE.gain_db(frequencies, error)} dB")
        assert np.allclose(EXAMPLE.gain_db(frequencies, error), expected, atol=1e-9)


def test_lag_moves_the_window_less_than_lead():
    lag = window.window(EXAMPLE, LIMITS, phases=(-0.1,))
    lead = window.window(EXAMPLE, LIMITS, phases=(0.1,))
    print(f"lag {lag}, lead {lead}")
    assert lag[1] - lag[0] > lead[1] - lead[0]


# Limits just past the figures

def test_ripple_limit_just_below_the_ripple_gives_no_window():
    ripple = ripple_at(EXAMPLE)
    assert window.window(EXAMPLE, limits(ripple_max_db=ripple - 1e-4)) is None
    assert window.window(EXAMPLE, limits(ripple_max_db=ripple + 1e-4)) is not None


def test_attenuation_limit_just_above_the_attenuation_gives_no_window():
    _, attenuation = window.figures(EXAMPLE, LIMITS, [0.0])
    print(f"attenuation {attenuation[0]:.4f} dB")
    assert window.window(EXAMPLE, limits(attenuation_min_db=attenuation[0] + 1e-3)) is None
    assert window.window(EXAMPLE, limits(attenuation_min_db=attenuation[0] - 1e-3)) is not None


def test_stopband_is_read_over_both_whole_ranges():
    # Zeros on the stopband edges read a notch there, but the lobes beyond stay at 40 dB
    notch = window.Prototype("elliptic", 3, 0.1, 40.0, 40e3, 400e3)
    zero = approx.lowpass("elliptic", 3, 0.1, 40.0)[0][0].imag
    lower = 400e3 * (-zero * 0.05 + np.sqrt((zero * 0.05) ** 2 + 1))
    upper = 400e3 * 400e3 / lower
    edges = window.Limits(400e3, (380e3, 420e3), 0.5, (lower, upper), 40.5)
    at_edges = -notch.gain_db(np.array([lower, upper])) + notch.gain_db(np.array([400e3]))
    print(f"loss at the edges {at_edges} dB")
    assert np.all(at_edges > 100)
    _, attenuation = window.figures(notch, edges, [0.0])
    print(f"least attenuation over both ranges {attenuation[0]:.2f} dB")
    assert attenuation[0] == pytest.approx(40.0, abs=0.05)
    assert window.window(notch, edges) is None


def test_scan_limit_is_an_error():
    wide = limits(ripple_max_db=20.0, attenuation_min_db=1.0)
    with pytest.raises(window.WindowError, match="scan limit"):
        window.window(EXAMPLE, wide)


def test_unknown_approximation_is_an_error():
    with pytest.raises(approx.ApproximationError):
        window.window(window.Prototype("nosuch", 3, 0.1, 50.0, 40e3, 400e3), LIMITS)


# Margin and search

@pytest.mark.parametrize("edges, expected", [
    ((-0.01, 0.02), 0.01), ((-0.02, 0.01), 0.01), (None, -1.0)])
def test_margin_is_the_smaller_side(edges, expected):
    assert window.margin(edges) == expected


def test_search_picks_the_wider_window_in_either_order():
    narrow = (0.1, 50.0, 40e3)
    wide = (0.25, 47.5, 50e3)
    for grid in ([narrow, wide], [wide, narrow]):
        best, tried = window.search(LIMITS, PHASES, 40e3, grid=grid, refine=False)
        print(f"grid {grid}: picked {best}")
        assert (best.ripple_db, best.stopband_db, best.bandwidth_hz) == wide
        assert tried == 2


def test_search_with_nothing_inside_the_limits_is_an_error():
    with pytest.raises(window.WindowError, match="meets the limits"):
        window.search(limits(attenuation_min_db=80.0), PHASES, 40e3, grid=[(0.1, 50.0, 40e3)],
                      refine=False)


def test_search_widens_the_window():
    best, tried = window.search(LIMITS, PHASES, 40e3, progress=print)
    edges = window.window(best, LIMITS, phases=PHASES)
    example = window.window(EXAMPLE, LIMITS, phases=PHASES)
    print(f"{tried} prototypes, {best}: {edges}, worked example {example}")
    assert window.margin(edges) > 2.5 * window.margin(example)
    _, attenuation = window.figures(best, LIMITS, [0.0])
    assert attenuation[0] >= 45.0


# Phase window at the exact centre

def test_phase_window_of_the_worked_example():
    lag, lead = window.phase_window(EXAMPLE, LIMITS)
    print(f"phase window {lag:+.4f} to {lead:+.4f} degree")
    # The study gives 0.28 dB at -0.1 and 0.53 dB at -0.2 degree, 0.40 dB at +0.1 degree
    assert -0.2 < lag < -0.1
    assert 0.1 < lead < 0.2
    for phase, good in ((lag, True), (lead, True), (lag - 1e-4, False), (lead + 1e-4, False)):
        ripple = ripple_at(EXAMPLE, phase=phase)
        print(f"{phase:+.5f} degree: ripple {ripple:.5f} dB")
        assert (ripple <= 0.5) == good


def test_phase_window_empty_when_the_centre_fails():
    assert window.phase_window(EXAMPLE, limits(ripple_max_db=0.1)) is None


def test_phase_window_scan_limit_is_an_error():
    with pytest.raises(window.WindowError, match="scan limit"):
        window.phase_window(EXAMPLE, limits(ripple_max_db=30.0, attenuation_min_db=1.0), span=0.5)


def test_edges_around_zero_against_known_edges():
    edges = window.edges_around_zero(lambda x: -0.3 <= x <= 0.5, 0.07, 5.0, 20)
    print(edges)
    assert edges == pytest.approx((-0.3, 0.5), abs=1e-6)
    assert window.edges_around_zero(lambda x: x > 0.1, 0.07, 5.0, 20) is None


@pytest.mark.parametrize("holds, sign", [(lambda x: x <= 1.0, -1), (lambda x: x >= -1.0, 1)])
def test_edges_around_zero_past_the_span(holds, sign):
    with pytest.raises(window.ScanLimit) as caught:
        window.edges_around_zero(holds, 0.1, 2.0, 10)
    assert caught.value.sign == sign
