"""Coefficients of the real-number model from block runs."""

import math

import numpy as np


class FitError(Exception):
    pass


# A fitted curve must follow its sweep to this share of the sweep's current span.
RESIDUAL_SHARE = 2e-3

RATIONAL_ITERATIONS = 30


def finite(name, values):
    values = np.asarray(values)
    if values.size == 0:
        raise FitError(f"{name}: no points")
    if not np.all(np.isfinite(values)):
        raise FitError(f"{name}: values are not finite")
    return values


def span(name, values):
    low, high = float(np.min(values)), float(np.max(values))
    if not high > low:
        raise FitError(f"{name}: the sweep has no span")
    return (high - low) / 2


def checked_residual(name, measured, fitted):
    scale = np.max(measured) - np.min(measured)
    if not scale > 0:
        raise FitError(f"{name}: the current does not change over the sweep")
    worst = float(np.max(np.abs(measured - fitted)))
    if worst > RESIDUAL_SHARE * scale:
        raise FitError(f"{name}: fit misses the sweep by {worst:.3g} A, over {RESIDUAL_SHARE:g} of its {scale:.3g} A span")
    return worst


# device currents

def fit_device(name, u, w, current, u_degree, w_degree):
    """Coefficients c[i][j] of current = sum c[i][j] u^i w^j, u and w taken from the
    operating point. The fit is made in u and w scaled to the sweep's span, for conditioning."""
    u, w, current = (finite(name, values) for values in (u, w, current))
    if not (u.shape == w.shape == current.shape):
        raise FitError(f"{name}: columns of unequal length")
    if len(current) < 2 * (u_degree + 1) * (w_degree + 1):
        raise FitError(f"{name}: {len(current)} points are too few for degrees {u_degree} and {w_degree}")
    u_span, w_span = span(name, u), span(name, w)
    x, y = u / u_span, w / w_span
    basis = np.stack([x**i * y**j for i in range(u_degree + 1) for j in range(w_degree + 1)], axis=1)
    scaled, *_ = np.linalg.lstsq(basis, current, rcond=None)
    checked_residual(name, current, basis @ scaled)
    scaled = scaled.reshape(u_degree + 1, w_degree + 1)
    return scaled / np.outer(u_span ** np.arange(u_degree + 1), w_span ** np.arange(w_degree + 1))


def device_current(coefficients, u, w):
    return np.polynomial.polynomial.polyval2d(u, w, coefficients)


def fit_curve(name, v, current, degree):
    """Coefficients c[i] of current = sum c[i] v^i, v taken from the operating point."""
    v, current = finite(name, v), finite(name, current)
    if v.shape != current.shape:
        raise FitError(f"{name}: columns of unequal length")
    if len(current) < 2 * (degree + 1):
        raise FitError(f"{name}: {len(current)} points are too few for degree {degree}")
    v_span = span(name, v)
    scaled = np.polynomial.polynomial.polyfit(v / v_span, current, degree)
    checked_residual(name, current, np.polynomial.polynomial.polyval(v / v_span, scaled))
    return scaled / v_span ** np.arange(degree + 1)


# linear networks

def fit_rational(name, frequency, response, zeros, poles):
    """b and a of H(s) = sum b[k] s^k / sum a[k] s^k with a[0] = 1, by Sanathanan-Koerner
    iteration on the measured response, weighted for relative error. s is taken in units of
    2 pi GHz for conditioning and the coefficients are scaled back to s in rad/s."""
    frequency = finite(name, frequency)
    response = finite(name, response)
    if frequency.shape != response.shape:
        raise FitError(f"{name}: columns of unequal length")
    if len(frequency) < 2 * (zeros + poles + 1):
        raise FitError(f"{name}: {len(frequency)} points are too few")
    unit = 2 * math.pi * 1e9
    s = 2j * math.pi * frequency / unit
    if np.any(response == 0):
        raise FitError(f"{name}: zero response")
    weight = 1 / np.abs(response)
    a = np.zeros(poles + 1)
    a[0] = 1
    for _ in range(RATIONAL_ITERATIONS):
        columns = [s**k for k in range(zeros + 1)] + [-response * s**k for k in range(1, poles + 1)]
        matrix = np.stack(columns, axis=1) * weight[:, None]
        target = response * weight
        solution, *_ = np.linalg.lstsq(np.concatenate([matrix.real, matrix.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
        b = solution[: zeros + 1]
        a_new = np.concatenate(([1.0], solution[zeros + 1:]))
        denominator = np.polyval(a_new[::-1], s)
        if np.any(denominator == 0):
            raise FitError(f"{name}: denominator vanishes on the measured band")
        weight = 1 / np.abs(denominator * response)
        converged = np.max(np.abs(a_new - a)) < 1e-10
        a = a_new
        if converged:
            break
    fitted = np.polyval(b[::-1], s) / np.polyval(a[::-1], s)
    error = float(np.max(np.abs(fitted - response) / np.abs(response)))
    roots = np.roots(a[::-1])
    if np.any(roots.real >= 0):
        raise FitError(f"{name}: fitted pole in the right half plane")
    b = b / unit ** np.arange(zeros + 1)
    a = a / unit ** np.arange(poles + 1)
    return b, a, error


def rational_response(b, a, frequency):
    s = 2j * math.pi * np.asarray(frequency)
    return np.polyval(np.asarray(b)[::-1], s) / np.polyval(np.asarray(a)[::-1], s)


def fit_parallel_rc(name, frequency, impedance):
    """R and C of an impedance R || C, from a least-squares fit of its admittance."""
    frequency, impedance = finite(name, frequency), finite(name, impedance)
    if np.any(impedance == 0):
        raise FitError(f"{name}: zero impedance")
    admittance = 1 / impedance
    conductance = float(np.mean(admittance.real))
    omega = 2 * math.pi * frequency
    capacitance = float(np.sum(admittance.imag * omega) / np.sum(omega**2))
    if not conductance > 0 or not capacitance > 0:
        raise FitError(f"{name}: R || C does not describe the impedance (G {conductance:.3g} S, C {capacitance:.3g} F)")
    fitted = 1 / (conductance + 1j * omega * capacitance)
    error = float(np.max(np.abs(fitted - impedance) / np.abs(impedance)))
    return 1 / conductance, capacitance, error


def fit_lowest_order(name, frequency, response, orders, bound):
    """The fit of the lowest order in orders, each (zeros, poles), that meets the bound on
    relative error with its poles in the left half plane."""
    reasons = []
    for zeros, poles in orders:
        try:
            b, a, error = fit_rational(name, frequency, response, zeros, poles)
        except FitError as failure:
            reasons.append(f"order {zeros}/{poles}: {failure}")
            continue
        if error <= bound:
            return b, a, error
        reasons.append(f"order {zeros}/{poles}: error {error:.3g}")
    raise FitError(f"{name}: no order meets the relative error {bound:g} ({'; '.join(reasons)})")
