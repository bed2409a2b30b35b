import numpy as np
import pytest

from model.acquisition import acquire, settling_time, worst_settling_time
from model.loop import Loop, step_response

F_REF = 200e6
PERIOD = 1 / F_REF


def third_order(**changes):
    values = dict(icp=125e-6, kvco=463e6, n=32, f_ref=F_REF, r1=6.5e3, c1=51.5e-12, c2=2.06e-12, r3=8.7e3,
                  c3=0.82e-12)
    values.update(changes)
    return Loop(**values)


def linear_error(loop, times, phase):
    # reference phase step of phase cycles, feedback phase from the continuous model
    output = step_response(loop, times, step=2 * np.pi * phase, pade_order=2)
    return (phase - output / (loop.n * 2 * np.pi)) * PERIOD


@pytest.mark.parametrize("phase", [0.01, -0.01])
def test_small_phase_step_follows_the_linear_model(phase):
    loop = third_order()
    run = acquire(loop, 0.0, start_phase=phase, cycles=400)
    expected = linear_error(loop, run.times, phase)
    assert run.errors[0] == pytest.approx(phase * PERIOD, rel=1e-9)
    assert np.max(np.abs(run.errors - expected)) < 0.06 * abs(phase) * PERIOD
    assert np.sign(run.errors[20]) == np.sign(phase)


def test_second_order_loop_closes_on_its_own_time_constant():
    # critically damped type-II loop: wn^2 = Icp Kvco / (N C1), R1 = 2 / (wn C1), and the error
    # after a phase step is e0 (1 - wn t) exp(-wn t)
    c1 = 51.5e-12
    wn = np.sqrt(125e-6 * 463e6 / (32 * c1))
    loop = Loop(icp=125e-6, kvco=463e6, n=32, f_ref=F_REF, r1=2 / (wn * c1), c1=c1, delay=0.0)
    run = acquire(loop, 0.0, start_phase=0.02, cycles=400)
    expected = 0.02 * PERIOD * (1 - wn * run.times) * np.exp(-wn * run.times)
    assert np.max(np.abs(run.errors - expected)) < 0.03 * 0.02 * PERIOD


@pytest.mark.parametrize("sign", [+1, -1])
def test_frequency_error_is_pulled_in_and_vtune_takes_it_up(sign):
    loop = third_order()
    error_hz = sign * 0.0177 * 6.4e9
    run = acquire(loop, error_hz, start_phase=0.3, overlap=150e-12, cycles=1500)
    assert np.max(np.abs(run.errors[-200:])) < 5e-12
    assert run.vtune[-1] == pytest.approx(-error_hz / loop.kvco, rel=1e-3)
    assert settling_time(run.times, run.errors, 50e-12, 200) > 0.3e-6


def test_a_large_frequency_error_slips_cycles_and_still_locks():
    loop = third_order()
    run = acquire(loop, 0.05 * 6.4e9, start_phase=0.0, overlap=150e-12, cycles=3000)
    wraps = np.count_nonzero(np.abs(np.diff(run.errors[:400])) > 0.5 * PERIOD)
    assert wraps >= 2
    assert np.max(np.abs(run.errors[-200:])) < 5e-12


def test_larger_frequency_error_takes_longer():
    loop = third_order()
    times = []
    for error in (0.005, 0.02):
        run = acquire(loop, error * 6.4e9, start_phase=0.0, overlap=150e-12, cycles=2000)
        times.append(settling_time(run.times, run.errors, 50e-12, 200))
    assert times[1] > 1.3 * times[0]


def test_unequal_currents_leave_a_static_offset_of_the_right_sign():
    # the weaker current must run longer than the overlap, by overlap (stronger / weaker - 1)
    loop = third_order()
    run = acquire(loop, 0.0, overlap=400e-12, up_current=125e-6, down_current=112.5e-6, cycles=1500)
    assert np.mean(run.errors[-100:]) == pytest.approx(-400e-12 * (125 / 112.5 - 1), rel=0.01)
    run = acquire(loop, 0.0, overlap=400e-12, up_current=112.5e-6, down_current=125e-6, cycles=1500)
    assert np.mean(run.errors[-100:]) == pytest.approx(400e-12 * (125 / 112.5 - 1), rel=0.01)


def test_settling_time_takes_the_last_excursion():
    times = np.arange(10) * 1.0
    assert settling_time(times, [9, 0, 0, 9, 0, 0, 0, 0, 0, 0], 1, 3) == 4.0
    assert settling_time(times, [0, 0, 0, 9, 0, 0, 0, 0, 0, 9][::-1], 1, 3) == 7.0
    assert settling_time(times, np.zeros(10), 1, 3) == 0.0


def test_settling_time_fails_when_the_run_ends_outside():
    with pytest.raises(ValueError, match="last 3"):
        settling_time(np.arange(10.0), [0] * 8 + [5, 0], 1, 3)


@pytest.mark.parametrize("changes", [dict(frequency_error=np.nan), dict(overlap=3e-9), dict(overlap=-1e-12),
                                     dict(up_current=0.0), dict(cycles=1)])
def test_bad_inputs_fail(changes):
    values = dict(frequency_error=0.0, overlap=0.0, up_current=None, cycles=10)
    values.update(changes)
    with pytest.raises(ValueError):
        acquire(third_order(), **values)


def test_garbled_errors_fail():
    with pytest.raises(ValueError):
        settling_time(np.arange(3.0), [0.0, np.nan, 0.0], 1, 1)
    with pytest.raises(ValueError):
        settling_time(np.arange(3.0), [0.0, 0.0], 1, 1)


def test_the_worst_settling_time_is_the_latest_over_the_starting_phases():
    loop = third_order()
    each = []
    for phase in (0.0, 0.5):
        run = acquire(loop, 0.01 * 6.4e9, start_phase=phase, overlap=150e-12, cycles=2000)
        each.append(settling_time(run.times, run.errors, 50e-12, 200))
    assert each[0] != each[1]
    worst = worst_settling_time(loop, 0.01 * 6.4e9, 150e-12, 125e-6, 125e-6, 2, 2000, 50e-12, 200)
    assert worst == max(each)


def test_no_starting_phase_fails():
    with pytest.raises(ValueError):
        worst_settling_time(third_order(), 0.0, 150e-12, 125e-6, 125e-6, 0, 2000, 50e-12, 200)
