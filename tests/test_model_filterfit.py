import numpy as np
import pytest

from model.filterfit import driving_impedance, fit_error, fit_filter, third_pole

FREQUENCY = np.logspace(3, 9, 121)
S = 2j * np.pi * FREQUENCY
PRODUCT = (6.5e3, 51.5e-12, 2.06e-12, 8.7e3, 0.5e-12)


def responses(values):
    return driving_impedance(values, S), third_pole(values, S)


@pytest.mark.parametrize("values", [PRODUCT, (6.5e3, 51.5e-12, 20.6e-12, 8.7e3, 0.5e-12),
                                    (3.1e3, 12e-12, 1.5e-12, 20e3, 0.2e-12)])
def test_known_filters_come_back(values):
    fitted = fit_filter(FREQUENCY, *responses(values))
    np.testing.assert_allclose(fitted, values, rtol=1e-6)


def test_c1_and_c2_are_not_swapped_and_r1_and_r3_neither():
    fitted = fit_filter(FREQUENCY, *responses(PRODUCT))
    assert fitted.c1 > 20 * fitted.c2
    assert fitted.r3 > fitted.r1


def test_a_rippled_response_still_fits_closely():
    impedance, transfer = responses(PRODUCT)
    fitted = fit_filter(FREQUENCY, impedance * (1 + 0.01 * np.cos(FREQUENCY)), transfer)
    np.testing.assert_allclose(fitted, PRODUCT, rtol=0.03)
    assert fit_error(fitted, FREQUENCY, impedance, transfer) < 0.01


def test_fit_error_sees_a_wrong_filter():
    impedance, transfer = responses(PRODUCT)
    wrong = (6.5e3, 51.5e-12, 20.6e-12, 8.7e3, 0.5e-12)
    assert fit_error(wrong, FREQUENCY, impedance, transfer) > 0.5


def test_garbled_responses_fail():
    impedance, transfer = responses(PRODUCT)
    with pytest.raises(ValueError):
        fit_filter(FREQUENCY[:-1], impedance, transfer)
    with pytest.raises(ValueError):
        fit_filter(FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, impedance), transfer)
    with pytest.raises(ValueError):
        fit_filter(FREQUENCY[::-1], impedance, transfer)
    with pytest.raises(ValueError, match="third pole"):
        fit_filter(FREQUENCY, impedance, np.conj(transfer))
