"""Filter specification reader tests"""

import math
from pathlib import Path

import pytest

from drylad import spec

ROOT = Path(__file__).resolve().parents[1]
DEFAULT = ROOT / "specs/bpf400k.toml"
ESTIMATE = ("order = 3 ", "order = \"estimate\" ")


def lowpass(stopband="800e3", band="[10e3, 390e3]", order="5"):
    """Text changes that turn the default spec into a 400 kHz low-pass."""
    return (("response = \"bandpass\"", "response = \"lowpass\""),
            ("bandwidth_hz = 40e3            # bandpass only\n", ""),
            ("stopband_hz = [310.7e3, 515.0e3]", f"stopband_hz = {stopband}"),
            ("order = 3 ", f"order = {order} "),
            ("ripple_band_hz = [380e3, 420e3]", f"ripple_band_hz = {band}"))


def edited(tmp_path, *changes):
    """Write the default spec with each (old, new) text change made once."""
    text = DEFAULT.read_text()
    for old, new in changes:
        assert text.count(old) == 1, f"{old!r} is not in the default spec exactly once"
        text = text.replace(old, new)
    path = tmp_path / "spec.toml"
    path.write_text(text)
    return path


def accepted(path):
    result = spec.read(path)
    print(f"accepted: order {result.order}", flush=True)
    return result


def refused(path, field):
    with pytest.raises(spec.SpecError) as caught:
        spec.read(path)
    message = str(caught.value)
    print(f"refused: {message}", flush=True)
    assert message.startswith(f"{field}:"), message
    assert "\n" not in message
    return message


# Default spec

def test_default_spec_gives_worked_example():
    result = accepted(DEFAULT)
    assert result.name == "bpf400k"
    assert result.response == "bandpass"
    assert result.approximation == "elliptic"
    assert result.centre_hz == 400e3
    assert result.bandwidth_hz == 40e3
    assert result.ripple_db == 0.1
    assert result.stopband_db == 50.0
    assert result.stopband_hz == (310.7e3, 515.0e3)
    assert result.order == 3
    assert not result.order_estimated
    assert result.decomposition == "left_inverse_2"
    assert result.kit == "ihp-sg13g2"
    assert result.level == spec.Level(input_peak_v=0.2, internal_peak_v=0.04)
    assert result.budget == spec.Budget(supply_ua=40.0, supply_ss_ua=38.0)
    assert result.window == spec.Window(ripple_band_hz=(380e3, 420e3), ripple_max_db=0.5,
                                        attenuation_min_db=45.0, phase_deg=(-0.10, 0.05))
    assert result.ideal == spec.Ideal(g_us=5.0, output_load_pf=0.2)
    assert result.tolerance == spec.Tolerance(coupling_rel=0.01, coupling_abs_ff=0.1,
                                              load_rel=0.10, cmim_rel=0.10, yield_min=0.95,
                                              yield_samples=400, yield_seed=1)


def test_reader_writes_nothing(tmp_path):
    path = edited(tmp_path)
    before = sorted(tmp_path.iterdir())
    accepted(path)
    assert sorted(tmp_path.iterdir()) == before


def test_spec_is_frozen():
    result = spec.read(DEFAULT)
    with pytest.raises(AttributeError):
        result.order = 5


def test_worked_example_edges_fall_inside_the_allowance():
    # Both edges miss 50 dB by less than 0.1 dB, which is why the allowance exists
    result = spec.read(DEFAULT)
    for frequency in result.stopband_hz:
        omega = spec.lowpass_edge(result, frequency)
        loss = spec.stopband_loss("elliptic", 3, 0.1, 50.0, omega)
        print(f"{frequency / 1e3:g} kHz -> {omega:.4f} rad/s, {loss:.3f} dB", flush=True)
        assert 49.9 < loss < 50.0


# Edge helpers

def test_passband_edges():
    result = spec.read(DEFAULT)
    low, high = spec.passband_edges(result)
    print(f"passband {low:.2f} Hz to {high:.2f} Hz", flush=True)
    assert math.isclose(low * high, 400e3 ** 2, rel_tol=1e-12)
    assert math.isclose(high - low, 40e3, rel_tol=1e-12)
    assert math.isclose(low, 380499.68789, rel_tol=1e-10)


def test_lowpass_edge_of_bandpass():
    result = spec.read(DEFAULT)
    low, high = spec.passband_edges(result)
    assert math.isclose(spec.lowpass_edge(result, low), 1.0, rel_tol=1e-12)
    assert math.isclose(spec.lowpass_edge(result, high), 1.0, rel_tol=1e-12)
    assert spec.lowpass_edge(result, 400e3) == 0.0
    assert math.isclose(spec.lowpass_edge(result, 310.7e3), 5.106655, rel_tol=1e-6)
    assert math.isclose(spec.lowpass_edge(result, 515.0e3), 5.108010, rel_tol=1e-6)
    with pytest.raises(ValueError):
        spec.lowpass_edge(result, 0.0)


def test_lowpass_spec_and_its_edges(tmp_path):
    result = accepted(edited(tmp_path, *lowpass()))
    assert result.response == "lowpass"
    assert result.bandwidth_hz is None
    assert result.stopband_hz == (800e3,)
    assert spec.passband_edges(result) == (0.0, 400e3)
    assert spec.lowpass_edge(result, 800e3) == 2.0


def test_lowpass_accepts_one_edge_in_a_list(tmp_path):
    assert accepted(edited(tmp_path, *lowpass(stopband="[800e3]"))).stopband_hz == (800e3,)


# Order estimate

@pytest.mark.parametrize("changes, order", [
    ((ESTIMATE,), 3),
    ((ESTIMATE, ("stopband_db = 50.0", "stopband_db = 60.0")), 5),
    ((ESTIMATE, ("approximation = \"elliptic\"", "approximation = \"chebyshev\"")), 5),
    ((ESTIMATE, ("approximation = \"elliptic\"", "approximation = \"butterworth\"")), 5),
    (lowpass(order="\"estimate\""), 5),
], ids=["worked", "elliptic_60db", "chebyshev", "butterworth", "lowpass"])
def test_order_estimate(tmp_path, changes, order):
    path = edited(tmp_path, *changes)
    result = accepted(path)
    assert result.order == order
    assert result.order_estimated


def test_order_estimate_beyond_highest_order(tmp_path):
    path = edited(tmp_path, ("approximation = \"elliptic\"", "approximation = \"butterworth\""),
                  ("stopband_db = 50.0", "stopband_db = 250.0"),
                  ESTIMATE)
    assert "no odd order up to 15" in refused(path, "filter.order")


# File and layout

def test_missing_file(tmp_path):
    path = tmp_path / "absent.toml"
    message = str(pytest.raises(spec.SpecError, spec.read, path).value)
    print(f"refused: {message}", flush=True)
    assert str(path) in message and "no such spec file" in message


@pytest.mark.parametrize("old, new", [
    ("centre_hz = 400e3", "centre_hz = 400 kHz"),
    ("stopband_hz = [310.7e3, 515.0e3]", "stopband_hz = [310.7e3, 515.0e3"),
    ("[level]", "[level"),
    ("order = 3 ", "order = 3\norder = 5 "),
], ids=["unit_after_value", "open_list", "open_header", "field_twice"])
def test_garbled_file(tmp_path, old, new):
    path = edited(tmp_path, (old, new))
    message = str(pytest.raises(spec.SpecError, spec.read, path).value)
    print(f"refused: {message}", flush=True)
    assert str(path) in message and "not valid TOML" in message


def test_file_not_utf8(tmp_path):
    path = tmp_path / "binary.toml"
    path.write_bytes(b"[filter]\nname = \"\xff\xfe\"\n")
    message = str(pytest.raises(spec.SpecError, spec.read, path).value)
    print(f"refused: {message}", flush=True)
    assert str(path) in message


def test_directory_instead_of_file(tmp_path):
    message = str(pytest.raises(spec.SpecError, spec.read, tmp_path).value)
    print(f"refused: {message}", flush=True)
    assert str(tmp_path) in message


@pytest.mark.parametrize("changes, field, fragment", [
    ((("[ideal]\ng_us = 5.0\noutput_load_pf = 0.2           # per side, the block's output load "
        "in every filter bench\n", ""),), "ideal", "missing"),
    ((("[level]\ninput_peak_v = 0.2\ninternal_peak_v = 0.04\n", ""),
      ("[filter]", "level = 1\n[filter]")), "level", "must be a table"),
    ((("[ideal]", "[extra]\nvalue = 1\n\n[ideal]"),), "extra", "unknown section"),
    ((("[window]", "[windows]"),), "windows", "did you mean window"),
    ((("g_us = 5.0\n", ""),), "ideal.g_us", "missing"),
    ((("stopband_hz = [310.7e3, 515.0e3]", ""),), "filter.stopband_hz", "missing"),
    ((("centre_hz = 400e3", "center_hz = 400e3"),), "filter.center_hz", "did you mean centre_hz"),
    ((("supply_ss_ua = 38.0", "supply_ss_ua = 38.0\nsupply_ff_ua = 42.0"),), "budget.supply_ff_ua",
     "unknown field"),
    ((("response = \"bandpass\"", "response = \"lowpass\""),), "filter.bandwidth_hz",
     "bandpass response only"),
], ids=["section_missing", "section_not_table", "section_unknown", "section_typo", "field_missing",
        "stopband_missing", "field_typo", "field_unknown", "bandwidth_in_lowpass"])
def test_layout(tmp_path, changes, field, fragment):
    assert fragment in refused(edited(tmp_path, *changes), field)


# Types

@pytest.mark.parametrize("old, new, field", [
    ("centre_hz = 400e3", "centre_hz = \"400e3\"", "filter.centre_hz"),
    ("ripple_db = 0.1", "ripple_db = true", "filter.ripple_db"),
    ("centre_hz = 400e3", "centre_hz = inf", "filter.centre_hz"),
    ("stopband_db = 50.0", "stopband_db = nan", "filter.stopband_db"),
    ("name = \"bpf400k\"", "name = 400", "filter.name"),
    ("name = \"bpf400k\"", "name = \"bpf 400k\"", "filter.name"),
    ("kit = \"ihp-sg13g2\"", "kit = [\"ihp-sg13g2\"]", "filter.kit"),
    ("order = 3 ", "order = 3.0 ", "filter.order"),
    ("order = 3 ", "order = true ", "filter.order"),
    ("order = 3 ", "order = \"Estimate\" ", "filter.order"),
    ("stopband_hz = [310.7e3, 515.0e3]", "stopband_hz = 310.7e3", "filter.stopband_hz"),
    ("stopband_hz = [310.7e3, 515.0e3]", "stopband_hz = [310.7e3, 515.0e3, 600e3]",
     "filter.stopband_hz"),
    ("stopband_hz = [310.7e3, 515.0e3]", "stopband_hz = [310.7e3, \"515.0e3\"]", "filter.stopband_hz"),
    ("ripple_band_hz = [380e3, 420e3]", "ripple_band_hz = [380e3]", "window.ripple_band_hz"),
    ("supply_ua = 40.0", "supply_ua = \"40 uA\"", "budget.supply_ua"),
    ("output_load_pf = 0.2", "output_load_pf = \"0.5\"", "ideal.output_load_pf"),
])
def test_wrong_type(tmp_path, old, new, field):
    refused(edited(tmp_path, (old, new)), field)


def test_integer_for_float_is_accepted(tmp_path):
    result = accepted(edited(tmp_path, ("supply_ua = 40.0", "supply_ua = 40")))
    assert result.budget.supply_ua == 40.0 and isinstance(result.budget.supply_ua, float)


def test_lowpass_with_two_edges(tmp_path):
    refused(edited(tmp_path, *lowpass(stopband="[800e3, 900e3]")), "filter.stopband_hz")


# Zero and negative values

POSITIVE = [
    ("centre_hz = 400e3", "centre_hz = {}", "filter.centre_hz"),
    ("bandwidth_hz = 40e3", "bandwidth_hz = {}", "filter.bandwidth_hz"),
    ("ripple_db = 0.1", "ripple_db = {}", "filter.ripple_db"),
    ("stopband_db = 50.0", "stopband_db = {}", "filter.stopband_db"),
    ("stopband_hz = [310.7e3, 515.0e3]", "stopband_hz = [{}, 515.0e3]", "filter.stopband_hz"),
    ("stopband_hz = [310.7e3, 515.0e3]", "stopband_hz = [310.7e3, {}]", "filter.stopband_hz"),
    ("order = 3 ", "order = {} ", "filter.order"),
    ("input_peak_v = 0.2", "input_peak_v = {}", "level.input_peak_v"),
    ("internal_peak_v = 0.04", "internal_peak_v = {}", "level.internal_peak_v"),
    ("supply_ua = 40.0", "supply_ua = {}", "budget.supply_ua"),
    ("supply_ss_ua = 38.0", "supply_ss_ua = {}", "budget.supply_ss_ua"),
    ("ripple_band_hz = [380e3, 420e3]", "ripple_band_hz = [{}, 420e3]", "window.ripple_band_hz"),
    ("ripple_band_hz = [380e3, 420e3]", "ripple_band_hz = [380e3, {}]", "window.ripple_band_hz"),
    ("ripple_max_db = 0.5", "ripple_max_db = {}", "window.ripple_max_db"),
    ("attenuation_min_db = 45.0", "attenuation_min_db = {}", "window.attenuation_min_db"),
    ("g_us = 5.0", "g_us = {}", "ideal.g_us"),
]


@pytest.mark.parametrize("value", ["0", "-1"])
@pytest.mark.parametrize("old, new, field", POSITIVE, ids=[f"{field}_{index}" for index, (_, _, field)
                                                           in enumerate(POSITIVE)])
def test_zero_or_negative(tmp_path, old, new, field, value):
    message = refused(edited(tmp_path, (old, new.format(value))), field)
    assert "positive" in message


def test_output_load_may_be_zero(tmp_path):
    assert accepted(edited(tmp_path, ("output_load_pf = 0.2", "output_load_pf = 0.0"))).ideal.output_load_pf == 0.0


def test_output_load_not_negative(tmp_path):
    refused(edited(tmp_path, ("output_load_pf = 0.2", "output_load_pf = -1e-6")), "ideal.output_load_pf")


# Contradictions

def test_ripple_equal_to_stopband(tmp_path):
    refused(edited(tmp_path, ("ripple_db = 0.1", "ripple_db = 50.0")), "filter.ripple_db")


def test_ripple_above_stopband(tmp_path):
    refused(edited(tmp_path, ("ripple_db = 0.1", "ripple_db = 60.0")), "filter.ripple_db")


def test_ripple_just_below_stopband(tmp_path):
    accepted(edited(tmp_path, ("ripple_db = 0.1", "ripple_db = 49.9")))


@pytest.mark.parametrize("edges, field", [
    ("[380.5e3, 515.0e3]", "filter.stopband_hz"),
    ("[380.49e3, 515.0e3]", "filter.order"),
    ("[310.7e3, 420.49e3]", "filter.stopband_hz"),
    ("[310.7e3, 420.5e3]", "filter.order"),
    ("[515.0e3, 310.7e3]", "filter.stopband_hz"),
    ("[400e3, 400e3]", "filter.stopband_hz"),
], ids=["lower_inside", "lower_outside", "upper_inside", "upper_outside", "reversed", "equal"])
def test_bandpass_stopband_against_passband(tmp_path, edges, field):
    # Edges just outside the passband pass this check and are then too close for order 3
    refused(edited(tmp_path, ("stopband_hz = [310.7e3, 515.0e3]", f"stopband_hz = {edges}")), field)


@pytest.mark.parametrize("edge, field", [
    ("400e3", "filter.stopband_hz"),
    ("300e3", "filter.stopband_hz"),
    ("400.1e3", "filter.order"),
], ids=["at_edge", "below_edge", "just_above_edge"])
def test_lowpass_stopband_against_passband(tmp_path, edge, field):
    refused(edited(tmp_path, *lowpass(stopband=edge)), field)


def test_bandwidth_equal_to_centre(tmp_path):
    refused(edited(tmp_path, ("bandwidth_hz = 40e3", "bandwidth_hz = 400e3")), "filter.bandwidth_hz")


def test_bandwidth_just_below_centre(tmp_path):
    # The bandwidth itself passes and the stopband edges then fall in the passband
    refused(edited(tmp_path, ("bandwidth_hz = 40e3", "bandwidth_hz = 399.9e3")), "filter.stopband_hz")


def test_internal_level_above_input_is_allowed(tmp_path):
    result = accepted(edited(tmp_path, ("internal_peak_v = 0.04", "internal_peak_v = 0.3")))
    assert result.level.internal_peak_v > result.level.input_peak_v


@pytest.mark.parametrize("band", ["[400e3, 420e3]", "[380e3, 400e3]", "[420e3, 380e3]",
                                  "[410e3, 420e3]", "[380e3, 390e3]"],
                         ids=["lower_at_centre", "upper_at_centre", "reversed", "above", "below"])
def test_ripple_band_off_centre(tmp_path, band):
    refused(edited(tmp_path, ("ripple_band_hz = [380e3, 420e3]", f"ripple_band_hz = {band}")),
            "window.ripple_band_hz")


def test_ripple_band_just_around_centre(tmp_path):
    accepted(edited(tmp_path, ("ripple_band_hz = [380e3, 420e3]", "ripple_band_hz = [399.99e3, 400.01e3]")))


@pytest.mark.parametrize("band, good", [("[10e3, 400e3]", True), ("[10e3, 400.1e3]", False),
                                        ("[390e3, 10e3]", False)],
                         ids=["up_to_edge", "past_edge", "reversed"])
def test_lowpass_ripple_band(tmp_path, band, good):
    path = edited(tmp_path, *lowpass(band=band))
    if good:
        accepted(path)
    else:
        refused(path, "window.ripple_band_hz")


def test_supply_ss_equal_to_supply(tmp_path):
    accepted(edited(tmp_path, ("supply_ss_ua = 38.0", "supply_ss_ua = 40.0")))


def test_supply_ss_above_supply(tmp_path):
    refused(edited(tmp_path, ("supply_ss_ua = 38.0", "supply_ss_ua = 40.01")), "budget.supply_ss_ua")


# Unrealisable orders

@pytest.mark.parametrize("order, fragment", [("2", "even"), ("4", "even"), ("16", "even"),
                                             ("17", "above"), ("1001", "above")])
def test_order_not_allowed(tmp_path, order, fragment):
    assert fragment in refused(edited(tmp_path, ("order = 3 ", f"order = {order} ")), "filter.order")


def test_highest_order_is_allowed(tmp_path):
    assert accepted(edited(tmp_path, ("order = 3 ", "order = 15 "))).order == 15


def test_order_one_too_low(tmp_path):
    message = refused(edited(tmp_path, ("stopband_db = 50.0", "stopband_db = 60.0")), "filter.order")
    assert message == ("filter.order: 3 is too low, the elliptic approximation reaches 41.66 dB "
                       "at the lower stopband edge (310.7 kHz) against 60 dB")


def test_order_one_far_too_low(tmp_path):
    message = refused(edited(tmp_path, ("order = 3 ", "order = 1 ")), "filter.order")
    assert "1 is too low" in message


@pytest.mark.parametrize("edges, worst", [
    ("[310.8e3, 515.0e3]", "lower stopband edge (310.8 kHz)"),
    ("[310.7e3, 514.8e3]", "upper stopband edge (514.8 kHz)"),
    ("[310.9e3, 514.8e3]", "lower stopband edge (310.9 kHz)"),
    ("[310.8e3, 514.6e3]", "upper stopband edge (514.6 kHz)"),
], ids=["lower_only", "upper_only", "lower_worse", "upper_worse"])
def test_order_too_low_names_worst_edge(tmp_path, edges, worst):
    path = edited(tmp_path, ("stopband_hz = [310.7e3, 515.0e3]", f"stopband_hz = {edges}"))
    assert worst in refused(path, "filter.order")


def test_edges_just_past_the_allowance(tmp_path):
    # 310.6 and 515.1 kHz reach 50 dB outright, 310.7 and 515.0 kHz only within the allowance
    accepted(edited(tmp_path, ("stopband_hz = [310.7e3, 515.0e3]", "stopband_hz = [310.6e3, 515.1e3]")))


# Unknown names

@pytest.mark.parametrize("old, new, field", [
    ("response = \"bandpass\"", "response = \"highpass\"", "filter.response"),
    ("approximation = \"elliptic\"", "approximation = \"bessel\"", "filter.approximation"),
    ("decomposition = \"left_inverse_2\"", "decomposition = \"left_inverse_3\"", "filter.decomposition"),
    ("kit = \"ihp-sg13g2\"", "kit = \"nokit\"", "filter.kit"),
])
def test_unknown_name(tmp_path, old, new, field):
    assert "unknown" in refused(edited(tmp_path, (old, new)), field)


@pytest.mark.parametrize("name", ["topological", "left_direct", "left_inverse_1", "left_inverse_2",
                                  "right_inverse", "right_direct"])
def test_every_decomposition_is_known(tmp_path, name):
    path = edited(tmp_path, ("decomposition = \"left_inverse_2\"", f"decomposition = \"{name}\""))
    assert accepted(path).decomposition == name


# Phase span of the window

@pytest.mark.parametrize("span, good", [
    ("[-0.10, 0.05]", True), ("[0.0, 0.0]", True), ("[-5.0, 5.0]", True),
    ("[0.01, 0.05]", False), ("[-0.10, -0.01]", False), ("[-5.01, 0.05]", False),
    ("[-0.10]", False), ("\"lag\"", False)])
def test_phase_span(tmp_path, span, good):
    path = edited(tmp_path, ("phase_deg = [-0.10, 0.05]", f"phase_deg = {span}"))
    if good:
        accepted(path)
    else:
        refused(path, "window.phase_deg")


# Tolerances of the prototype search

TEXT = DEFAULT.read_text()
TOLERANCE = TEXT[TEXT.index("[tolerance]"):TEXT.index("[tuning]")]


def test_tolerance_section_missing(tmp_path):
    assert "missing" in refused(edited(tmp_path, (TOLERANCE, "")), "tolerance")


@pytest.mark.parametrize("old, new, field", [
    ("coupling_rel = 0.01", "coupling_rel = \"1%\"", "tolerance.coupling_rel"),
    ("coupling_rel = 0.01", "coupling_rel = 1.0", "tolerance.coupling_rel"),
    ("coupling_abs_ff = 0.1", "coupling_abs_ff = -0.1", "tolerance.coupling_abs_ff"),
    ("load_rel = 0.10", "load_rel = -0.01", "tolerance.load_rel"),
    ("cmim_rel = 0.10", "cmim_rel = nan", "tolerance.cmim_rel"),
    ("yield_min = 0.95", "yield_min = 95", "tolerance.yield_min"),
    ("yield_min = 0.95", "yield_min = 0", "tolerance.yield_min"),
    ("yield_samples = 400", "yield_samples = 400.0", "tolerance.yield_samples"),
    ("yield_samples = 400", "yield_samples = 0", "tolerance.yield_samples"),
    ("yield_seed = 1", "yield_seed = -1", "tolerance.yield_seed"),
    ("yield_seed = 1", "yield_seed = true", "tolerance.yield_seed"),
    ("yield_seed = 1", "yield_seeds = 1", "tolerance.yield_seeds"),
], ids=["coupling_text", "coupling_whole", "absolute_negative", "load_negative", "cmim_nan",
        "yield_percent", "yield_zero", "samples_float", "samples_zero", "seed_negative",
        "seed_bool", "field_typo"])
def test_malformed_tolerance_stops_with_one_message(tmp_path, old, new, field):
    refused(edited(tmp_path, (old, new)), field)


@pytest.mark.parametrize("old, new", [
    ("yield_min = 0.95", "yield_min = 1"), ("coupling_rel = 0.01", "coupling_rel = 0"),
    ("coupling_rel = 0.01", "coupling_rel = 0.999"), ("yield_seed = 1", "yield_seed = 0")])
def test_tolerance_edges_are_accepted(tmp_path, old, new):
    accepted(edited(tmp_path, (old, new)))


# Tuning span

TUNING = TEXT[TEXT.index("[tuning]"):]
SPAN = "span_hz = [300e3, 530e3]"


def test_default_tuning_span():
    assert accepted(DEFAULT).tuning == spec.Tuning(span_hz=(300e3, 530e3))


def test_tuning_section_missing(tmp_path):
    assert "missing" in refused(edited(tmp_path, (TUNING, "")), "tuning")


@pytest.mark.parametrize("new", [
    "span_hz = [400e3, 530e3]", "span_hz = [300e3, 400e3]", "span_hz = [530e3, 300e3]",
    "span_hz = [300e3]", "span_hz = [-300e3, 530e3]", "span_hz = \"300 to 530 kHz\"",
    "spans_hz = [300e3, 530e3]"],
    ids=["low_at_centre", "high_at_centre", "reversed", "one_edge", "negative", "text", "typo"])
def test_malformed_tuning_span_stops_with_one_message(tmp_path, new):
    field = "tuning.spans_hz" if new.startswith("spans") else "tuning.span_hz"
    refused(edited(tmp_path, (SPAN, new)), field)


@pytest.mark.parametrize("new", ["span_hz = [399.999e3, 530e3]", "span_hz = [300e3, 400.001e3]"])
def test_tuning_span_just_round_the_centre_is_accepted(tmp_path, new):
    accepted(edited(tmp_path, (SPAN, new)))
