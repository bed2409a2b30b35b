"""Time-domain acquisition of the loop through a tri-state phase-frequency detector that slips cycles."""

from math import isfinite
from typing import NamedTuple

import numpy as np
from scipy.signal import tf2ss

from model.loop import _filter_polynomials, as_loop

STEPS_PER_CYCLE = 4
SECANT_STEPS = 4
TAYLOR_TERMS = 18


class Acquisition(NamedTuple):
    times: np.ndarray
    errors: np.ndarray
    vtune: np.ndarray


def _filter_state_space(loop):
    # F(s) = vtune / i in time measured in reference periods, so the matrices stay near unity
    period = 1 / loop.f_ref
    numerator, d = _filter_polynomials(loop)
    denominator = np.polymul(d, [1.0, 0.0])
    numerator = numerator / period ** np.arange(numerator.size - 1, -1, -1)
    denominator = denominator / period ** np.arange(denominator.size - 1, -1, -1)
    return tf2ss(numerator, denominator)


class _Plant:
    """Filter states, feedback phase and a constant, propagated exactly for a constant pump current."""

    def __init__(self, loop, frequency_error):
        a, b, c, d = _filter_state_space(loop)
        self.order = a.shape[0]
        self.c = c[0]
        self.d = float(d[0, 0])
        size = self.order + 2
        self.theta = self.order
        self.one = self.order + 1

        # d theta / d tau = (frequency error + Kvco vtune) / (N f_ref), in feedback cycles
        gain = loop.kvco / (loop.n * loop.f_ref)
        self.base = np.zeros((size, size))
        self.base[:self.order, :self.order] = a
        self.base[self.theta, :self.order] = gain * self.c
        self.base[self.theta, self.one] = frequency_error / (loop.n * loop.f_ref)
        self.drive = np.zeros(size)
        self.drive[:self.order] = b[:, 0]
        self.drive[self.theta] = gain * self.d
        self.powers = {}
        self.orders = np.arange(TAYLOR_TERMS)
        self.factorials = np.cumprod(np.concatenate(([1.0], np.arange(1.0, TAYLOR_TERMS))))

    def step(self, current, interval):
        # A Taylor series on stored powers replaces a matrix exponential for every uneven interval.
        # Intervals never exceed a quarter period, where 18 terms reach rounding.
        if current not in self.powers:
            matrix = self.base.copy()
            matrix[:, self.one] += current * self.drive
            powers = [np.eye(matrix.shape[0])]
            for _ in range(TAYLOR_TERMS - 1):
                powers.append(powers[-1] @ matrix)
            self.powers[current] = np.array(powers)
        return np.tensordot(interval ** self.orders / self.factorials, self.powers[current], axes=1)

    def vtune(self, state, current):
        return float(self.c @ state[:self.order] + self.d * current)


def acquire(params, frequency_error, start_phase=0.0, overlap=0.0, up_current=None, down_current=None,
            cycles=2000):
    """Reference edge times (s), phase errors (s, positive when feedback lags) and vtune deviations.

    The loop starts with its filter discharged (every voltage at its start value), the oscillator off
    by frequency_error (Hz, at the oscillator) and a feedback edge start_phase reference periods
    after the first reference edge. The detector starts idle half a period before that edge. Both
    flip-flops reset overlap seconds after the later edge, and the pump currents default to loop.icp.
    """
    loop = as_loop(params)
    for name, value in (("frequency_error", frequency_error), ("start_phase", start_phase),
                        ("overlap", overlap)):
        if not isfinite(value):
            raise ValueError(f"{name} is not finite")
    up_current = loop.icp if up_current is None else up_current
    down_current = loop.icp if down_current is None else down_current
    if not (up_current > 0 and down_current > 0):
        raise ValueError("pump currents must be positive")
    if not 0 <= overlap < 0.5 / loop.f_ref:
        raise ValueError(f"reset overlap {overlap} s must lie within half a reference period")
    if int(cycles) != cycles or cycles < 2:
        raise ValueError("cycles must be a whole number of 2 or more")

    plant = _Plant(loop, frequency_error)
    delay = overlap * loop.f_ref
    longest = 1.0 / STEPS_PER_CYCLE
    state = np.zeros(plant.order + 2)
    state[plant.one] = 1.0
    state[plant.theta] = -start_phase

    # the detector wakes half a period before the first reference edge, so a leading feedback edge counts
    up = down = False
    reset_at = None
    now = -0.5
    next_reference = 0
    next_feedback = np.ceil(now - start_phase)
    errors, vtune = [], []

    def current():
        return (up_current if up else 0.0) - (down_current if down else 0.0)

    def feedback_phase(at, values):
        return at + values[plant.theta]

    while next_reference < cycles:
        target = min(next_reference, now + longest)
        if reset_at is not None:
            target = min(target, reset_at)
        interval = target - now
        level = current()
        after = plant.step(level, interval) @ state if interval > 0 else state

        # a feedback edge inside the interval ends it there
        if feedback_phase(target, after) >= next_feedback:
            low, high = 0.0, interval
            low_phase = feedback_phase(now, state) - next_feedback
            high_phase = feedback_phase(target, after) - next_feedback
            guess = high
            for _ in range(SECANT_STEPS):
                if high_phase == low_phase:
                    break
                guess = low - low_phase * (high - low) / (high_phase - low_phase)
                guess = min(max(guess, low), high)
                trial = plant.step(level, guess) @ state
                miss = feedback_phase(now + guess, trial) - next_feedback
                if abs(miss) < 1e-9:
                    break
                if miss < 0:
                    low, low_phase = guess, miss
                else:
                    high, high_phase = guess, miss
            state = plant.step(level, guess) @ state if guess > 0 else state
            now += guess
            next_feedback += 1
            if reset_at is None:
                down = True
                if up:
                    reset_at = now + delay
            continue

        state, now = after, target
        if reset_at is not None and now >= reset_at:
            up = down = False
            reset_at = None
        if now >= next_reference:
            theta = state[plant.theta]
            errors.append(-((theta + 0.5) % 1.0 - 0.5))
            vtune.append(plant.vtune(state, current()))
            next_reference += 1
            if reset_at is None:
                up = True
                if down:
                    reset_at = now + delay

    period = 1 / loop.f_ref
    return Acquisition(times=np.arange(cycles) * period, errors=np.array(errors) * period, vtune=np.array(vtune))


def settling_time(times, errors, limit, hold):
    """Time of the first reference edge after which every phase error stays within limit.

    The last hold edges must all lie within the limit, or the run is too short to tell.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or times.size == 0:
        raise ValueError("times and errors must be equal non-empty one-dimensional arrays")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise ValueError("a time or phase error is not finite")
    if not limit > 0 or int(hold) != hold or hold < 1:
        raise ValueError("limit must be positive and hold a whole number of 1 or more")
    outside = np.flatnonzero(np.abs(errors) > limit)
    first = outside[-1] + 1 if outside.size else 0
    if times.size - first < hold:
        raise ValueError(f"the phase error is not within {limit * 1e12:.0f} ps for the last {hold} edges")
    return float(times[first])


def worst_settling_time(params, frequency_error, overlap, up_current, down_current, phases, cycles, limit, hold):
    """Latest settling time (s) over phases evenly spaced starting phases of the feedback edge."""
    if int(phases) != phases or phases < 1:
        raise ValueError("phases must be a whole number of 1 or more")
    times = []
    for index in range(int(phases)):
        run = acquire(params, frequency_error, start_phase=index / phases, overlap=overlap,
                      up_current=up_current, down_current=down_current, cycles=cycles)
        times.append(settling_time(run.times, run.errors, limit, hold))
    return max(times)
