import numpy as np


def taylor(offsets, values, degree=6):
    """Taylor coefficients a0, a1, a2, a3 of values(offset) about offset 0, by least squares."""
    offsets = np.asarray(offsets, float)
    values = np.asarray(values, float)
    if offsets.size < degree + 2:
        raise ValueError(f"a fit of degree {degree} needs more than {offsets.size} points")
    if offsets.min() >= 0 or offsets.max() <= 0:
        raise ValueError("the sweep does not straddle the operating point")
    span = np.abs(offsets).max()
    coefficients = np.polynomial.polynomial.polyfit(offsets / span, values, degree)
    return [coefficients[k] / span**k for k in range(4)]


def transconductance(vbe, current, vbe0, count=1):
    """gm, K2, K3 of a current against vbe about vbe0, as i = a0 + gm v + K2 v^2 + K3 v^3."""
    _, first, second, third = taylor(np.asarray(vbe) - vbe0, np.asarray(current) * count)
    return first, second, third


def capacitance(vbe, capacitance_values, vbe0, count=1):
    """Cpi, K2C, K3C from C(v) = Cpi + 2 K2C v + 3 K3C v^2, the small-signal form of (2)."""
    offsets = np.asarray(vbe) - vbe0
    values = np.asarray(capacitance_values) * count
    coefficients = np.polynomial.polynomial.polyfit(offsets, values, min(4, offsets.size - 2))
    return coefficients[0], coefficients[1] / 2, coefficients[2] / 3


def pi_capacitances(y_base, y_collector, frequency):
    """C-pi and C-mu from the base and collector admittances of a device driven at its base."""
    omega = 2 * np.pi * frequency
    c_mu = -np.imag(y_collector) / omega
    return np.imag(y_base) / omega - c_mu, c_mu
