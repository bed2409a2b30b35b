import numpy as np
import pytest

from model import noise
from model.loop import Loop, closed_loop

LOOP = Loop(icp=125e-6, kvco=370e6, n=32, f_ref=200e6, r1=6.5e3, c1=51.5e-12, c2=2.06e-12, r3=8.0e3, c3=0.52e-12)


# integration

def test_white_phase_density_integrates_to_its_closed_form():
    f = noise.offsets(1e4, 1e8, 2000)
    density = 1e-14
    expected = np.sqrt(density * (1e8 - 1e4)) / (2 * np.pi * 6.4e9)
    assert noise.rms_jitter(np.full(f.size, density), f) == pytest.approx(expected, rel=1e-6)


def test_white_source_through_a_first_order_low_pass():
    # S0 / (1 + (f / fp)^2) integrates to S0 fp (atan(b / fp) - atan(a / fp))
    f = noise.offsets(1e4, 1e8, 4000)
    corner, white = 3e6, 2e-13
    low_pass = 1 / (1 + 1j * f / corner)
    expected = np.sqrt(white * corner * (np.arctan(1e8 / corner) - np.arctan(1e4 / corner)))
    assert noise.rms_phase(noise.shaped(white, low_pass), f) == pytest.approx(expected, rel=1e-3)


def test_one_over_f_squared_integrates_to_its_closed_form():
    # k / f^2 from a to b gives k (1 / a - 1 / b)
    f = noise.offsets(1e6, 1e8, 4000)
    k = 1e-3
    expected = np.sqrt(k * (1 / 1e6 - 1 / 1e8))
    assert noise.rms_phase(k / f ** 2, f) == pytest.approx(expected, rel=1e-3)


def test_a_sum_of_unequal_jitters_is_the_same_in_both_orders():
    assert noise.combine([3e-13, 4e-13]) == pytest.approx(5e-13)
    assert noise.combine([4e-13, 3e-13]) == pytest.approx(5e-13)
    assert noise.combine({"a": 1e-13, "b": 2e-13}.values()) == pytest.approx(np.sqrt(5) * 1e-13)


def test_ssb_is_half_the_phase_density():
    assert noise.ssb_dbc(2e-10) == pytest.approx(-100.0)


@pytest.mark.parametrize("density", [np.array([1.0, -1.0]), np.array([1.0, np.nan])])
def test_a_garbled_density_fails(density):
    with pytest.raises(ValueError):
        noise.rms_phase(density, np.array([1e4, 1e5]))


def test_offsets_out_of_order_fail():
    with pytest.raises(ValueError):
        noise.rms_phase(np.ones(2), np.array([1e5, 1e4]))
    with pytest.raises(ValueError):
        noise.offsets(1e8, 1e4)


# loop shaping

def test_oscillator_and_reference_transfers_add_to_one():
    f = noise.offsets()
    total = noise.oscillator_transfer(LOOP, f) + noise.reference_transfer(LOOP, f) / LOOP.n
    np.testing.assert_allclose(total, 1, rtol=1e-12)


def test_oscillator_noise_is_high_passed_and_reference_noise_low_passed():
    assert abs(noise.oscillator_transfer(LOOP, 1e4)) < 1e-3
    assert abs(noise.oscillator_transfer(LOOP, 1e8)) == pytest.approx(1, rel=0.02)
    assert abs(noise.reference_transfer(LOOP, 1e4)) == pytest.approx(LOOP.n, rel=1e-3)
    assert abs(noise.reference_transfer(LOOP, 1e8)) < 0.05 * LOOP.n


def test_pump_transfer_is_the_reference_transfer_over_the_detector_gain():
    # the pump's own current reaches vctrl after the sampling delay, so the delay drops out
    f = np.array([1e5, 1e6, 1e7])
    s = 2j * np.pi * f
    expected = 2 * np.pi / LOOP.icp * closed_loop(LOOP, f) * np.exp(s * LOOP.delay)
    np.testing.assert_allclose(noise.pump_transfer(LOOP, f), expected, rtol=1e-9)


def test_filter_resistors_reach_vtune_by_capacitor_ratios_at_low_frequency():
    from_r1, from_r3 = noise.filter_voltages(LOOP, 1.0)
    total = LOOP.c1 + LOOP.c2 + LOOP.c3
    assert from_r1 == pytest.approx(LOOP.c1 / total, rel=1e-6)
    assert from_r3 == pytest.approx(-(LOOP.c1 + LOOP.c2) / total, rel=1e-6)


def test_r3_noise_reaches_vtune_through_its_own_pole_at_high_frequency():
    # far above every corner R3 works into C3 alone, as a first-order low pass
    f = 1e10
    _, from_r3 = noise.filter_voltages(LOOP, f)
    assert abs(from_r3) == pytest.approx(1 / (2 * np.pi * f * LOOP.r3 * LOOP.c3), rel=0.02)


def test_filter_needs_its_third_pole():
    with pytest.raises(ValueError):
        noise.filter_voltages(Loop(icp=1e-4, kvco=3e8, n=32, f_ref=2e8, r1=6e3, c1=5e-11), 1e6)


# sources

def test_resistor_density_at_room_temperature():
    assert noise.resistor_density(1e3, 26.85) == pytest.approx(1.6568e-17, rel=1e-4)


def test_gated_density_scales_by_the_duty():
    assert noise.gated_density(4e-22, 500e-12, 200e6) == pytest.approx(4e-23)
    with pytest.raises(ValueError):
        noise.gated_density(4e-22, 6e-9, 200e6)


def test_edge_timing_density_holds_the_edge_variance_below_half_the_rate():
    f_ref, sigma = 200e6, 300e-15
    f = np.array([1e4, 1e5])
    phase = noise.edge_phase_density(sigma, f_ref, f)
    timing = phase[0] / (2 * np.pi * f_ref) ** 2
    assert timing * f_ref / 2 == pytest.approx(sigma ** 2)


def test_tones_and_impulse_sensitivity_agree_on_a_known_sensitivity():
    # g = c0 / 2 + c1 cos(theta) gives tone gains c1 / (4 pi) beside the carrier and c0 / (4 pi) at the offset
    phases = 2 * np.pi * np.arange(48) / 48
    c0_half, c1 = -2e11, 8e11
    sensitivity = c0_half + c1 * np.cos(phases + 0.3)
    f = noise.offsets(1e5, 1e8, 10)
    white = 5e-22
    from_tones = noise.injection_psd(f, [c1 / (4 * np.pi)] * 2, white, low_gain=abs(c0_half) / (2 * np.pi))
    from_isf = noise.isf_psd(f, sensitivity, np.full(phases.size, white))
    np.testing.assert_allclose(from_tones, from_isf, rtol=1e-9)
    assert noise.isf_harmonics(sensitivity, phases) == pytest.approx((c0_half, c1))


def test_isf_weights_noise_by_where_it_falls_in_the_cycle():
    # noise only where the sensitivity is zero leaves no phase noise; the same noise at the peak does
    phases = 2 * np.pi * np.arange(4) / 4
    sensitivity = np.array([1e12, 0.0, -1e12, 0.0])
    f = np.array([1e6])
    quiet = noise.isf_psd(f, sensitivity, np.array([0.0, 1e-21, 0.0, 1e-21]))
    loud = noise.isf_psd(f, sensitivity, np.array([1e-21, 0.0, 1e-21, 0.0]))
    assert quiet[0] == 0
    assert loud[0] == pytest.approx(0.5 * 1e24 * 1e-21 / (2 * np.pi * 1e6) ** 2)
    assert noise.isf_harmonics(sensitivity, phases)[1] == pytest.approx(1e12)


def test_sideband_transimpedance_of_a_known_tone():
    # a phase modulation of 2 mrad on 0.6 V carries 0.6 mV sidebands, here from 1 uA
    assert noise.sideband_transimpedance(2e-3, 1e-6, 0.6) == pytest.approx(600.0)


def test_a_common_source_on_both_cores_doubles_the_low_tone_gain():
    # the same current at both source nodes moves the phase twice as far, four times the density
    f = np.array([1e6, 1e7])
    one_side = noise.injection_psd(f, [], 0.0, np.full(2, 1e-19), 3e10)
    both_sides = noise.injection_psd(f, [], 0.0, np.full(2, 1e-19), 2 * 3e10)
    np.testing.assert_allclose(one_side, (3e10 / f) ** 2 * 1e-19)
    np.testing.assert_allclose(both_sides, 4 * one_side)
