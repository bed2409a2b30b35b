"""R1, C1, C2, R3 and C3 of the third-order filter, fitted to its simulated AC response."""

import numpy as np
from scipy.optimize import least_squares

from model.loop import Filter


def _checked(frequency, impedance, transfer):
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    transfer = np.asarray(transfer, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 8:
        raise ValueError("the fit needs eight or more frequencies")
    if impedance.shape != frequency.shape or transfer.shape != frequency.shape:
        raise ValueError("impedance and transfer must match the frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance)) and np.all(np.isfinite(transfer))):
        raise ValueError("the AC response holds values that are not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive and rising")
    if np.any(impedance == 0) or np.any(transfer == 0):
        raise ValueError("the AC response holds a zero")
    return frequency, impedance, transfer


def driving_impedance(values, s):
    """Impedance at vctrl, R1 C1 in parallel with C2 and with R3 C3 (ohm)."""
    r1, c1, c2, r3, c3 = values
    admittance = 1 / (r1 + 1 / (s * c1)) + s * c2 + 1 / (r3 + 1 / (s * c3))
    return 1 / admittance


def third_pole(values, s):
    """vtune over vctrl."""
    _, _, _, r3, c3 = values
    return 1 / (1 + s * r3 * c3)


def _linear_guess(s, impedance, transfer, tau3):
    # Z s D(s) = (1 + s tau1)(1 + s tau3) with D(s) = d2 s^2 + d1 s + d0, linear in d2, d1, d0 and tau1
    weight = 1 / np.abs(impedance * s)
    rows = np.column_stack([impedance * s ** 3, impedance * s ** 2, impedance * s, -s * (1 + s * tau3)])
    right = 1 + s * tau3
    matrix = np.vstack([(rows * weight[:, None]).real, (rows * weight[:, None]).imag])
    vector = np.concatenate([(right * weight).real, (right * weight).imag])
    scale = np.linalg.norm(matrix, axis=0)
    d2, d1, d0, tau1 = np.linalg.lstsq(matrix / scale, vector, rcond=None)[0] / scale

    # d0 = C1 + C2 + C3, d2 = C2 tau1 tau3, d1 = C1 tau3 + C2 (tau1 + tau3) + C3 tau1
    c2 = d2 / (tau1 * tau3)
    with np.errstate(all="ignore"):
        c1, c3 = np.linalg.solve([[1.0, 1.0], [tau3, tau1]], [d0 - c2, d1 - c2 * (tau1 + tau3)])
        return np.array([tau1 / c1, c1, c2, tau3 / c3, c3])


def _guesses(s, impedance, transfer):
    # 1 / H - 1 = s R3 C3 holds exactly, so tau3 is a one-parameter least-squares fit
    tau3 = float(np.real(np.vdot(s, 1 / transfer - 1) / np.vdot(s, s)))
    if not tau3 > 0:
        raise ValueError("vtune does not fall behind vctrl, so the third pole is missing")
    guesses = [_linear_guess(s, impedance, transfer, tau3)]

    # rough starts from the ends of the sweep, for responses that the linear form fits badly
    total = float(np.median(1 / np.abs(s[:3] * impedance[:3])))
    top = 1 / impedance[-1]
    c2 = max(float(top.imag / s[-1].imag), 0.01 * total)
    for share in (0.25, 0.5, 0.75):
        r1 = 1 / (share * top.real)
        r3 = 1 / ((1 - share) * top.real)
        c3 = tau3 / r3
        guesses.append(np.array([r1, max(total - c2 - c3, 0.5 * total), c2, r3, c3]))
    return [guess for guess in guesses if np.all(np.isfinite(guess)) and np.all(guess > 0)]


def fit_filter(frequency, impedance, transfer):
    """Filter values from the impedance at vctrl and the transfer vtune / vctrl.

    Starts from the linearised equations and from the ends of the sweep are refined by least squares
    on the log of both responses, so that every decade weighs alike, and the best fit is kept.
    """
    frequency, impedance, transfer = _checked(frequency, impedance, transfer)
    s = 2j * np.pi * frequency

    def residual(logs):
        values = np.exp(logs)
        misses = np.concatenate([np.log(driving_impedance(values, s) / impedance),
                                 np.log(third_pole(values, s) / transfer)])
        return np.concatenate([misses.real, misses.imag])

    best = None
    for guess in _guesses(s, impedance, transfer):
        result = least_squares(residual, np.log(guess), xtol=1e-12, ftol=1e-12, gtol=1e-12)
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise ValueError("the filter fit did not converge from any start")
    values = np.exp(best.x)
    values = np.exp(result.x)
    return Filter(*(float(value) for value in values))


def fit_error(values, frequency, impedance, transfer):
    """Largest relative miss of the fitted filter on either response."""
    frequency, impedance, transfer = _checked(frequency, impedance, transfer)
    s = 2j * np.pi * frequency
    values = tuple(values)
    return float(max(np.max(np.abs(driving_impedance(values, s) / impedance - 1)),
                     np.max(np.abs(third_pole(values, s) / transfer - 1))))
