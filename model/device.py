from itertools import combinations_with_replacement, permutations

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


def taylor_tensors(points, values, degree=4):
    """First, second and third Taylor tensors of values(points) about the origin, in several variables.

    The tensors are symmetric and hold the series' own coefficients, so that
    i = g x + x K2 x + K3 x x x.
    """
    points = np.asarray(points, float)
    values = np.asarray(values, float)
    count, dimension = points.shape
    spans = np.abs(points).max(axis=0)
    if np.any(spans == 0):
        raise ValueError("a control is not swept")
    scaled = points / spans
    monomials = [combo for order in range(degree + 1)
                 for combo in combinations_with_replacement(range(dimension), order)]
    if count < 2 * len(monomials):
        raise ValueError(f"a fit of {len(monomials)} terms needs more than {count} points")
    basis = np.column_stack([np.prod(scaled[:, list(combo)], axis=1) for combo in monomials])
    coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]

    first = np.zeros(dimension)
    second = np.zeros((dimension,) * 2)
    third = np.zeros((dimension,) * 3)
    for combo, coefficient in zip(monomials, coefficients):
        if not 1 <= len(combo) <= 3:
            continue
        value = coefficient / np.prod(spans[list(combo)])
        orders = set(permutations(combo))
        for order in orders:
            target = (first, second, third)[len(combo) - 1]
            target[order] = value / len(orders)
    return first, second, third

