import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from model.loop import (Loop, as_loop, bandwidth_3db, closed_loop, crossover, filter_impedance, free_response,
                        idle_filter, open_loop, phase_margin, quiet_start, size_filter, state_space, step_response)

ROOT = Path(__file__).resolve().parent.parent

ICP = 125e-6
KVCO = 350e6
N = 32
F_REF = 200e6
C1 = 53e-12


def second_order(r1, delay=0.0):
    return Loop(icp=ICP, kvco=KVCO, n=N, f_ref=F_REF, r1=r1, c1=C1, delay=delay)


def third_order(**changes):
    values = dict(icp=ICP, kvco=KVCO, n=N, f_ref=F_REF, r1=8e3, c1=C1, c2=C1 / 25, r3=13e3, c3=0.53e-12)
    values.update(changes)
    return Loop(**values)


def natural_frequency_and_damping(r1):
    # G(s) = Icp Kvco_rad (1 + s R1 C1) / (2 pi N C1 s^2), so H / N = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)
    kvco_rad = 2 * np.pi * KVCO
    wn = np.sqrt(ICP * kvco_rad / (2 * np.pi * N * C1))
    zeta = r1 * C1 * wn / 2
    return wn, zeta


# second-order type-II loop against its closed form

@pytest.mark.parametrize("r1", [8e3, 3.7e3])
def test_closed_loop_matches_the_type_ii_form(r1):
    wn, zeta = natural_frequency_and_damping(r1)
    f = np.logspace(4, 8, 41)
    s = 2j * np.pi * f
    expected = N * (2 * zeta * wn * s + wn ** 2) / (s ** 2 + 2 * zeta * wn * s + wn ** 2)
    np.testing.assert_allclose(closed_loop(second_order(r1), f), expected, rtol=1e-9)


@pytest.mark.parametrize("r1", [8e3, 3.7e3])
def test_bandwidth_matches_the_type_ii_form(r1):
    wn, zeta = natural_frequency_and_damping(r1)
    w3db = wn * np.sqrt(1 + 2 * zeta ** 2 + np.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    assert bandwidth_3db(second_order(r1)) == pytest.approx(w3db / (2 * np.pi), rel=1e-6)


@pytest.mark.parametrize("r1", [8e3, 3.7e3])
def test_crossover_and_phase_margin_match_the_type_ii_form(r1):
    # |G(j wc)| = 1 gives wc^2 = wn^2 (2 zeta^2 + sqrt(4 zeta^4 + 1)), and the margin is atan(wc R1 C1)
    wn, zeta = natural_frequency_and_damping(r1)
    wc = wn * np.sqrt(2 * zeta ** 2 + np.sqrt(4 * zeta ** 4 + 1))
    loop = second_order(r1)
    assert crossover(loop) == pytest.approx(wc / (2 * np.pi), rel=1e-9)
    assert phase_margin(loop) == pytest.approx(np.degrees(np.arctan(wc * r1 * C1)), abs=1e-6)


def test_the_two_closed_forms_differ_enough_to_matter():
    # the damping of the two cases must move the answers well beyond the tolerances above
    assert bandwidth_3db(second_order(8e3)) / bandwidth_3db(second_order(3.7e3)) > 1.2
    assert phase_margin(second_order(8e3)) - phase_margin(second_order(3.7e3)) > 10


@pytest.mark.parametrize("r1", [8e3, 3.7e3])
def test_step_response_matches_the_type_ii_form(r1):
    # H / s = 1 / s - s / ((s + sigma)^2 + wd^2), or its overdamped twin
    wn, zeta = natural_frequency_and_damping(r1)
    t = np.linspace(0, 3e-6, 301)
    sigma = zeta * wn
    if zeta < 1:
        wd = wn * np.sqrt(1 - zeta ** 2)
        expected = 1 - np.exp(-sigma * t) * (np.cos(wd * t) - sigma / wd * np.sin(wd * t))
    else:
        wd = wn * np.sqrt(zeta ** 2 - 1)
        expected = 1 - np.exp(-sigma * t) * (np.cosh(wd * t) - sigma / wd * np.sinh(wd * t))
    np.testing.assert_allclose(step_response(second_order(r1), t) / N, expected, atol=1e-9)


# delay, filter and the full loop

def test_half_period_delay_costs_its_phase_at_the_crossover():
    without = third_order(delay=0.0)
    with_delay = third_order()
    assert with_delay.delay == pytest.approx(0.5 / F_REF)
    assert crossover(with_delay) == pytest.approx(crossover(without), rel=1e-12)
    expected = 360 * crossover(without) * 0.5 / F_REF
    assert phase_margin(without) - phase_margin(with_delay) == pytest.approx(expected, rel=1e-9)


def test_open_loop_carries_the_delay():
    f = np.array([1e5, 1.9e6, 3e7])
    ratio = open_loop(third_order(), f) / open_loop(third_order(delay=0.0), f)
    np.testing.assert_allclose(ratio, np.exp(-2j * np.pi * f * 0.5 / F_REF), rtol=1e-12)


def test_step_response_matches_the_circuit_equations():
    # pump, filter nodes and oscillator phase integrated directly, no delay
    loop = third_order()

    def derivative(time, state):
        v1, vctrl, vtune, phase = state
        pump = loop.icp / (2 * np.pi) * (1.0 - phase / loop.n)
        through_r1 = (vctrl - v1) / loop.r1
        through_r3 = (vctrl - vtune) / loop.r3
        return [through_r1 / loop.c1, (pump - through_r1 - through_r3) / loop.c2, through_r3 / loop.c3,
                2 * np.pi * loop.kvco * vtune]

    t = np.linspace(0, 3e-6, 61)
    solved = solve_ivp(derivative, (0, t[-1]), [0, 0, 0, 0], method="Radau", t_eval=t, rtol=1e-10, atol=1e-14)
    np.testing.assert_allclose(step_response(loop, t), solved.y[3], atol=1e-6 * N)


def test_filter_impedance_matches_nodal_analysis():
    loop = third_order()
    for f in (1e4, 4e5, 2e6, 3e7, 5e8):
        s = 2j * np.pi * f
        branch = 1 / (loop.r1 + 1 / (s * loop.c1))
        admittance = np.array([[branch + s * loop.c2 + 1 / loop.r3, -1 / loop.r3],
                               [-1 / loop.r3, 1 / loop.r3 + s * loop.c3]])
        vctrl, vtune = np.linalg.solve(admittance, [1.0, 0.0])
        assert filter_impedance(loop, s) == pytest.approx(vtune, rel=1e-12)


def test_open_loop_tends_to_two_integrators():
    # well below the zero, G = Icp Kvco / (N s^2 (C1 + C2 + C3)), with a phase near -180 degrees
    loop = third_order()
    f = 1e2
    s = 2j * np.pi * f
    expected = ICP * KVCO / (N * s ** 2 * (loop.c1 + loop.c2 + loop.c3))
    assert open_loop(loop, f) == pytest.approx(expected, rel=1e-3)


def test_closed_loop_tends_to_n():
    assert abs(closed_loop(third_order(), 1e2)) == pytest.approx(N, rel=1e-6)


@pytest.mark.parametrize("pade_order", [0, 1, 2])
def test_step_response_settles_to_n_times_the_step(pade_order):
    t = np.linspace(0, 20e-6, 2001)
    response = step_response(third_order(), t, step=0.25, pade_order=pade_order)
    assert response[0] == 0
    assert response[-1] == pytest.approx(0.25 * N, rel=1e-4)
    assert response[len(t) // 100] > 0


def test_a_negative_step_gives_a_negative_response():
    t = np.linspace(0, 20e-6, 2001)
    response = step_response(third_order(), t, step=-0.1)
    assert response[-1] == pytest.approx(-0.1 * N, rel=1e-4)


@pytest.mark.parametrize("pade_order", [1, 2])
def test_pade_delay_shifts_the_start_by_the_delay(pade_order):
    # before the feedback acts, the delayed loop follows the undelayed one T/2 later
    loop = third_order()
    t = np.array([0.0, 10e-9, 20e-9, 30e-9])
    delayed = step_response(loop, t, pade_order=pade_order)[1:]
    shifted = step_response(loop, np.concatenate(([0.0], t[1:] - loop.delay)))[1:]
    np.testing.assert_allclose(delayed, shifted, rtol=0.01)


def test_step_response_on_an_uneven_grid_agrees():
    even = np.linspace(0, 2e-6, 201)
    shared = even[::7]
    uneven = np.unique(np.concatenate((shared, np.geomspace(1e-10, 2e-6, 57))))
    loop = third_order()
    on_shared = np.isin(uneven, shared)
    np.testing.assert_allclose(step_response(loop, uneven)[on_shared], step_response(loop, even)[::7],
                               rtol=1e-9, atol=1e-9 * N)


# start with no slow mode

LAG = 50e-12


def second_order_roots(r1):
    # A = [[-K R1 I, -K], [I / C1, 0]] with K = Kvco / (N f_ref) and I = Icp f_ref
    k, current = KVCO / (N * F_REF), ICP * F_REF
    b, c = k * r1 * current, k * current / C1
    root = np.sqrt(b * b - 4 * c)
    return (-b + root) / 2, (-b - root) / 2


def test_the_second_order_state_space_is_the_hand_one():
    a, names = state_space(second_order(16e3))
    assert names == ["lag", "c1"]
    k, current = KVCO / (N * F_REF), ICP * F_REF
    np.testing.assert_allclose(a, [[-k * 16e3 * current, -k], [current / C1, 0.0]], rtol=1e-12)


def test_a_quiet_second_order_start_decays_with_the_fast_root_alone():
    # overdamped at 16 kohm: the start on the fast mode's eigenvector has C1 at I lag / (C1 fast root)
    loop = second_order(16e3)
    slow, fast = second_order_roots(16e3)
    assert fast < 10 * slow < 0
    offset = quiet_start(loop, LAG)
    expected = ICP * F_REF * LAG / (C1 * fast)
    assert offset == pytest.approx(expected, rel=1e-9)
    assert offset == pytest.approx(-1.1436e-3, rel=1e-3)

    t = np.linspace(0, 1e-6, 101)
    np.testing.assert_allclose(free_response(loop, t, LAG, c1=offset), LAG * np.exp(fast * t), rtol=1e-6,
                               atol=1e-9 * LAG)

    # the offset of the wrong sign leaves a slow tail that the check above must see
    swapped = free_response(loop, t, LAG, c1=-offset)
    assert np.max(np.abs(swapped - LAG * np.exp(fast * t))) > 0.05 * LAG


def test_the_offset_follows_the_lag():
    loop = third_order()
    assert quiet_start(loop, -LAG) == pytest.approx(-quiet_start(loop, LAG), rel=1e-12)
    assert quiet_start(loop, 2 * LAG) == pytest.approx(2 * quiet_start(loop, LAG), rel=1e-12)


@pytest.mark.parametrize("pade_order", [0, 1, 2])
def test_a_lag_alone_is_the_step_response_seen_from_the_reference(pade_order):
    # a reference that leads by LAG is a step of LAG, and the lag left is LAG less the feedback's answer over N
    loop = third_order()
    t = np.linspace(0, 2e-6, 201)
    expected = LAG * (1 - step_response(loop, t, pade_order=pade_order) / N)
    np.testing.assert_allclose(free_response(loop, t, LAG, pade_order=pade_order), expected, atol=1e-6 * LAG)


def typical_loop():
    return third_order(icp=125.5e-6, kvco=337e6, r1=16e3, c1=33.5e-12, c2=0.848e-12, r3=5.03e3, c3=0.812e-12,
                       delay=2.74e-9)


def test_a_quiet_third_order_start_settles_with_the_fast_modes():
    # the lone lag leaves a slow tail of several ps
    loop = typical_loop()
    t = np.arange(0, 1.2e-6, 5e-9)
    offset = quiet_start(loop, LAG)
    assert -2.1e-3 < offset < -1.8e-3
    plain = free_response(loop, t, LAG)
    quiet = free_response(loop, t, LAG, c1=offset)
    late = t >= 0.4e-6
    assert np.max(np.abs(plain[late])) > 2e-12
    assert np.max(np.abs(quiet[late])) < 0.3e-12
    assert np.max(np.abs(free_response(loop, t, LAG, c1=-offset)[late])) > 4e-12


def filter_alone(loop, c1, idle, read):
    # capacitors at the end of the idle spell less vtune's mean over the read, from the nodal equations
    def derivative(time, state):
        v1, vctrl, vtune = state
        through_r1 = (vctrl - v1) / loop.r1
        through_r3 = (vctrl - vtune) / loop.r3
        return [through_r1 / loop.c1, (-through_r1 - through_r3) / loop.c2, through_r3 / loop.c3]

    t = np.linspace(0, idle, 1651)
    solved = solve_ivp(derivative, (0, idle), [c1, 0, 0], method="Radau", t_eval=t, rtol=1e-10, atol=1e-15)
    inside = (t >= read[0]) & (t <= read[1])
    return solved.y[:, -1] - np.trapezoid(solved.y[2][inside], t[inside]) / (read[1] - read[0])


def test_the_idle_filter_follows_the_nodal_equations():
    loop = typical_loop()
    offsets, vtune = idle_filter(loop, [0.0, 6e-9, 16.5e-9], 1e-3)
    np.testing.assert_allclose(offsets[0], [1e-3, 0, 0], atol=1e-15)
    np.testing.assert_allclose(vtune, offsets[:, 2], rtol=1e-12)
    expected = filter_alone(loop, 1e-3, 16.5e-9, (0.0, 16.5e-9))
    mean = np.trapezoid(idle_filter(loop, np.linspace(0, 16.5e-9, 1651), 1e-3)[1], dx=16.5e-9 / 1650) / 16.5e-9
    np.testing.assert_allclose(offsets[2] - mean, expected, rtol=1e-6, atol=1e-10)

    # the charge stays on the filter while the pump is idle
    charge = offsets @ [loop.c1, loop.c2, loop.c3]
    np.testing.assert_allclose(charge, 1e-3 * loop.c1, rtol=1e-9)


def test_a_quiet_start_counts_the_idle_spell_and_the_read():
    # C1 starts 16.5 ns before the reference's first edge, and the lock voltage is read over 6 to 12 ns
    loop = typical_loop()
    t = np.arange(0, 1.2e-6, 5e-9)
    late = t >= 0.4e-6
    offset = quiet_start(loop, LAG, idle=16.5e-9, read=(6e-9, 12e-9))
    start = filter_alone(loop, offset, 16.5e-9, (6e-9, 12e-9))
    quiet = free_response(loop, t, LAG, c1=start[0], c2=start[1], c3=start[2])
    assert np.max(np.abs(quiet[late])) < 0.1e-12

    # the offset for a start at the edge itself leaves a slow tail after the same idle spell
    plain = filter_alone(loop, quiet_start(loop, LAG), 16.5e-9, (6e-9, 12e-9))
    missed = free_response(loop, t, LAG, c1=plain[0], c2=plain[1], c3=plain[2])
    assert np.max(np.abs(missed[late])) > 0.4e-12


def test_a_read_that_takes_up_the_whole_offset_raises():
    # with C1 alone the idle filter holds its offset, and a read over the idle spell counts it all as lock
    assert quiet_start(second_order(16e3), LAG, idle=10e-9) == pytest.approx(quiet_start(second_order(16e3), LAG))
    with pytest.raises(ValueError, match="none of the slowest mode"):
        quiet_start(second_order(16e3), LAG, idle=10e-9, read=(5e-9, 10e-9))


@pytest.mark.parametrize("idle, read", [(-1e-9, None), (np.nan, None), (10e-9, (5e-9, 12e-9)), (10e-9, (6e-9, 5e-9))])
def test_a_garbled_idle_spell_raises(idle, read):
    with pytest.raises(ValueError):
        quiet_start(third_order(), LAG, idle=idle, read=read)


def test_a_start_names_only_the_lag_and_the_capacitors():
    with pytest.raises(ValueError):
        free_response(third_order(), [0.0, 1e-9], LAG, c4=1e-3)
    with pytest.raises(ValueError):
        free_response(third_order(), [0.0, 1e-9], LAG, delay1=1e-3)
    with pytest.raises(ValueError):
        free_response(second_order(8e3), [0.0, 1e-9], LAG, c2=1e-3)
    with pytest.raises(ValueError):
        free_response(third_order(), [0.0, 1e-9], np.nan)
    with pytest.raises(ValueError):
        free_response(third_order(), [1e-9, 0.0], LAG)


def test_a_slowest_mode_that_rings_has_no_quiet_start():
    # underdamped second-order loop: the slowest modes are a complex pair
    with pytest.raises(ValueError, match="not real"):
        quiet_start(second_order(3.7e3), LAG)


# sizing

def test_size_filter_hits_the_crossover_and_the_ratios():
    values = size_filter(KVCO, ICP, N, F_REF, 1.9e6, 4, 25, 12)
    loop = Loop(icp=ICP, kvco=KVCO, n=N, f_ref=F_REF, **values._asdict())
    assert crossover(loop) == pytest.approx(1.9e6, rel=1e-9)
    assert 1 / (2 * np.pi * values.r1 * values.c1) == pytest.approx(1.9e6 / 4, rel=1e-12)
    assert values.c1 / values.c2 == pytest.approx(25, rel=1e-12)
    assert 1 / (2 * np.pi * values.r3 * values.c3) == pytest.approx(12 * 1.9e6, rel=1e-12)


def test_size_filter_follows_the_gain():
    # doubling Kvco with the zero held must double C1 and halve R1
    low = size_filter(KVCO, ICP, N, F_REF, 1.9e6, 4, 25, 12)
    high = size_filter(2 * KVCO, ICP, N, F_REF, 1.9e6, 4, 25, 12)
    assert high.c1 / low.c1 == pytest.approx(2, rel=1e-9)
    assert high.r1 / low.r1 == pytest.approx(0.5, rel=1e-9)


def test_design_entry_prints_every_case():
    done = subprocess.run([sys.executable, "-m", "model.design", "--kvco", "350e6"], cwd=ROOT,
                          capture_output=True, text=True, check=True)
    for case in ("nominal", "Kvco -12%", "Kvco +12%", "Icp R1 -8%", "Icp R1 +8%"):
        assert f"| {case} |" in done.stdout


def test_design_entry_takes_the_whole_filter():
    done = subprocess.run([sys.executable, "-m", "model.design", "--kvco", "300e6", "--r1", "16e3", "--c1", "33.5e-12",
                           "--c2", "0.84e-12", "--r3", "5e3", "--c3", "0.8e-12"], cwd=ROOT,
                          capture_output=True, text=True, check=True)
    assert "| R3 | 5.000 kohm |" in done.stdout
    assert "| C2 | 0.8400 pF |" in done.stdout


@pytest.mark.parametrize("extra", [["--r3", "5e3"], ["--c2", "1e-12"]])
def test_design_entry_refuses_a_partial_filter(extra):
    arguments = ["--r1", "16e3", "--c1", "33.5e-12"] if extra[0] == "--r3" else []
    done = subprocess.run([sys.executable, "-m", "model.design", "--kvco", "300e6", *arguments, *extra], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0


# bad parameters

@pytest.mark.parametrize("c1", [-53e-12, 0.0, np.nan, np.inf, None, "53p"])
def test_a_garbled_c1_raises(c1):
    with pytest.raises(ValueError):
        third_order(c1=c1)


@pytest.mark.parametrize("name, value", [("c2", 0.0), ("c2", -1e-12), ("c3", np.nan), ("r1", 0.0),
                                         ("kvco", -350e6), ("n", 0), ("f_ref", np.nan), ("delay", -1e-9),
                                         ("icp", True)])
def test_a_garbled_parameter_raises(name, value):
    with pytest.raises(ValueError):
        third_order(**{name: value})


def test_r3_without_c3_raises():
    with pytest.raises(ValueError):
        third_order(c3=None)


def test_a_missing_or_unknown_parameter_raises():
    values = dict(icp=ICP, kvco=KVCO, n=N, f_ref=F_REF, r1=8e3, c1=C1)
    assert as_loop(values).c1 == C1
    del values["c1"]
    with pytest.raises(ValueError, match="c1"):
        crossover(values)
    with pytest.raises(ValueError, match="cl"):
        crossover(dict(values, c1=C1, cl=1e-12))


@pytest.mark.parametrize("f", [[], [0.0, 1e6], [-1e6], [np.nan]])
def test_bad_frequencies_raise(f):
    with pytest.raises(ValueError):
        open_loop(third_order(), f)


@pytest.mark.parametrize("t", [[], [-1e-9, 0.0], [0.0, 2e-9, 1e-9], [0.0, np.nan]])
def test_bad_times_raise(t):
    with pytest.raises(ValueError):
        step_response(third_order(), t)


def test_a_bad_pade_order_raises():
    with pytest.raises(ValueError):
        step_response(third_order(), [0.0, 1e-9], pade_order=3)
