"""Ideal Laguerre functions and the ideal Lagwell chain.

The functions follow Ghaderi, "A Biomimetic Approach to Non-Linear Signal Processing in Ultra Low
Power Analog Circuits", equation 4.3. The chain sqrt(2p)/(s + p) ((p - s)/(p + s))^n has exactly
these impulse responses: each all-pass starts at -1, so l1(0) = -sqrt(2p).
"""

import math

import numpy as np
from scipy import signal

ORDERS = (0, 1, 2)


def laguerre(order, t, p):
    t = np.asarray(t, dtype=float)
    x = p * t
    scale = math.sqrt(2 * p) * np.exp(-x)
    if order == 0:
        poly = np.ones_like(x)
    elif order == 1:
        poly = 2 * x - 1
    elif order == 2:
        poly = 2 * x**2 - 4 * x + 1
    else:
        raise ValueError(f"order {order} is not built")
    return np.where(t >= 0, scale * poly, 0.0)


def section_system(order, p, output_pole=None):
    """Transfer function of L_order = sqrt(2p)/(s+p) ((p-s)/(p+s))^order, optionally with one
    real output pole in each all-pass section."""
    numerator = np.array([math.sqrt(2 * p)])
    denominator = np.array([1.0, p])
    for _ in range(order):
        numerator = np.polymul(numerator, [-1.0, p])
        denominator = np.polymul(denominator, [1.0, p])
        if output_pole is not None:
            numerator = np.polymul(numerator, [output_pole])
            denominator = np.polymul(denominator, [1.0, output_pole])
    return signal.lti(numerator, denominator)


def response(order, t, u, p, output_pole=None):
    """Response of the ideal chain output L_order to the input samples u(t) on a uniform grid t.

    A first-order-hold discretisation is exact for the piecewise-linear inputs of the benches."""
    t = np.asarray(t, dtype=float)
    u = np.asarray(u, dtype=float)
    steps = np.diff(t)
    if steps.size == 0 or np.ptp(steps) > 1e-6 * steps.mean():
        raise ValueError("response needs a uniform time grid")
    system = section_system(order, p, output_pole)
    numerator, denominator, _ = signal.cont2discrete((system.num, system.den), steps.mean(), method="foh")
    return signal.lfilter(np.ravel(numerator), denominator, u)


def pulse(t, start, width, amplitude, edge):
    """Trapezoid pulse as the benches' PWL sources make it: `width` from the start of the rising edge
    to the start of the falling edge, linear edges of length `edge`."""
    t = np.asarray(t, dtype=float)
    knots_t = [start, start + edge, start + width, start + width + edge]
    knots_v = [0.0, amplitude, amplitude, 0.0]
    return np.interp(t, knots_t, knots_v, left=0.0, right=0.0)


def pulse_train(t, starts, width, amplitude, edge):
    total = np.zeros_like(np.asarray(t, dtype=float))
    for start in starts:
        total += pulse(t, start, width, amplitude, edge)
    return total
