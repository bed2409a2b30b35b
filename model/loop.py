"""Phase-domain model of the charge-pump loop with its third-order passive filter."""

from dataclasses import dataclass, fields
from math import isfinite
from typing import NamedTuple

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq
from scipy.signal import tf2ss


@dataclass(frozen=True)
class Loop:
    """Loop parameters in SI units, with kvco in Hz/V.

    C2, R3 and C3 may be left out (None) to model a lower-order filter. The detector's sampling
    delay defaults to half a reference period, and a delay of 0 removes it.
    """

    icp: float
    kvco: float
    n: float
    f_ref: float
    r1: float
    c1: float
    c2: float | None = None
    r3: float | None = None
    c3: float | None = None
    delay: float | None = None

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if value is None and item.default is None:
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
                raise ValueError(f"{item.name} must be a number, not {value!r}")
            if not isfinite(value):
                raise ValueError(f"{item.name} is not finite")
            if value < 0 or (value == 0 and item.name != "delay"):
                raise ValueError(f"{item.name} must be positive, not {value}")
        if (self.r3 is None) != (self.c3 is None):
            raise ValueError("r3 and c3 must be given together")
        if self.delay is None:
            object.__setattr__(self, "delay", 0.5 / self.f_ref)


def as_loop(params):
    """A Loop from a Loop or from a mapping of its field names."""
    if isinstance(params, Loop):
        return params
    names = {item.name for item in fields(Loop)}
    unknown = set(params) - names
    if unknown:
        raise ValueError(f"unknown loop parameters: {', '.join(sorted(unknown))}")
    missing = [item.name for item in fields(Loop) if item.default is not None and item.name not in params]
    if missing:
        raise ValueError(f"missing loop parameters: {', '.join(missing)}")
    return Loop(**params)


def _frequencies(f):
    f = np.asarray(f, dtype=float)
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("frequencies must be finite and positive")
    return f


# filter

def filter_impedance(params, s):
    """Transimpedance from pump current to vtune (ohm) at complex frequency s."""
    loop = as_loop(params)
    s = np.asarray(s, dtype=complex)

    # admittance at vctrl, then the R3 C3 divider to vtune
    admittance = 1 / (loop.r1 + 1 / (s * loop.c1))
    if loop.c2 is not None:
        admittance = admittance + s * loop.c2
    if loop.r3 is None:
        return 1 / admittance
    admittance = admittance + 1 / (loop.r3 + 1 / (s * loop.c3))
    return 1 / admittance / (1 + s * loop.r3 * loop.c3)


def _filter_polynomials(loop):
    # F(s) = (1 + s R1 C1) / (s D(s)), coefficients highest power first
    c2 = loop.c2 or 0.0
    r3, c3 = (loop.r3, loop.c3) if loop.r3 is not None else (0.0, 0.0)
    t1, t3 = loop.r1 * loop.c1, r3 * c3
    numerator = np.array([t1, 1.0])
    d = np.array([c2 * t1 * t3,
                  loop.c1 * t3 + c2 * (t1 + t3) + c3 * t1,
                  loop.c1 + c2 + c3])
    return numerator, np.trim_zeros(d, "f")


# loop transfer functions

def open_loop(params, f):
    """Open-loop gain G(j 2 pi f) with the third pole and the sampling delay."""
    loop = as_loop(params)
    s = 2j * np.pi * _frequencies(f)
    detector = loop.icp / (2 * np.pi)
    oscillator = 2 * np.pi * loop.kvco / s
    return detector * filter_impedance(loop, s) * oscillator / loop.n * np.exp(-s * loop.delay)


def closed_loop(params, f):
    """Output phase over reference phase, N G / (1 + G), which tends to N at low frequency."""
    loop = as_loop(params)
    gain = open_loop(loop, f)
    return loop.n * gain / (1 + gain)


def crossover(params):
    """Open-loop unity-gain frequency (Hz)."""
    loop = as_loop(params)

    def log_gain(f):
        return np.log(np.abs(open_loop(loop, f)))

    grid = np.logspace(0, np.log10(100 * loop.f_ref), 801)
    below = np.flatnonzero(log_gain(grid) < 0)
    if below.size == 0 or below[0] == 0:
        raise ValueError("the open-loop gain does not cross unity between 1 Hz and 100 f_ref")
    return brentq(log_gain, grid[below[0] - 1], grid[below[0]], xtol=1e-12, rtol=1e-12)


def phase_margin(params):
    """180 degrees plus the open-loop phase at the crossover, the delay counted (degrees)."""
    loop = as_loop(params)
    f = crossover(loop)
    s = 2j * np.pi * f

    # the filter's own phase lies within (-180, 0] degrees, so it needs no unwrapping
    phase = np.angle(filter_impedance(loop, s)) - np.pi / 2 - s.imag * loop.delay
    return 180 + np.degrees(phase)


def bandwidth_3db(params):
    """Frequency where the closed loop falls 3 dB below its low-frequency value (Hz)."""
    loop = as_loop(params)
    fc = crossover(loop)
    reference = np.abs(closed_loop(loop, 1e-4 * fc))

    def excess(f):
        return np.abs(closed_loop(loop, f)) / reference - np.sqrt(0.5)

    grid = np.logspace(np.log10(fc / 100), np.log10(min(100 * fc, 10 * loop.f_ref)), 2001)
    below = np.flatnonzero(excess(grid) < 0)
    if below.size == 0 or below[0] == 0:
        raise ValueError("no -3 dB point found within two decades of the crossover")
    return brentq(excess, grid[below[0] - 1], grid[below[0]], xtol=1e-12, rtol=1e-12)


# time domain

def _pade(order, x):
    # exp(-x) as P(x) / Q(x), coefficients highest power first
    if order == 1:
        return np.array([-x / 2, 1.0]), np.array([x / 2, 1.0])
    if order == 2:
        return np.array([x * x / 12, -x / 2, 1.0]), np.array([x * x / 12, x / 2, 1.0])
    raise ValueError(f"pade_order must be 0, 1 or 2, not {order}")


def step_response(params, t, step=1.0, pade_order=0):
    """Output phase (rad) after a reference phase step of step rad at t = 0.

    The sampling delay is left out for pade_order 0 and approximated to that order otherwise.
    """
    loop = as_loop(params)
    t = _times(t)
    if not isfinite(step):
        raise ValueError("step is not finite")

    # work in p = s / w0 to keep the polynomials well conditioned
    w0 = 2 * np.pi * crossover(loop)
    numerator, d = _filter_polynomials(loop)
    numerator = numerator * w0 ** np.arange(numerator.size - 1, -1, -1)
    d = d * w0 ** np.arange(d.size - 1, -1, -1)
    gain = loop.icp * loop.kvco / (loop.n * w0 * w0 * d[-1])
    d = d / d[-1]

    # G(p) = gain num(p) P(p) / (p^2 d(p) Q(p))
    forward = gain * numerator
    feedback = np.polymul(d, [1.0, 0.0, 0.0])
    if pade_order:
        delay_numerator, delay_denominator = _pade(pade_order, w0 * loop.delay)
        forward = np.polymul(forward, delay_numerator)
        feedback = np.polymul(feedback, delay_denominator)
    closed_numerator = loop.n * step * forward
    closed_denominator = np.polyadd(feedback, forward)

    # exact propagation for a constant input between the given times
    a, b, c, direct = tf2ss(closed_numerator, closed_denominator)
    order = a.shape[0]
    augmented = np.zeros((order + 1, order + 1))
    augmented[:order, :order] = a
    augmented[:order, order] = b[:, 0]
    state = np.zeros(order + 1)
    state[order] = 1.0
    return _propagate(augmented, state, w0 * t, 1.0)[:, :order] @ c[0] + direct[0, 0]


def _times(t):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size == 0 or not np.all(np.isfinite(t)) or t[0] < 0 or np.any(np.diff(t) <= 0):
        raise ValueError("times must be finite, non-negative and increasing")
    return t


def _propagate(a, state, t, scale):
    # exact steps of dx/dt = a x between the given times; intervals of an even grid differ in their last
    # bits, so they share a key at the scale of the time
    states = np.empty((t.size, state.size))
    transitions = {}
    now = 0.0
    for position, time in enumerate(t):
        interval = time - now
        if interval > 0:
            key = round(interval * scale, 12)
            if key not in transitions:
                transitions[key] = expm(a * interval)
            state = transitions[key] @ state
            now = time
        states[position] = state
    return states


# state space about lock

def _loop_rows(loop, pade_order, pump_on=True):
    # A, the state names and vtune as a row over the states
    names = ["lag", "c1"] + ["c2"] * (loop.c2 is not None) + ["c3"] * (loop.r3 is not None)
    delayed = pade_order != 0 and loop.delay > 0
    if delayed:
        delay_a, delay_b, delay_c, delay_d = tf2ss(*_pade(pade_order, 1.0))
        names += [f"delay{index + 1}" for index in range(pade_order)]
    index = {name: position for position, name in enumerate(names)}
    states = np.eye(len(names))

    # pump current and the filter's nodes as rows over the states
    seen = states[index["lag"]]
    if delayed:
        seen = delay_d[0, 0] * seen + delay_c[0] @ states[len(names) - pade_order:]
    pump = loop.icp * loop.f_ref * seen * pump_on
    c1 = states[index["c1"]]
    c3 = states[index["c3"]] if loop.r3 is not None else None
    if loop.c2 is not None:
        vctrl = states[index["c2"]]
    elif c3 is not None:
        vctrl = (pump + c1 / loop.r1 + c3 / loop.r3) / (1 / loop.r1 + 1 / loop.r3)
    else:
        vctrl = c1 + loop.r1 * pump
    vtune = c3 if c3 is not None else vctrl

    a = np.zeros((len(names), len(names)))
    a[index["lag"]] = -loop.kvco / (loop.n * loop.f_ref) * vtune
    a[index["c1"]] = (vctrl - c1) / (loop.r1 * loop.c1)
    if loop.c2 is not None:
        through_r3 = (vctrl - c3) / loop.r3 if c3 is not None else 0.0
        a[index["c2"]] = (pump - (vctrl - c1) / loop.r1 - through_r3) / loop.c2
    if c3 is not None:
        a[index["c3"]] = (vctrl - c3) / (loop.r3 * loop.c3)
    if delayed:
        first = len(names) - pade_order
        a[first:, first:] = delay_a / loop.delay
        a[first:, index["lag"]] = delay_b[:, 0] / loop.delay
    return a, names, vtune


def state_space(params, pade_order=2):
    """The loop about lock as dx/dt = A x: A and the names of the states.

    The states are the feedback's lag behind the reference (s), the voltages of the filter's capacitors
    from the lock voltage (V) and the Pade states of the sampling delay. The pump drives Icp f_ref of current
    for each second of delayed lag, and the oscillator shortens the lag at its deviation over N f_ref. The
    delay is left out for pade_order 0.
    """
    a, names, _ = _loop_rows(as_loop(params), pade_order)
    return a, names


def _start(names, lag, offsets):
    unknown = set(offsets) - set(names) - {"lag"}
    if unknown or "lag" in offsets or any(name.startswith("delay") for name in offsets):
        raise ValueError(f"a start sets the lag and the filter's capacitors, not {', '.join(sorted(offsets))}")
    values = {"lag": lag, **offsets}
    if not all(isfinite(value) for value in values.values()):
        raise ValueError("a start holds a value that is not finite")
    return np.array([values.get(name, 0.0) for name in names])


def free_response(params, t, lag, pade_order=2, **offsets):
    """The feedback's lag (s) at times t after a start with that lag and the capacitors' offsets from lock.

    offsets take the names of state_space (c1, c2, c3) in volts, and those not given start at lock. The delay
    starts empty, as it does when the reference's first edge ends a quiet spell of the detector.
    """
    loop = as_loop(params)
    t = _times(t)
    a, names = state_space(loop, pade_order)
    return _propagate(a, _start(names, lag, offsets), t, loop.f_ref)[:, 0]


def idle_filter(params, t, c1):
    """The capacitors' offsets from lock (V) at times t while the pump is idle, from C1 at c1 and the rest at lock.

    Returns the offsets, a row for each time and a column for each capacitor, and vtune's offset at each time.
    """
    loop = as_loop(params)
    t = _times(t)
    if not isfinite(c1):
        raise ValueError("c1 is not finite")
    a, names, vtune = _loop_rows(loop, 0, pump_on=False)
    start = np.zeros(len(names))
    start[1] = c1
    offsets = _propagate(a[1:, 1:], start[1:], t, loop.f_ref)
    return offsets, offsets @ vtune[1:]


def quiet_start(params, lag, pade_order=2, idle=0.0, read=None):
    """C1's start from the lock voltage (V) that leaves the loop's slowest mode out when the reference's first
    edge then leads with that lag.

    The other capacitors start at lock, and the filter runs alone for idle seconds before that edge, so C1
    shares some of its offset with them. Where the lock voltage is taken as vtune's mean over read, a
    (start, stop) inside the idle spell, the offset that vtune carries there counts against every capacitor.
    The slowest mode must be real, as the pole near the zero is, and the start lies on no part of that mode's
    left eigenvector.
    """
    loop = as_loop(params)
    if not isfinite(lag):
        raise ValueError("lag is not finite")
    if not (isfinite(idle) and idle >= 0):
        raise ValueError(f"idle must be a time of 0 or more, not {idle!r}")
    a, names = state_space(loop, pade_order)
    rates, vectors = np.linalg.eig(a.T)
    slowest = int(np.argmin(np.abs(rates.real)))
    if abs(rates[slowest].imag) > 1e-9 * abs(rates[slowest]):
        raise ValueError("the loop's slowest mode is not real, so no single offset of C1 removes it")
    weights = vectors[:, slowest].real

    # capacitors at the reference's first edge, for a unit start of C1
    capacitors = idle_filter(loop, [idle], 1.0)[0][0]
    if read is not None:
        begin, end = read
        if not (isfinite(begin) and isfinite(end) and 0 <= begin < end <= idle):
            raise ValueError(f"the read {read!r} must lie inside the idle spell")
        times = np.linspace(begin, end, 241)
        capacitors = capacitors - np.trapezoid(idle_filter(loop, times, 1.0)[1], times) / (end - begin)
    share = weights[1:1 + capacitors.size] @ capacitors
    if abs(share) <= 1e-9 * np.max(np.abs(weights)) * np.max(np.abs(capacitors), initial=1.0):
        raise ValueError("an offset of C1 reaches none of the slowest mode at the first edge")
    return float(-weights[0] * lag / share)


# sizing

class Filter(NamedTuple):
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float


def size_filter(kvco, icp, n, f_ref, fc, zero_ratio, c2_ratio, pole3_ratio, c3_ratio=4.0):
    """R1, C1, C2, R3 and C3 that put the open-loop crossover at fc.

    The zero sits at fc / zero_ratio, C2 is C1 / c2_ratio, R3 C3 puts the third pole at
    pole3_ratio fc and C3 is C2 / c3_ratio.
    """
    for name, value in (("fc", fc), ("zero_ratio", zero_ratio), ("c2_ratio", c2_ratio),
                        ("pole3_ratio", pole3_ratio), ("c3_ratio", c3_ratio)):
        if not (isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive, not {value}")
    tau_zero = zero_ratio / (2 * np.pi * fc)
    tau_pole3 = 1 / (2 * np.pi * pole3_ratio * fc)

    # with every time constant fixed, |G| scales as 1 / C1, so a unit C1 gives C1 directly
    c2 = 1 / c2_ratio
    c3 = c2 / c3_ratio
    unit = Loop(icp=icp, kvco=kvco, n=n, f_ref=f_ref, r1=tau_zero, c1=1.0, c2=c2, r3=tau_pole3 / c3, c3=c3)
    c1 = float(np.abs(open_loop(unit, fc)))
    return Filter(r1=float(tau_zero / c1), c1=c1, c2=c2 * c1, r3=float(tau_pole3 / (c3 * c1)), c3=c3 * c1)
