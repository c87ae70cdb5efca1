"""Doubly terminated LC ladders"""

import math
import numbers
from dataclasses import dataclass, field
from itertools import permutations

import numpy as np
from numpy.polynomial import polynomial as P

from . import approx


class LadderError(ValueError):
    pass


@dataclass
class Lowpass:
    """Shunt capacitors at nodes 1..m and series arms between them (L with C across it, or L alone)."""
    shunt: list
    arms: list
    zeros: list = field(default_factory=list)

    def as_dict(self):
        return {"shunt_c": self.shunt,
                "arms": [{"l": l, "c": c} for l, c in self.arms],
                "zeros_rad_s": self.zeros}


# Polynomials are ascending numpy arrays throughout
def _trim(poly, scale):
    poly = np.array(poly, dtype=float)
    while len(poly) > 1 and abs(poly[-1]) < 1e-11 * scale:
        poly = poly[:-1]
    return poly


def _paraconjugate(poly):
    return np.array([c * (-1) ** i for i, c in enumerate(poly)])


def _sqrt_poly(poly):
    """Square root of a polynomial that is a perfect square, from the top coefficient."""
    degree = len(poly) - 1
    if degree % 2:
        raise LadderError("reflection polynomial is not a square")
    half = degree // 2
    top = poly[::-1]
    if top[0] <= 0:
        raise LadderError("reflection polynomial has a negative leading coefficient")
    root = np.zeros(half + 1)
    root[0] = np.sqrt(top[0])
    for k in range(1, half + 1):
        root[k] = (top[k] - np.dot(root[1:k], root[k - 1:0:-1])) / (2 * root[0])
    root = root[::-1]
    residual = P.polysub(P.polymul(root, root), poly)
    if np.max(np.abs(residual)) > 1e-6 * np.max(np.abs(poly)):
        raise LadderError("reflection polynomial is not a square")
    return root


def _in_x(poly_s):
    """Even polynomial in s as a polynomial in x = -s^2."""
    if np.max(np.abs(poly_s[1::2]), initial=0) > 1e-9 * np.max(np.abs(poly_s)):
        raise LadderError("polynomial is not even")
    return np.array([c * (-1) ** i for i, c in enumerate(poly_s[0::2])])


def _from_x(poly_x):
    out = np.zeros(2 * len(poly_x) - 1)
    out[0::2] = [c * (-1) ** i for i, c in enumerate(poly_x)]
    return out


def input_admittance(zpk):
    """Numerator and denominator of the input admittance seen from a 1 ohm source."""
    zeros, poles, gain = zpk
    order = len(poles)
    denominator = np.real(np.poly(poles))[::-1]
    numerator = np.real(gain * np.poly(zeros))[::-1] if len(zeros) else np.array([np.real(gain)])
    # H is V2/Vs over 1/2, so |S21| = |H| and |S11|^2 = 1 - |H|^2
    square = P.polysub(P.polymul(denominator, _paraconjugate(denominator)),
                       P.polymul(numerator, _paraconjugate(numerator)))
    square = _trim(square, np.max(np.abs(square)))
    in_x = _in_x(np.pad(square, (0, len(square) % 2 == 0)))
    if order % 2:
        if abs(in_x[0]) > 1e-9 * np.max(np.abs(in_x)):
            raise LadderError("odd order without a reflection zero at DC")
        reflection = P.polymulx(_from_x(_sqrt_poly(_trim(in_x[1:], 1.0))))
    else:
        reflection = _from_x(_sqrt_poly(_trim(in_x, 1.0)))
    reflection = np.pad(reflection, (0, max(0, len(denominator) - len(reflection))))
    reflection = reflection[:len(denominator)]
    # Choose the sign that puts a shunt capacitor first (pole of Y at infinity)
    for sign in (1, -1):
        top = _trim(P.polyadd(denominator, sign * reflection), 1.0)
        bottom = _trim(P.polysub(denominator, sign * reflection), 1.0)
        if len(top) == len(bottom) + 1:
            return top, bottom
    raise LadderError("input admittance has no pole at infinity")


def _value(poly, s):
    return P.polyval(s, poly)


def _divide_exact(poly, divisor, what):
    quotient, remainder = P.polydiv(poly, divisor)
    if np.max(np.abs(remainder), initial=0) > 1e-7 * max(1.0, np.max(np.abs(poly))):
        raise LadderError(f"{what} does not divide out")
    return _trim(quotient, 1.0)


def _extract(numerator, denominator, order_of_zeros):
    shunt, arms = [], []
    for omega in order_of_zeros:
        s = 1j * omega
        capacitance = (_value(numerator, s) / _value(denominator, s) / s).real
        shunt.append(capacitance)
        rest = P.polysub(numerator, capacitance * P.polymulx(denominator))
        tank = np.array([omega ** 2, 0.0, 1.0])
        rest = _divide_exact(rest, tank, "transmission zero")
        residue = (_value(denominator, s) / (s * _value(rest, s))).real
        tank_c = 1 / residue
        arms.append((1 / (tank_c * omega ** 2), tank_c))
        remainder = P.polysub(denominator, residue * P.polymulx(rest))
        denominator = _divide_exact(remainder, tank, "tank pole")
        numerator = rest
    return shunt, arms, numerator, denominator


def lowpass_ladder(zpk):
    """Minimum-inductor ladder (shunt C first) with 1 ohm terminations, by zero shifting."""
    zeros, poles, _ = zpk
    order = len(poles)
    if order % 2 == 0:
        raise LadderError(f"order {order} is even and needs unequal terminations")
    numerator, denominator = input_admittance(zpk)
    finite = sorted(float(z.imag) for z in zeros if z.imag > 0)
    best = None
    for order_of_zeros in permutations(finite):
        try:
            shunt, arms, num, den = _extract(numerator, denominator, order_of_zeros)
        except LadderError:
            continue
        # All-pole remainder: continued fraction at infinity, then the 1 ohm load
        while len(num) > 1:
            if len(num) != len(den) + 1:
                raise LadderError("ladder remainder has no pole at infinity")
            capacitance = num[-1] / den[-1]
            shunt.append(capacitance)
            num = _trim(P.polysub(num, capacitance * P.polymulx(den)), 1.0)
            if len(den) == 1:
                break
            if len(den) != len(num) + 1:
                raise LadderError("ladder remainder has no series inductor")
            inductance = den[-1] / num[-1]
            arms.append((inductance, 0.0))
            den = _trim(P.polysub(den, inductance * P.polymulx(num)), 1.0)
        load = num[0] / den[0]
        values = shunt + [v for arm in arms for v in arm if v]
        if abs(load - 1) < 1e-6 and min(values) > 0:
            best = Lowpass(shunt, arms, [float(w) for w in order_of_zeros])
            break
    if best is None:
        raise LadderError(f"no ladder with positive elements for order {order}")
    return best


def lowpass_network(ladder):
    """Branches (kind, a, b, value) of the low-pass ladder, node 0 is ground."""
    branches = [("R", 1, 0, 1.0)]
    for node, capacitance in enumerate(ladder.shunt, start=1):
        branches.append(("C", node, 0, capacitance))
    for node, (inductance, capacitance) in enumerate(ladder.arms, start=1):
        branches.append(("L", node, node + 1, inductance))
        if capacitance:
            branches.append(("C", node, node + 1, capacitance))
    branches.append(("R", len(ladder.shunt), 0, 1.0))
    return branches


def bandpass_network(ladder, fraction, together=False):
    """Band-pass ladder at 1 rad/s for a relative bandwidth fraction.

    Each element is transformed on its own (C equals Gamma in the VI representation),
    or an arm's L and C are transformed as a pair into two parallel tanks in series.
    """
    if isinstance(fraction, bool) or not isinstance(fraction, numbers.Real) \
            or not math.isfinite(fraction) or fraction <= 0:
        raise LadderError(f"relative bandwidth {fraction!r} is not a positive number")
    b = fraction
    branches = [("R", 1, 0, 1.0)]
    nodes = len(ladder.shunt)
    for node, capacitance in enumerate(ladder.shunt, start=1):
        branches.append(("C", node, 0, capacitance / b))
        branches.append(("L", node, 0, b / capacitance))
    inner = nodes
    for node, (inductance, capacitance) in enumerate(ladder.arms, start=1):
        if not together or not capacitance:
            branches.append(("LC", node, node + 1, (inductance / b, b / inductance)))
            if capacitance:
                branches.append(("C", node, node + 1, capacitance / b))
                branches.append(("L", node, node + 1, b / capacitance))
            continue
        inner += 1
        (c_a, l_a), (c_b, l_b) = _pair_tanks(inductance, capacitance, b)
        branches += [("C", node, inner, c_a), ("L", node, inner, l_a),
                     ("C", inner, node + 1, c_b), ("L", inner, node + 1, l_b)]
    branches.append(("R", nodes, 0, 1.0))
    return branches


def _pair_tanks(inductance, capacitance, b):
    """Two parallel tanks in series equal to L parallel C after s -> (s^2 + 1)/(b s)."""
    omega_z = 1 / np.sqrt(inductance * capacitance)
    tanks = []
    for sign in (-1, 1):
        pole = (sign * b * omega_z + np.sqrt((b * omega_z) ** 2 + 4)) / 2
        # Residue of Z at j pole is 1/(2 C_k), and dp/ds there is (1 + 1/pole^2)/b
        tank_c = capacitance * (1 + 1 / pole ** 2) / b
        tanks.append((tank_c, 1 / (tank_c * pole ** 2)))
    return tanks
