"""Phase noise of the loop by source, shaped by the loop and integrated into rms jitter.

Every spectral density is one-sided. Phase densities are in rad^2/Hz at the output carrier. Sections
and equations are those of the Doctoral thesis on the analysis and design of CMOS LC and crystal
oscillators for communication systems.
"""

import numpy as np

from model.loop import as_loop, filter_impedance, open_loop

BOLTZMANN = 1.380649e-23
BAND_START_HZ = 10e3
BAND_STOP_HZ = 100e6
CARRIER_HZ = 6.4e9


def offsets(start=BAND_START_HZ, stop=BAND_STOP_HZ, points=400):
    if not (0 < start < stop):
        raise ValueError(f"offset band {start} to {stop} is empty")
    return np.logspace(np.log10(start), np.log10(stop), points)


def _density(values, f, name):
    values = np.broadcast_to(np.asarray(values, dtype=float), np.shape(f))
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError(f"{name} must be finite and not negative")
    return values


# integration, section 2.8

def rms_phase(density, f):
    """Square root of the integrated phase density, as eq. 2.74 (rad)."""
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or f.size < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("offsets must be increasing, at least two")
    density = _density(density, f, "phase density")
    return float(np.sqrt(np.trapezoid(density, f)))


def rms_jitter(density, f, carrier=CARRIER_HZ):
    """rms jitter (s) of a carrier whose phase density is given over the offsets f."""
    if not carrier > 0:
        raise ValueError("carrier must be positive")
    return rms_phase(density, f) / (2 * np.pi * carrier)


def ssb_dbc(density):
    """Single-sideband phase noise L(f) in dBc/Hz from the one-sided phase density."""
    return 10 * np.log10(np.asarray(density, dtype=float) / 2)


def combine(jitters):
    """Total rms of uncorrelated contributions."""
    values = np.asarray(list(jitters), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError("jitters must be finite and not negative")
    return float(np.sqrt(np.sum(values ** 2)))


# oscillator, sections 3.2 and 3.3

def sideband_transimpedance(phase_amplitude, current, carrier_amplitude):
    """Sideband voltage per injected current (ohm), from the phase modulation the tone produces."""
    return carrier_amplitude * abs(phase_amplitude) / (2 * current)


def injection_psd(f, gains, white, low=None, low_gain=0.0):
    """Oscillator phase density from tones injected at one node, with the node's noise current density.

    gains holds |phase| / current * offset (rad Hz/A) for each tone beside the carrier, white is the
    current density near the carrier (A^2/Hz), and low the density at the offset itself, which reaches
    the phase through low_gain, the low-frequency tone's gain.
    """
    f = np.asarray(f, dtype=float)
    white = float(white)
    carrier_part = sum(gain ** 2 for gain in gains) * white
    low = _density(white if low is None else low, f, "low-frequency density")
    return (carrier_part + low_gain ** 2 * low) / f ** 2


def isf_psd(f, sensitivity, white, flicker=None):
    """Oscillator phase density from the impulse sensitivity (rad/C) at points spread evenly over a cycle.

    white holds the node's noise current density near the carrier at each point (A^2/Hz), and flicker
    its excess at each offset, shape (points, offsets); the flicker reaches the phase through the
    mean of the sensitivity weighted by the noise's own amplitude.
    """
    f = np.asarray(f, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = _density(white, sensitivity, "white density")
    stationary = np.mean(sensitivity ** 2 * white)
    if flicker is None:
        return stationary / (2 * np.pi * f) ** 2
    flicker = np.asarray(flicker, dtype=float)
    if flicker.shape != (sensitivity.size, f.size) or np.any(flicker < 0):
        raise ValueError("flicker must hold a density for every point and offset")
    weighted = np.mean(sensitivity[:, None] * np.sqrt(flicker), axis=0) ** 2
    return (stationary + weighted) / (2 * np.pi * f) ** 2


def isf_harmonics(sensitivity, phases):
    """(c0 / 2, |c1|) of the impulse sensitivity sampled at the given phases (rad)."""
    sensitivity = np.asarray(sensitivity, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if sensitivity.shape != phases.shape or sensitivity.size < 3:
        raise ValueError("need a sensitivity for each phase, three at least")
    return float(np.mean(sensitivity)), float(2 * np.abs(np.mean(sensitivity * np.exp(-1j * phases))))


# shaping by the loop

def _s(f):
    return 2j * np.pi * np.asarray(f, dtype=float)


def oscillator_transfer(loop, f):
    """Output phase per oscillator phase, 1 / (1 + G)."""
    return 1 / (1 + open_loop(loop, f))


def reference_transfer(loop, f):
    """Output phase per phase at the detector's reference input, N G / (1 + G)."""
    loop = as_loop(loop)
    gain = open_loop(loop, f)
    return loop.n * gain / (1 + gain)


def pump_transfer(loop, f):
    """Output phase per current into vctrl (rad/A)."""
    loop = as_loop(loop)
    s = _s(f)
    return filter_impedance(loop, s) * 2 * np.pi * loop.kvco / s / (1 + open_loop(loop, f))


def filter_voltages(loop, f):
    """vtune per unit voltage in series with R1 and with R3, the pump's output left open.

    The filter is vctrl to ground through R1 C1 and through C2, and vctrl to vtune through R3,
    with C3 at vtune.
    """
    loop = as_loop(loop)
    if loop.r3 is None or loop.c2 is None:
        raise ValueError("the filter needs C2, R3 and C3")
    s = _s(f)
    y1 = 1 / (loop.r1 + 1 / (s * loop.c1))
    y2 = s * loop.c2
    y3 = 1 / loop.r3
    y4 = s * loop.c3

    # nodal equations for vctrl and vtune, each source driving its own branch
    determinant = (y1 + y2 + y3) * (y3 + y4) - y3 * y3
    from_r1 = y1 * y3 / determinant
    from_r3 = -y3 * (y1 + y2) / determinant
    return from_r1, from_r3


def vtune_transfer(loop, f):
    """Output phase per volt of noise at vtune in the closed loop (rad/V), before the filter's own shaping."""
    loop = as_loop(loop)
    return 2 * np.pi * loop.kvco / _s(f) / (1 + open_loop(loop, f))


def resistor_density(resistance, temperature_c):
    """Thermal voltage density 4 k T R (V^2/Hz)."""
    return 4 * BOLTZMANN * (temperature_c + 273.15) * resistance


def gated_density(density, on_time, f_ref):
    """Current density of a source that flows only for on_time in each reference period."""
    if not (0 < on_time * f_ref <= 1):
        raise ValueError(f"on time {on_time} s does not fit a reference period")
    return np.asarray(density, dtype=float) * on_time * f_ref


def edge_phase_density(sigma_t, f_ref, f):
    """Reference-side phase density of an edge sequence with white timing noise sigma_t per edge.

    The edges sample the noise at f_ref, so the whole variance folds into 0 to f_ref / 2.
    """
    if sigma_t < 0 or f_ref <= 0:
        raise ValueError("sigma_t and f_ref must be positive")
    timing = 2 * sigma_t ** 2 / f_ref
    return np.full(np.shape(f), (2 * np.pi * f_ref) ** 2 * timing)


def shaped(density, transfer):
    return np.asarray(density, dtype=float) * np.abs(transfer) ** 2
