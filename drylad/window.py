"""Centre-frequency window of a band-pass prototype"""

from dataclasses import dataclass
from itertools import product

import numpy as np

from . import approx

# Centre errors are scanned in steps of 0.1% over +-5%, then each edge is bisected to 1e-7
STEP = 1e-3
SPAN = 0.05
BISECTIONS = 14

# The prototype searches are relative to the specification's bandwidth: the coarse grid runs
# from 1 to 1.5 times it in steps of 1/16, the pattern search starts with a step of 1/32 of
# it, and a bandwidth is kept to six significant figures
BANDWIDTHS = np.arange(1.0, 1.5001, 0.0625)
BANDWIDTH_STEP = 0.03125
DIGITS = 6


class WindowError(ValueError):
    pass


@dataclass(frozen=True)
class Limits:
    centre_hz: float
    ripple_band_hz: tuple
    ripple_max_db: float
    stopband_hz: tuple
    attenuation_min_db: float


@dataclass(frozen=True)
class Prototype:
    """Band-pass from a low-pass zpk with its passband edge at 1 rad/s, centred on centre_hz."""
    kind: str
    order: int
    ripple_db: float
    stopband_db: float
    bandwidth_hz: float
    centre_hz: float

    @property
    def zpk(self):
        return approx.lowpass(self.kind, self.order, self.ripple_db, self.stopband_db)

    def gain_db(self, frequency_hz, error=0.0, zpk=None, phase_deg=0.0):
        """Gain of the doubly terminated ladder (passband 0.5) with its centre moved by error.

        An excess phase phi in every transconductance of a Left Inverse type 2 ladder with
        C = Gamma turns (G + s C + Gamma/s) into (G + p C + Gamma/p) with p = s exp(-j phi),
        so the ladder is evaluated at that complex frequency.
        """
        zeros, poles, gain = self.zpk if zpk is None else zpk
        centre = self.centre_hz * (1 + np.asarray(error, dtype=float))
        ratio = np.asarray(frequency_hz, dtype=float) / centre
        s = 1j * ratio * np.exp(-1j * np.radians(phase_deg))
        lowpass = (s * s + 1) / (s * self.bandwidth_hz / self.centre_hz)
        value = gain * np.ones_like(lowpass)
        for zero in zeros:
            value = value * (lowpass - zero)
        for pole in poles:
            value = value / (lowpass - pole)
        return 20 * np.log10(np.maximum(0.5 * np.abs(value), 1e-300))

    def as_dict(self):
        return {"approximation": self.kind, "order": self.order, "ripple_db": self.ripple_db,
                "stopband_db": self.stopband_db, "bandwidth_hz": self.bandwidth_hz,
                "centre_hz": self.centre_hz}


def _grids(limits):
    low, high = limits.ripple_band_hz
    ripple = np.linspace(low, high, 401)
    lower = np.geomspace(limits.centre_hz / 100, limits.stopband_hz[0], 800)
    upper = np.geomspace(limits.stopband_hz[1], limits.centre_hz * 100, 800)
    passband = np.linspace(limits.centre_hz * 0.85, limits.centre_hz * 1.15, 601)
    return ripple, passband, np.concatenate([lower, upper])


def figures(prototype, limits, errors, zpk=None, phase_deg=0.0):
    """Ripple (peak to peak over the ripple band) and least attenuation over both stopbands."""
    zpk = prototype.zpk if zpk is None else zpk
    errors = np.atleast_1d(np.asarray(errors, dtype=float))[:, None]
    ripple_f, passband_f, stop_f = _grids(limits)
    in_band = prototype.gain_db(ripple_f[None, :], errors, zpk, phase_deg)
    peak = np.maximum(prototype.gain_db(passband_f[None, :], errors, zpk, phase_deg).max(axis=1),
                      in_band.max(axis=1))
    ripple = in_band.max(axis=1) - in_band.min(axis=1)
    attenuation = peak - prototype.gain_db(stop_f[None, :], errors, zpk, phase_deg).max(axis=1)
    return ripple, attenuation


def _passes(prototype, limits, errors, zpk, which, phases):
    ok = np.ones(len(np.atleast_1d(errors)), dtype=bool)
    for phase in phases:
        ripple, attenuation = figures(prototype, limits, errors, zpk, phase)
        ripple_ok = ripple <= limits.ripple_max_db
        stop_ok = attenuation >= limits.attenuation_min_db
        ok &= {"ripple": ripple_ok, "stopband": stop_ok, "both": ripple_ok & stop_ok}[which]
    return ok


def window(prototype, limits, which="both", phases=(0.0,)):
    """Centre errors (fractions) around zero over which the limits hold at every phase given."""
    zpk = prototype.zpk
    if not _passes(prototype, limits, [0.0], zpk, which, phases)[0]:
        return None
    steps = np.arange(STEP, SPAN + STEP / 2, STEP)
    edges = []
    for sign in (-1, 1):
        errors = sign * steps
        ok = _passes(prototype, limits, errors, zpk, which, phases)
        failing = np.nonzero(~ok)[0]
        if len(failing) == 0:
            raise WindowError(f"the window reaches the scan limit of {sign * SPAN:+.0%}")
        first = failing[0]
        inside = 0.0 if first == 0 else errors[first - 1]
        outside = errors[first]
        for _ in range(BISECTIONS):
            middle = (inside + outside) / 2
            if _passes(prototype, limits, [middle], zpk, which, phases)[0]:
                inside = middle
            else:
                outside = middle
        edges.append(float(inside))
    return tuple(edges)


def phase_window(prototype, limits, step=0.01, span=5.0):
    """Common excess phase (degree) around zero over which the limits hold at the exact centre."""
    zpk = prototype.zpk

    def holds(phase):
        return bool(_passes(prototype, limits, [0.0], zpk, "both", (phase,))[0])

    try:
        return edges_around_zero(holds, step, span, BISECTIONS)
    except ScanLimit as limit:
        raise WindowError(f"the phase window reaches the scan limit of {limit.sign * span:+g} "
                          "degree") from None


class ScanLimit(Exception):
    def __init__(self, sign):
        super().__init__(sign)
        self.sign = sign


def edges_around_zero(holds, step, span, bisections):
    """Edges of the range around zero where holds() is true, stepped out and then bisected.

    None when it fails at zero; ScanLimit when a side runs past span."""
    if not holds(0.0):
        return None
    edges = []
    for sign in (-1, 1):
        inside = 0.0
        while holds(inside + sign * step):
            inside += sign * step
            if abs(inside) > span:
                raise ScanLimit(sign)
        outside = inside + sign * step
        for _ in range(bisections):
            middle = (inside + outside) / 2
            if holds(middle):
                inside = middle
            else:
                outside = middle
        edges.append(float(inside))
    return tuple(edges)


def report(prototype, limits, phases):
    ripple, attenuation = figures(prototype, limits, [0.0])
    return {
        "prototype": prototype.as_dict(),
        "ripple_db": float(ripple[0]),
        "attenuation_db": float(attenuation[0]),
        "window": window(prototype, limits),
        "ripple_window": window(prototype, limits, "ripple"),
        "stopband_window": window(prototype, limits, "stopband"),
        "phases_deg": list(phases),
        "window_over_phases": window(prototype, limits, phases=phases),
        "phase_window_deg": phase_window(prototype, limits),
    }


def margin(edges):
    """Smaller side of a window, the figure a three-sigma error budget is set against."""
    return -1.0 if edges is None else min(-edges[0], edges[1])


def coarse_grid(bandwidth_hz):
    """Ripple (dB), stopband (dB) and bandwidth (Hz) of the search's first pass, around the
    specification's bandwidth."""
    return product(np.arange(0.05, 0.451, 0.05), np.arange(45.0, 55.1, 2.5),
                   bandwidth_hz * BANDWIDTHS)


def significant(value, digits=DIGITS):
    """A value rounded to a number of significant figures."""
    return float(f"{value:.{digits}g}")


def pattern_search(best, value, evaluate, bandwidth_hz, smallest=0.003, ahead=None):
    """Move over the 26 neighbours of (ripple, stopband, bandwidth) while one scores higher,
    halving the steps when none does, until the ripple step is below smallest.

    The bandwidth step starts at BANDWIDTH_STEP of the specification's bandwidth_hz.
    evaluate(point) gives (score, prototype), with a score of None for a prototype that
    does not count. ahead(points), when given, is told at the start of each pass and after
    each move the points that the walk will try, in order, if it makes no further move, so
    that it may score them ahead; it must not change what evaluate gives."""
    point = np.array([best.ripple_db, best.stopband_db, best.bandwidth_hz])
    steps = np.array([0.025, 1.25, BANDWIDTH_STEP * bandwidth_hz])
    directions = [d for d in product((-1, 0, 1), repeat=3) if any(d)]

    def plan(start, moved):
        # Finish this pass, then the next one from here, at the same steps after a move
        points = [point + np.array(direction) * steps for direction in directions[start:]]
        following = steps if moved else steps / 2
        if following[0] >= smallest:
            points += [point + np.array(direction) * following for direction in directions]
        return points

    while steps[0] >= smallest:
        moved = False
        if ahead is not None:
            ahead(plan(0, moved))
        for index, direction in enumerate(directions):
            trial = point + np.array(direction) * steps
            score, candidate = evaluate(trial)
            if score is not None and score > value:
                best, value, point, moved = candidate, score, trial, True
                if ahead is not None:
                    ahead(plan(index + 1, moved))
        if not moved:
            steps = steps / 2
    return best, value


def search(limits, phases, bandwidth_hz, kind="elliptic", order=3, progress=None, grid=None,
           refine=True):
    """Prototype of the given order with the widest window over the phases, searched
    around the specification's bandwidth_hz.

    A coarse grid is followed by a pattern search that halves its steps. The stopband limits
    must hold at zero error and zero phase. The window counted is the smaller of its two
    sides, because the centre-frequency error budget is symmetric.
    """
    tried = 0

    def score(point):
        nonlocal tried
        ripple_db, stopband_db, bandwidth = point
        if ripple_db <= 0 or ripple_db >= stopband_db or bandwidth <= 0:
            return -1.0, None
        candidate = Prototype(kind, order, round(float(ripple_db), 4), round(float(stopband_db), 3),
                              significant(bandwidth), limits.centre_hz)
        tried += 1
        if not _passes(candidate, limits, [0.0], candidate.zpk, "both", phases)[0]:
            return -1.0, candidate
        return margin(window(candidate, limits, phases=phases)), candidate

    best_margin, best = -1.0, None
    if grid is None:
        grid = coarse_grid(bandwidth_hz)
    for point in grid:
        value, candidate = score(point)
        if value > best_margin:
            best_margin, best = value, candidate
    if best is None or best_margin < 0:
        raise WindowError(f"no {kind} prototype of order {order} meets the limits at zero error")
    if progress:
        progress(f"coarse grid: {tried} prototypes, best window +-{best_margin:.2%}")

    # Refine by a pattern search over the 26 neighbours, because the optimum lies on a ridge
    # where stopband and bandwidth must move together
    if refine:
        best, best_margin = pattern_search(best, best_margin, score, bandwidth_hz)
    if progress:
        progress(f"pattern search: {tried} prototypes in all, best window +-{best_margin:.2%}")
    return best, tried
