"""Low-pass approximations"""

import math
import numbers

import numpy as np
from scipy import signal

KINDS = ("butterworth", "chebyshev", "elliptic")


class ApproximationError(ValueError):
    pass


def _level(value, what):
    """A positive, finite level in dB, or a plain error."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ApproximationError(f"{what} {value!r} is not a number of dB")
    if not math.isfinite(value) or value <= 0:
        raise ApproximationError(f"{what} {value!r} dB must be above 0 dB")
    return float(value)


def lowpass(kind, order, ripple_db=None, stopband_db=None):
    """Zeros, poles and gain of the low-pass with its passband edge at 1 rad/s."""
    if not isinstance(kind, str) or kind not in KINDS:
        raise ApproximationError(f"unknown approximation {kind!r}")
    if isinstance(order, bool) or not isinstance(order, numbers.Integral):
        raise ApproximationError(f"order {order!r} is not a whole number")
    if order < 1:
        raise ApproximationError(f"order {order} is below 1")
    if ripple_db is not None or kind != "butterworth":
        ripple_db = _level(ripple_db, "passband ripple")
    if stopband_db is not None or kind == "elliptic":
        stopband_db = _level(stopband_db, "stopband attenuation")
        if stopband_db <= (ripple_db or 0):
            raise ApproximationError(f"stopband attenuation {stopband_db} dB is not above "
                                     f"the passband ripple {ripple_db} dB")
    if kind == "butterworth":
        zeros, poles, gain = signal.buttap(order)
    elif kind == "chebyshev":
        zeros, poles, gain = signal.cheb1ap(order, ripple_db)
    else:
        zeros, poles, gain = signal.ellipap(order, ripple_db, stopband_db)

    # Widen to 1-d, because ellipap returns a bare scalar pole at first order
    return np.atleast_1d(zeros), np.atleast_1d(poles), gain


def response(zpk, omega):
    zeros, poles, gain = zpk
    s = 1j * np.asarray(omega, dtype=float)
    value = gain * np.ones_like(s)
    for zero in zeros:
        value = value * (s - zero)
    for pole in poles:
        value = value / (s - pole)
    return value


def least_order(kind, ripple_db, stopband_db, stopband_edge):
    """Least order that reaches stopband_db at stopband_edge (rad/s, passband edge 1)."""
    if kind == "butterworth":
        order, _ = signal.buttord(1.0, stopband_edge, ripple_db, stopband_db, analog=True)
    elif kind == "chebyshev":
        order, _ = signal.cheb1ord(1.0, stopband_edge, ripple_db, stopband_db, analog=True)
    elif kind == "elliptic":
        order, _ = signal.ellipord(1.0, stopband_edge, ripple_db, stopband_db, analog=True)
    else:
        raise ApproximationError(f"unknown approximation {kind!r}")
    return int(order)


def stopband_edge(zpk, stopband_db):
    """Lowest frequency above the passband edge from which the loss stays above stopband_db."""
    omega = np.geomspace(1.0, 1e3, 200001)
    loss = -20 * np.log10(np.maximum(np.abs(response(zpk, omega)), 1e-300))
    below = np.nonzero(loss < stopband_db - 1e-9)[0]
    if len(below) == 0 or below[-1] + 1 >= len(omega):
        raise ApproximationError(f"no stopband edge at {stopband_db} dB below 1000 rad/s")
    index = below[-1]

    def excess(w):
        return -20 * np.log10(abs(response(zpk, [w])[0])) - stopband_db

    from scipy.optimize import brentq
    return brentq(excess, omega[index], omega[index + 1], xtol=1e-14)
