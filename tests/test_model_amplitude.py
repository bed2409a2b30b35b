from math import cos, pi, sqrt

import numpy as np
import pytest

from model.amplitude import (CUTOFF_RATIO, average_shape, critical_transconductance, fundamental_shape,
                             gate_amplitude, tank_amplitude)

BETA = 0.05
GM_CRITICAL = 0.01


def current_for(ratio):
    # gm0^2 = 2 beta I0, so I0 = ratio gmc^2 / (2 beta)
    return ratio * GM_CRITICAL ** 2 / (2 * BETA)


def square_law_harmonics(beta, amplitude, x, points=200001):
    # mean and fundamental of beta / 2 (Vm cos t - Vm x)^2 where positive, by brute force
    angle = np.linspace(-pi, pi, points, endpoint=False)
    overdrive = amplitude * (np.cos(angle) - x)
    current = 0.5 * beta * np.where(overdrive > 0, overdrive, 0.0) ** 2
    return current.mean(), 2 * (current * np.cos(angle)).mean()


@pytest.mark.parametrize("x", [-0.9, -0.3, 0.0, 0.5, 0.95])
def test_the_shapes_are_the_fourier_terms_of_a_clipped_square_law(x):
    average, fundamental = square_law_harmonics(BETA, 0.4, x)
    assert average == pytest.approx(BETA * 0.4 ** 2 / (4 * pi) * average_shape(x), rel=1e-4)
    assert fundamental == pytest.approx(BETA * 0.4 ** 2 / (3 * pi) * fundamental_shape(x), rel=1e-4)


@pytest.mark.parametrize("ratio", [1.1, 1.3, 1.45])
def test_small_signal_amplitude_is_the_closed_form(ratio):
    # eq. 3.3: Vm = sqrt(2 (gm0^2 - gmc^2)) / beta while the core never cuts off
    expected = sqrt(2 * (ratio - 1)) * GM_CRITICAL / BETA
    assert gate_amplitude(BETA, current_for(ratio), GM_CRITICAL) == pytest.approx(expected, rel=1e-12)


def test_the_two_regimes_meet_at_the_cut_off():
    below = gate_amplitude(BETA, current_for(CUTOFF_RATIO * (1 - 1e-9)), GM_CRITICAL)
    above = gate_amplitude(BETA, current_for(CUTOFF_RATIO * (1 + 1e-9)), GM_CRITICAL)
    assert below == pytest.approx(GM_CRITICAL / BETA, rel=1e-6)
    assert above == pytest.approx(below, rel=1e-6)


@pytest.mark.parametrize("ratio", [3.0, 10.0, 100.0])
def test_class_c_amplitude_balances_fundamental_and_average(ratio):
    current = current_for(ratio)
    amplitude = gate_amplitude(BETA, current, GM_CRITICAL)

    # the x that the model used must give back I0 as the average and gmc Vm as the fundamental
    x = min(np.linspace(-1, 0.999, 200001), key=lambda value: abs(
        BETA * amplitude ** 2 / (4 * pi) * average_shape(value) - current))
    average, fundamental = square_law_harmonics(BETA, amplitude, x)
    assert average == pytest.approx(current, rel=1e-3)
    assert fundamental == pytest.approx(GM_CRITICAL * amplitude, rel=1e-3)


def test_large_signal_limit_is_twice_the_current_over_gmc():
    current = current_for(1e6)
    assert gate_amplitude(BETA, current, GM_CRITICAL) == pytest.approx(2 * current / GM_CRITICAL, rel=2e-3)
    assert gate_amplitude(BETA, current_for(10.0), GM_CRITICAL) < 2 * current_for(10.0) / GM_CRITICAL


def test_amplitude_rises_with_current():
    amplitudes = [gate_amplitude(BETA, current_for(ratio), GM_CRITICAL) for ratio in (1.2, 2, 5, 20)]
    assert np.all(np.diff(amplitudes) > 0)


def test_a_core_below_the_critical_gm_does_not_oscillate():
    assert gate_amplitude(BETA, current_for(0.9), GM_CRITICAL) == 0.0


def test_tank_amplitude_scales_the_gate_swing():
    gate = gate_amplitude(BETA, current_for(4.0), GM_CRITICAL)
    assert tank_amplitude(BETA, current_for(4.0), GM_CRITICAL, 0.25) == pytest.approx(2 * gate / 0.75)


def test_critical_transconductance_of_a_capacitive_divider():
    # C1 = 0.68 pF, C2 = 0.76 pF: gmc = G (C1 + C2)^2 / (C1 C2)
    c1, c2 = 0.68e-12, 0.76e-12
    expected = 2.9e-3 * (c1 + c2) ** 2 / (c1 * c2)
    assert critical_transconductance(2.9e-3, c1 / (c1 + c2)) == pytest.approx(expected)


@pytest.mark.parametrize("values", [(0.0, 1e-3, 1e-2), (BETA, -1e-3, 1e-2), (BETA, 1e-3, float("nan"))])
def test_bad_parameters_fail(values):
    with pytest.raises(ValueError):
        gate_amplitude(*values)


@pytest.mark.parametrize("divider", [0.0, 1.0, -0.2])
def test_a_divider_outside_zero_to_one_fails(divider):
    with pytest.raises(ValueError):
        tank_amplitude(BETA, 1e-3, GM_CRITICAL, divider)
    with pytest.raises(ValueError):
        critical_transconductance(1e-3, divider)


def test_shapes_at_the_ends():
    assert average_shape(-1.0) == pytest.approx(3 * pi)
    assert fundamental_shape(-1.0) == pytest.approx(3 * pi)
    assert average_shape(cos(1e-3)) < 1e-8
