"""Low-pass approximations"""

import numpy as np
from scipy import signal

KINDS = ("butterworth", "chebyshev", "elliptic")


class ApproximationError(ValueError):
    pass


def lowpass(kind, order, ripple_db=None, stopband_db=None):
    """Zeros, poles and gain of the low-pass with its passband edge at 1 rad/s."""
    if kind not in KINDS:
        raise ApproximationError(f"unknown approximation {kind!r}")
    if order < 1:
        raise ApproximationError(f"order {order} is below 1")
    if kind == "butterworth":
        return signal.buttap(order)
    if kind == "chebyshev":
        return signal.cheb1ap(order, ripple_db)
    return signal.ellipap(order, ripple_db, stopband_db)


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
