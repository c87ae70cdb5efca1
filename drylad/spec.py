"""Filter specification reader"""

import difflib
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import approx
from .decompose import NAMES as DECOMPOSITIONS

RESPONSES = ("bandpass", "lowpass")
KITS = ("ihp-sg13g2",)
MAX_ORDER = 15

# Edges in a spec are written to 0.1 kHz, so the order check allows this much short of stopband_db
ALLOWANCE_DB = 0.1

FIELDS = {
    "filter": ("name", "response", "approximation", "centre_hz", "bandwidth_hz", "ripple_db",
               "stopband_db", "stopband_hz", "order", "decomposition", "kit"),
    "level": ("input_peak_v", "internal_peak_v"),
    "budget": ("supply_ua", "supply_ss_ua"),
    "window": ("ripple_band_hz", "ripple_max_db", "attenuation_min_db", "phase_deg"),
    "ideal": ("g_us", "output_load_pf"),
    "tolerance": ("coupling_rel", "coupling_abs_ff", "load_rel", "cmim_rel", "yield_min",
                  "yield_samples", "yield_seed"),
    "tuning": ("span_hz",),
}


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Level:
    input_peak_v: float
    internal_peak_v: float


@dataclass(frozen=True)
class Budget:
    supply_ua: float
    supply_ss_ua: float


@dataclass(frozen=True)
class Window:
    ripple_band_hz: tuple
    ripple_max_db: float
    attenuation_min_db: float
    phase_deg: tuple


@dataclass(frozen=True)
class Ideal:
    g_us: float
    output_load_pf: float


@dataclass(frozen=True)
class Tuning:
    """Centre frequencies that the tuning input must reach at every corner."""
    span_hz: tuple


@dataclass(frozen=True)
class Tolerance:
    coupling_rel: float
    coupling_abs_ff: float
    load_rel: float
    cmim_rel: float
    yield_min: float
    yield_samples: int
    yield_seed: int


@dataclass(frozen=True)
class Spec:
    """Fields of the [filter] table, then one small record per other table.

    A lowpass has bandwidth_hz None and a stopband_hz tuple of one edge.
    """
    name: str
    response: str
    approximation: str
    centre_hz: float
    bandwidth_hz: float | None
    ripple_db: float
    stopband_db: float
    stopband_hz: tuple
    order: int
    order_estimated: bool
    decomposition: str
    kit: str
    level: Level
    budget: Budget
    window: Window
    ideal: Ideal
    tolerance: Tolerance
    tuning: Tuning


def passband_edges(spec):
    """Passband edges (fl, fh) in Hz; a low-pass gives (0, centre_hz)."""
    return _edges(spec.response, spec.centre_hz, spec.bandwidth_hz)


def lowpass_edge(spec, frequency_hz):
    """Frequency of the low-pass prototype (rad/s, passband edge 1) that frequency_hz maps to."""
    if not frequency_hz > 0:
        raise ValueError(f"frequency {frequency_hz} Hz is not positive")
    return _prototype(spec.response, spec.centre_hz, spec.bandwidth_hz, frequency_hz)


def stopband_loss(kind, order, ripple_db, stopband_db, omega):
    """Loss in dB of the low-pass approximation at omega, relative to DC."""
    zeros, poles, gain = approx.lowpass(kind, order, ripple_db, stopband_db)

    # Widen to 1-d because ellipap returns a bare pole for order 1
    zpk = (np.atleast_1d(zeros), np.atleast_1d(poles), gain)
    dc, edge = np.abs(approx.response(zpk, [0.0, omega]))
    if edge == 0:
        return math.inf
    return float(20 * np.log10(dc / edge))


def read(path):
    """Read and check a filter specification."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_bytes().decode("utf-8"))
    except FileNotFoundError:
        raise SpecError(f"{path}: no such spec file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: cannot be read ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from None

    # Check the table layout
    for section in data:
        if section not in FIELDS:
            raise SpecError(f"{section}: unknown section{_hint(section, FIELDS)}")
    for section, names in FIELDS.items():
        table = data.get(section)
        if table is None:
            raise SpecError(f"{section}: section is missing")
        if not isinstance(table, dict):
            raise SpecError(f"{section}: must be a table")
        for key in table:
            if key not in names:
                raise SpecError(f"{section}.{key}: unknown field{_hint(key, names)}")

    # Read the filter table
    table = data["filter"]
    name = _text(table, "filter", "name")
    if not re.fullmatch(r"[A-Za-z0-9_-]+", name):
        raise SpecError(f"filter.name: {name!r} must be letters, digits, '_' or '-'")
    response = _choice(table, "filter", "response", RESPONSES)
    approximation = _choice(table, "filter", "approximation", approx.KINDS)
    centre = _positive(table, "filter", "centre_hz")
    if response == "bandpass":
        bandwidth = _positive(table, "filter", "bandwidth_hz")
    elif "bandwidth_hz" in table:
        raise SpecError("filter.bandwidth_hz: applies to a bandpass response only")
    else:
        bandwidth = None
    ripple = _positive(table, "filter", "ripple_db")
    stopband_db = _positive(table, "filter", "stopband_db")
    stopband_hz = _stopband_hz(table, response)
    order = _order(table)
    decomposition = _choice(table, "filter", "decomposition", DECOMPOSITIONS)
    kit = _choice(table, "filter", "kit", KITS)

    # Read the other tables
    table = data["level"]
    level = Level(_positive(table, "level", "input_peak_v"),
                  _positive(table, "level", "internal_peak_v"))
    table = data["budget"]
    budget = Budget(_positive(table, "budget", "supply_ua"),
                    _positive(table, "budget", "supply_ss_ua"))
    table = data["window"]
    window = Window(_positive_pair(table, "window", "ripple_band_hz"),
                    _positive(table, "window", "ripple_max_db"),
                    _positive(table, "window", "attenuation_min_db"),
                    _phase_span(table))
    table = data["ideal"]
    ideal = Ideal(_positive(table, "ideal", "g_us"),
                  _number(table, "ideal", "output_load_pf", lowest=0.0))
    tolerance = _tolerance(data["tolerance"])
    tuning = Tuning(_positive_pair(data["tuning"], "tuning", "span_hz"))

    # Check the filter for contradictions
    if ripple >= stopband_db:
        raise SpecError(f"filter.ripple_db: {ripple:g} dB must be below stopband_db ({stopband_db:g} dB)")
    if response == "bandpass" and bandwidth >= centre:
        raise SpecError(f"filter.bandwidth_hz: {_khz(bandwidth)} must be below centre_hz ({_khz(centre)})")
    low, high = _edges(response, centre, bandwidth)
    if response == "bandpass":
        lower, upper = stopband_hz
        if lower >= upper:
            raise SpecError(f"filter.stopband_hz: the lower edge {_khz(lower)} must come before "
                            f"the upper edge {_khz(upper)}")
        if lower >= low:
            raise SpecError(f"filter.stopband_hz: lower edge {_khz(lower)} is not below the "
                            f"passband, which starts at {_khz(low)}")
        if upper <= high:
            raise SpecError(f"filter.stopband_hz: upper edge {_khz(upper)} is not above the "
                            f"passband, which ends at {_khz(high)}")
    elif stopband_hz[0] <= centre:
        raise SpecError(f"filter.stopband_hz: {_khz(stopband_hz[0])} must be above the passband "
                        f"edge centre_hz ({_khz(centre)})")

    # Check the window, the level and the budget
    band_low, band_high = window.ripple_band_hz
    if response == "bandpass" and not band_low < centre < band_high:
        raise SpecError(f"window.ripple_band_hz: {_khz(band_low)} to {_khz(band_high)} must "
                        f"enclose centre_hz ({_khz(centre)})")
    if response == "lowpass" and not band_low < band_high <= centre:
        raise SpecError(f"window.ripple_band_hz: {_khz(band_low)} to {_khz(band_high)} must be an "
                        f"increasing pair inside the passband, up to centre_hz ({_khz(centre)})")
    span_low, span_high = tuning.span_hz
    if not span_low < centre < span_high:
        raise SpecError(f"tuning.span_hz: {_khz(span_low)} to {_khz(span_high)} must be an "
                        f"increasing pair around centre_hz ({_khz(centre)})")
    if budget.supply_ss_ua > budget.supply_ua:
        raise SpecError(f"budget.supply_ss_ua: {budget.supply_ss_ua:g} uA is above "
                        f"supply_ua ({budget.supply_ua:g} uA)")

    # Check or estimate the order
    if response == "bandpass":
        labels = ("lower stopband edge", "upper stopband edge")
    else:
        labels = ("stopband edge",)
    edges = [(label, frequency, _prototype(response, centre, bandwidth, frequency))
             for label, frequency in zip(labels, stopband_hz)]
    estimated = order == "estimate"
    if estimated:
        for candidate in range(1, MAX_ORDER + 1, 2):
            if _shortfall(approximation, candidate, ripple, stopband_db, edges) is None:
                order = candidate
                break
        else:
            where, frequency, loss = _shortfall(approximation, MAX_ORDER, ripple, stopband_db, edges)
            raise SpecError(f"filter.order: no odd order up to {MAX_ORDER} is enough, the "
                            f"{approximation} approximation of order {MAX_ORDER} reaches "
                            f"{loss:.2f} dB at the {where} ({_khz(frequency)}) against {stopband_db:g} dB")
    else:
        shortfall = _shortfall(approximation, order, ripple, stopband_db, edges)
        if shortfall is not None:
            where, frequency, loss = shortfall
            raise SpecError(f"filter.order: {order} is too low, the {approximation} approximation "
                            f"reaches {loss:.2f} dB at the {where} ({_khz(frequency)}) "
                            f"against {stopband_db:g} dB")

    return Spec(name=name, response=response, approximation=approximation, centre_hz=centre,
                bandwidth_hz=bandwidth, ripple_db=ripple, stopband_db=stopband_db,
                stopband_hz=stopband_hz, order=order, order_estimated=estimated,
                decomposition=decomposition, kit=kit, level=level, budget=budget,
                window=window, ideal=ideal, tolerance=tolerance, tuning=tuning)


def _edges(response, centre, bandwidth):
    if response == "lowpass":
        return 0.0, centre
    low = (math.sqrt(bandwidth ** 2 + 4 * centre ** 2) - bandwidth) / 2
    return low, low + bandwidth


def _prototype(response, centre, bandwidth, frequency):
    if response == "lowpass":
        return frequency / centre
    return abs(frequency / centre - centre / frequency) * centre / bandwidth


def _shortfall(kind, order, ripple, stopband_db, edges):
    """Worst edge that misses stopband_db by more than the allowance, or None."""
    worst = None
    for where, frequency, omega in edges:
        loss = stopband_loss(kind, order, ripple, stopband_db, omega)
        if loss < stopband_db - ALLOWANCE_DB and (worst is None or loss < worst[2]):
            worst = (where, frequency, loss)
    return worst


def _hint(key, names):
    close = difflib.get_close_matches(key, list(names), n=1)
    return f", did you mean {close[0]}?" if close else ""


def _khz(frequency):
    return f"{frequency / 1e3:.7g} kHz"


def _value(table, section, key):
    if key not in table:
        raise SpecError(f"{section}.{key}: field is missing")
    return table[key]


def _text(table, section, key):
    value = _value(table, section, key)
    if not isinstance(value, str):
        raise SpecError(f"{section}.{key}: must be a string, got {value!r}")
    return value


def _choice(table, section, key, known):
    value = _text(table, section, key)
    if value not in known:
        raise SpecError(f"{section}.{key}: unknown {key} {value!r}, known: {', '.join(known)}")
    return value


def _check_number(value, field, lowest=None):
    # Reject booleans, which Python counts as integers
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{field}: must be a number, got {value!r}")
    if not math.isfinite(value):
        raise SpecError(f"{field}: must be finite, got {value!r}")
    if lowest is None and value <= 0:
        raise SpecError(f"{field}: {value:g} must be positive")
    if lowest is not None and value < lowest:
        raise SpecError(f"{field}: {value:g} must not be below {lowest:g}")
    return float(value)


def _number(table, section, key, lowest):
    return _check_number(_value(table, section, key), f"{section}.{key}", lowest)


def _positive(table, section, key):
    return _check_number(_value(table, section, key), f"{section}.{key}")


def _positive_pair(table, section, key):
    value = _value(table, section, key)
    if not isinstance(value, list) or len(value) != 2:
        raise SpecError(f"{section}.{key}: must be a list of two numbers, got {value!r}")
    return tuple(_check_number(item, f"{section}.{key}") for item in value)


def _phase_span(table):
    value = _value(table, "window", "phase_deg")
    if not isinstance(value, list) or len(value) != 2:
        raise SpecError(f"window.phase_deg: must be a list of two numbers, got {value!r}")
    lag, lead = (_check_number(item, "window.phase_deg", lowest=-math.inf) for item in value)
    if not lag <= 0 <= lead:
        raise SpecError(f"window.phase_deg: {lag:g} to {lead:g} degree must span zero")
    if max(-lag, lead) > 5:
        raise SpecError(f"window.phase_deg: {lag:g} to {lead:g} degree is beyond 5 degrees, "
                        "where the constant-phase model of the ladder no longer holds")
    return lag, lead


def _fraction(table, key, top=1.0):
    value = _number(table, "tolerance", key, lowest=0.0)
    if value >= top:
        raise SpecError(f"tolerance.{key}: {value:g} must be below {top:g}")
    return value


def _whole(table, key, lowest):
    value = _value(table, "tolerance", key)
    if isinstance(value, bool) or not isinstance(value, int):
        raise SpecError(f"tolerance.{key}: must be a whole number, got {value!r}")
    if value < lowest:
        raise SpecError(f"tolerance.{key}: {value} must not be below {lowest}")
    return value


def _tolerance(table):
    share = _positive(table, "tolerance", "yield_min")
    if share > 1:
        raise SpecError(f"tolerance.yield_min: {share:g} is a share and must not be above 1")
    return Tolerance(_fraction(table, "coupling_rel"),
                     _number(table, "tolerance", "coupling_abs_ff", lowest=0.0),
                     _fraction(table, "load_rel"), _fraction(table, "cmim_rel"), share,
                     _whole(table, "yield_samples", 1), _whole(table, "yield_seed", 0))


def _stopband_hz(table, response):
    if response == "bandpass":
        return _positive_pair(table, "filter", "stopband_hz")
    value = _value(table, "filter", "stopband_hz")
    if isinstance(value, list):
        if len(value) != 1:
            raise SpecError(f"filter.stopband_hz: a lowpass takes one edge, got {value!r}")
        value = value[0]
    return (_check_number(value, "filter.stopband_hz"),)


def _order(table):
    value = _value(table, "filter", "order")
    if value == "estimate":
        return value
    if isinstance(value, bool) or not isinstance(value, int):
        raise SpecError(f"filter.order: must be a whole number or \"estimate\", got {value!r}")
    if value < 1:
        raise SpecError(f"filter.order: {value} must be positive")
    if value % 2 == 0:
        raise SpecError(f"filter.order: {value} is even, equal terminations need an odd order")
    if value > MAX_ORDER:
        raise SpecError(f"filter.order: {value} is above the highest order {MAX_ORDER}")
    return value
