import math
import re

import numpy as np
import pytest

import scripts.pfdcp_bench as bench
import scripts.pump_creep as pump_creep

from scripts.pfdcp_bench import (Reading, Servo, amplitude_at, cap_area, capacitance, control_voltage, cycle_charges,
                                 echoed, gate_shift, is_sample, next_offset, phasor_at, replica_charge, spur_dbc,
                                 zero_charge_offset)

PERIOD = 5e-9
PUMP_A = 125e-6
SOURCE_GM = 1.6e-3
IDLE = Servo(0.731, 0.2899, 0.2899)


# zero-charge offset

def pump_table(zero, offsets=(-100e-12, -50e-12, 0.0, 50e-12, 100e-12)):
    return list(offsets), [PUMP_A * (offset - zero) for offset in offsets]


@pytest.mark.parametrize("zero", [-34e-12, 27.5e-12, 78e-12])
def test_zero_charge_offset_of_a_linear_pump(zero):
    offsets, charges = pump_table(zero)
    assert zero_charge_offset(offsets, charges) == (pytest.approx(zero, abs=1e-15), True)


def test_zero_charge_offset_interpolates_between_rows():
    # 2 fC short at 0 ps and 4 fC over at 30 ps put the crossing at 10 ps
    assert zero_charge_offset([0.0, 30e-12], [-2e-15, 4e-15])[0] == pytest.approx(10e-12)


def test_zero_charge_offset_does_not_depend_on_row_order():
    offsets, charges = pump_table(-7e-12)
    assert zero_charge_offset(offsets[::-1], charges[::-1])[0] == pytest.approx(-7e-12)


def test_zero_charge_offset_on_a_row():
    assert zero_charge_offset([-50e-12, 0.0, 50e-12], [-5e-15, 0.0, 5e-15]) == (0.0, True)


def test_zero_charge_offset_refuses_swapped_up_and_down():
    offsets, charges = pump_table(20e-12)
    with pytest.raises(ValueError):
        zero_charge_offset(offsets, [-charge for charge in charges])


def test_zero_charge_offset_nearest_zero_of_two_crossings():
    assert zero_charge_offset([-100e-12, -60e-12, 0.0, 40e-12], [-1e-15, 1e-15, -1e-15, 1e-15])[0] == \
        pytest.approx(20e-12)


@pytest.mark.parametrize("zero, end", [(-180e-12, -100e-12), (230e-12, 100e-12)])
def test_zero_charge_offset_beyond_the_table_gives_the_nearer_end(zero, end):
    offsets, charges = pump_table(zero)
    assert zero_charge_offset(offsets, charges) == (end, False)
    assert zero_charge_offset(offsets[::-1], charges[::-1]) == (end, False)


def test_zero_charge_offset_beyond_the_table_refuses_swapped_up_and_down():
    offsets, charges = pump_table(-180e-12)
    with pytest.raises(ValueError):
        zero_charge_offset(offsets, [-charge for charge in charges])


@pytest.mark.parametrize("offsets, charges", [
    ([-50e-12, 0.0, 50e-12], [2e-15, 2e-15, 2e-15]),
    ([0.0], [0.0]),
    ([], []),
    ([-50e-12, 0.0], [-1e-15, 1e-15, 2e-15]),
    ([-50e-12, -50e-12, 50e-12], [-1e-15, -1e-15, 1e-15]),
    ([-50e-12, np.nan, 50e-12], [-1e-15, 0.0, 1e-15]),
    ([-50e-12, 0.0, 50e-12], [-1e-15, np.inf, 1e-15]),
    ([[-50e-12, 50e-12]], [[-1e-15, 1e-15]]),
])
def test_zero_charge_offset_refuses_bad_tables(offsets, charges):
    with pytest.raises(ValueError):
        zero_charge_offset(offsets, charges)


def test_zero_charge_offset_refuses_text():
    with pytest.raises(ValueError):
        zero_charge_offset(["a", "b"], [-1e-15, 1e-15])


# secant steps

def test_next_offset_from_one_row_uses_the_given_slope():
    # 2.5 fC over at 0 ps with 125 uA of pump current puts the zero at -20 ps
    assert next_offset([0.0], [2.5e-15], PUMP_A, 150e-12) == pytest.approx(-20e-12)


def test_next_offset_from_two_rows_uses_their_own_slope():
    # twice the nominal slope halves the step
    assert next_offset([0.0, -20e-12], [2.5e-15, -2.5e-15], PUMP_A, 150e-12) == pytest.approx(-10e-12)
    assert next_offset([-20e-12, 0.0], [-2.5e-15, 2.5e-15], PUMP_A, 150e-12) == pytest.approx(-10e-12)


def test_next_offset_from_two_close_rows_uses_the_given_slope():
    # 0.05 ps apart, a charge that falls by servo settling gives no slope; the last row steps at 125 uA
    rows = ([-2.20e-12, -2.15e-12], [-4.6e-18, -8.9e-18])
    assert next_offset(*rows, PUMP_A, 150e-12, 0.5e-12) == pytest.approx(-2.15e-12 + 8.9e-18 / PUMP_A)
    assert next_offset(rows[0][::-1], rows[1][::-1], PUMP_A, 150e-12, 0.5e-12) == pytest.approx(
        -2.20e-12 + 4.6e-18 / PUMP_A)
    # far enough apart, the rows' own slope still counts, and a swapped one still fails
    with pytest.raises(ValueError):
        next_offset([0.0, 1e-12], [1e-15, -1e-15], PUMP_A, 150e-12, 0.5e-12)


@pytest.mark.parametrize("charge, end", [(40e-15, -150e-12), (-40e-15, 150e-12)])
def test_next_offset_stays_inside_the_range(charge, end):
    assert next_offset([0.0], [charge], PUMP_A, 150e-12) == end


@pytest.mark.parametrize("offsets, charges, slope, limit", [
    ([0.0, -20e-12], [-2.5e-15, 2.5e-15], PUMP_A, 150e-12),
    ([], [], PUMP_A, 150e-12),
    ([0.0], [np.nan], PUMP_A, 150e-12),
    ([0.0, 1e-12], [1e-15], PUMP_A, 150e-12),
    ([0.0], [1e-15], -PUMP_A, 150e-12),
    ([0.0], [1e-15], PUMP_A, 0.0),
])
def test_next_offset_refuses_swapped_or_garbled_rows(offsets, charges, slope, limit):
    with pytest.raises(ValueError):
        next_offset(offsets, charges, slope, limit)


def test_next_offset_refuses_a_negative_resolution():
    with pytest.raises(ValueError):
        next_offset([0.0], [1e-15], PUMP_A, 150e-12, -1e-12)


# search over steady runs

def fake_pump(monkeypatch, zero, gain=1.5, settled_shift=-14e-6, creep=0.0, lag=0.0):
    """A pump whose steady charge is gain times the nominal slope from its zero, and whose servo settles with
    the source gate settled_shift from idle; a run started off that gate reads the zero creep s per volt
    of the difference later, and its feedback pin trails the source offset by lag. Returns the (source
    offset, start) of every run."""
    runs = []

    def steady_charge(vctrl, offset, vdd, name, start=None):
        runs.append((offset, start))
        shift = 0.0 if start is None else start.gate - IDLE.gate
        error = settled_shift - shift
        reading = Reading(start or IDLE, SOURCE_GM * PERIOD * error, SOURCE_GM)
        return offset + lag, gain * PUMP_A * (offset + lag - zero - creep * error), reading

    monkeypatch.setattr(bench, "steady_charge", steady_charge)
    return runs


@pytest.mark.parametrize("zero", [-8.9e-12, 7.3e-12, 0.0])
def test_phase_error_finds_the_zero_of_a_linear_pump(monkeypatch, zero):
    runs = fake_pump(monkeypatch, zero)
    error, balanced, servo, lag = bench.phase_error(0.6, 1.2)
    assert error == pytest.approx(zero, abs=0.01e-12)
    assert lag == 0.0
    assert balanced
    assert len(runs) <= bench.SEARCH_RUNS
    assert servo.gate - IDLE.gate == pytest.approx(-14e-6, abs=1e-9)


@pytest.mark.parametrize("lag", [110e-12, -35e-12])
def test_phase_error_aims_the_source_ahead_of_the_feedback_driver(monkeypatch, lag):
    runs = fake_pump(monkeypatch, -4.2e-12, lag=lag)
    error, balanced, _, measured_lag = bench.phase_error(0.6, 1.2)
    assert (error, balanced) == (pytest.approx(-4.2e-12, abs=0.01e-12), True)
    assert measured_lag == pytest.approx(lag, abs=1e-18)
    assert runs[0][0] == 0.0
    assert runs[-1][0] == pytest.approx(-4.2e-12 - lag, abs=0.5e-12)


def test_phase_error_starts_the_first_run_idle_and_every_later_one_settled(monkeypatch):
    runs = fake_pump(monkeypatch, 12e-12, settled_shift=25e-6)
    bench.phase_error(0.3, 1.2)
    assert runs[0][1] is None
    assert len(runs) >= 2
    for _, start in runs[1:]:
        assert (start.replica, start.zero) == (IDLE.replica, IDLE.zero)
        assert start.gate - IDLE.gate == pytest.approx(25e-6, abs=1e-9)


def test_phase_error_reads_the_settled_zero_where_the_idle_start_creeps(monkeypatch):
    # zero 0.2 ps off in the idle start and inside the tolerance, so only a settled run may end the search
    runs = fake_pump(monkeypatch, -0.3e-12, gain=1.0, settled_shift=-14e-6, creep=-0.2e-12 / 14e-6)
    error, balanced, *_ = bench.phase_error(0.3, 1.2)
    assert error == pytest.approx(-0.3e-12, abs=0.005e-12)
    assert len(runs) == 2 and runs[-1][1] is not None


@pytest.mark.parametrize("settled_shift", [-60e-6, 60e-6])
def test_phase_error_moves_the_gate_the_way_the_residual_asks(monkeypatch, settled_shift):
    runs = fake_pump(monkeypatch, 3e-12, settled_shift=settled_shift)
    bench.phase_error(0.6, 1.2)
    assert np.sign(runs[1][1].gate - IDLE.gate) == np.sign(settled_shift)


@pytest.mark.parametrize("zero, end", [(-400e-12, -150e-12), (320e-12, 150e-12)])
def test_phase_error_beyond_the_range_gives_its_end_with_a_note(monkeypatch, capsys, zero, end):
    fake_pump(monkeypatch, zero)
    assert bench.phase_error(0.3, 1.2)[:2] == (end, False)
    assert "end of the range" in capsys.readouterr().err


def test_phase_error_refuses_a_swapped_pump(monkeypatch):
    fake_pump(monkeypatch, 20e-12, gain=-1.0)
    with pytest.raises(ValueError):
        bench.phase_error(0.9, 1.2)


# charge per cycle

def pulsed_current(up_s, down_s, cycles=4, points=50001):
    """125 uA up for up_s from each reference edge at mid cycle and 125 uA down for down_s."""
    t = np.linspace(0, cycles * PERIOD, points)
    phase = np.mod(t, PERIOD) - PERIOD / 2
    up = (phase >= 0) & (phase < up_s)
    down = (phase >= 0) & (phase < down_s)
    return t, PUMP_A * (up.astype(float) - down.astype(float))


def test_cycle_charges_of_unequal_pulses():
    t, current = pulsed_current(80e-12, 40e-12)
    charges = cycle_charges(t, current, [0.0, PERIOD, 2 * PERIOD], PERIOD)
    np.testing.assert_allclose(charges, PUMP_A * 40e-12, rtol=0.01)


def test_cycle_charges_keep_the_sign_of_a_net_sink():
    t, current = pulsed_current(40e-12, 80e-12)
    assert cycle_charges(t, current, [PERIOD], PERIOD)[0] == pytest.approx(-PUMP_A * 40e-12, rel=0.01)


def test_cycle_charges_interpolate_the_window_ends():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    current = np.array([0.0, 2.0, 2.0, 0.0])
    assert cycle_charges(t, current, [0.5], 2.0)[0] == pytest.approx(0.75 + 2.0 + 0.75)


@pytest.mark.parametrize("starts, period", [([3 * PERIOD], PERIOD), ([-1e-12], PERIOD), ([0.0], 0.0),
                                            ([0.0], -PERIOD)])
def test_cycle_charges_refuse_a_window_off_the_record(starts, period):
    t, current = pulsed_current(80e-12, 40e-12, cycles=3)
    with pytest.raises(ValueError):
        cycle_charges(t, current, starts, period)


@pytest.mark.parametrize("t, current", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
    ([], []),
])
def test_cycle_charges_refuse_bad_records(t, current):
    with pytest.raises(ValueError):
        cycle_charges(t, current, [0.0], 1.0)


# ripple amplitude

def ripple_record(amplitude, frequency=200e6, cycles=6, points=3001, drift=0.0, phase=0.4):
    t = 1e-9 + np.linspace(0, cycles / frequency, points)
    v = (0.6 + drift * t + amplitude * np.sin(2 * np.pi * frequency * t + phase)
         + 0.3 * amplitude * np.sin(4 * np.pi * frequency * t))
    return t, v


def test_amplitude_at_the_reference_is_the_peak_of_its_sine():
    t, v = ripple_record(1e-4)
    assert amplitude_at(t, v, 200e6, t[0], 5) == pytest.approx(1e-4, rel=1e-3)


def test_amplitude_at_ignores_a_drift_of_the_control_voltage():
    # 1 mV over the window, ten times the ripple
    t, v = ripple_record(1e-4, drift=1e-3 / 30e-9)
    assert amplitude_at(t, v, 200e6, t[0], 5) == pytest.approx(1e-4, rel=1e-3)


def test_amplitude_at_tells_the_reference_from_its_harmonic():
    t, v = ripple_record(1e-4)
    assert amplitude_at(t, v, 400e6, t[0], 10) == pytest.approx(0.3e-4, rel=0.01)


@pytest.mark.parametrize("start, cycles", [(1e-9, 7), (0.0, 2), (1e-9, 0), (1e-9, 2.5)])
def test_amplitude_at_refuses_a_bad_window(start, cycles):
    t, v = ripple_record(1e-4)
    with pytest.raises(ValueError):
        amplitude_at(t, v, 200e6, start, cycles)


@pytest.mark.parametrize("frequency", [0.0, -200e6, np.nan])
def test_amplitude_at_refuses_a_bad_frequency(frequency):
    t, v = ripple_record(1e-4)
    with pytest.raises(ValueError):
        amplitude_at(t, v, frequency, t[0], 2)


def test_amplitude_at_refuses_a_garbled_record():
    t, v = ripple_record(1e-4)
    v[10] = np.nan
    with pytest.raises(ValueError):
        amplitude_at(t, v, 200e6, t[0], 2)
    with pytest.raises(ValueError):
        amplitude_at(t[:5], v[:5], 200e6, t[0], 1)


# spur

def test_spur_of_narrow_band_fm():
    # 400 MHz/V and 100 uV give a peak deviation of 40 kHz, beta 2e-4 and sidebands of 1e-4
    assert spur_dbc(400e6, 100e-6, 200e6) == pytest.approx(-80.0)


def test_spur_doubles_with_the_ripple():
    assert spur_dbc(400e6, 200e-6, 200e6) - spur_dbc(400e6, 100e-6, 200e6) == pytest.approx(20 * math.log10(2))


@pytest.mark.parametrize("kvco, ripple_v, reference_hz", [
    (-400e6, 1e-4, 200e6), (400e6, 0.0, 200e6), (400e6, -1e-4, 200e6), (400e6, 1e-4, 0.0), (np.nan, 1e-4, 200e6),
])
def test_spur_refuses_bad_inputs(kvco, ripple_v, reference_hz):
    with pytest.raises(ValueError):
        spur_dbc(kvco, ripple_v, reference_hz)


# capacitance from phasors

def capacitor_record(capacitance_f, frequency=800e6, cycles=3, points=4001, drift=0.0):
    t = 2e-9 + np.linspace(0, cycles / frequency, points)
    angle = 2 * np.pi * frequency * t + 0.7
    v = 0.6 + drift * t + 0.01 * np.sin(angle)
    return t, v, capacitance_f * 0.01 * 2 * np.pi * frequency * np.cos(angle)


def test_phasor_of_a_cosine_and_a_sine():
    t = np.linspace(0, 10e-9, 5001)
    assert phasor_at(t, 2 * np.cos(2 * np.pi * 200e6 * t), 200e6, 0.0, 2) == pytest.approx(2.0, abs=1e-6)
    assert phasor_at(t, 2 * np.sin(2 * np.pi * 200e6 * t), 200e6, 0.0, 2) == pytest.approx(-2j, abs=1e-6)


@pytest.mark.parametrize("capacitance_f", [250e-15, 412e-15])
def test_capacitance_of_a_known_capacitor(capacitance_f):
    t, v, i = capacitor_record(capacitance_f, drift=2e-3 / 4e-9)
    voltage = phasor_at(t, v, 800e6, t[0], 3)
    current = phasor_at(t, i, 800e6, t[0], 3)
    assert capacitance(voltage, current, 800e6) == pytest.approx(capacitance_f, rel=1e-3)


def test_capacitance_refuses_a_current_of_the_wrong_sign():
    t, v, i = capacitor_record(300e-15)
    with pytest.raises(ValueError):
        capacitance(phasor_at(t, v, 800e6, t[0], 3), phasor_at(t, -i, 800e6, t[0], 3), 800e6)


@pytest.mark.parametrize("voltage, current, frequency", [
    (0j, 1e-6j, 800e6), (1e-2, complex(np.nan, 0), 800e6), (1e-2, 1e-6j, 0.0), (1e-2, 1e-6j, -800e6),
])
def test_capacitance_refuses_bad_inputs(voltage, current, frequency):
    with pytest.raises(ValueError):
        capacitance(voltage, current, frequency)


def test_cap_area_of_an_instance_line():
    assert cap_area("xctune vtune 0 cap_cmim w=20u l=30u") == pytest.approx(600e-12)


@pytest.mark.parametrize("line", ["xctune vtune 0 cap_cmim w=20u", "xctune vtune 0 cap_cmim w=20 l=20u", ""])
def test_cap_area_refuses_a_line_without_sizes(line):
    with pytest.raises(ValueError):
        cap_area(line)


# pump deck timing

def test_clock_edges_start_at_the_first_edge_and_carry_each_offset():
    reference, feedback = bench.clock_edges([0.0, 20e-12, -30e-12], PERIOD)
    np.testing.assert_allclose(reference, bench.FIRST_EDGE_S + PERIOD * np.arange(3), rtol=0, atol=1e-18)
    np.testing.assert_allclose(feedback - reference, [0.0, 20e-12, -30e-12], rtol=0, atol=1e-18)


def pwl_points(text, source):
    words = re.search(rf"^{source} \S+ 0 pwl\(([^)]*)\)", text, re.M)[1].split()
    return [float(word) for word in words[0::2]], [float(word) for word in words[1::2]]


def test_pump_deck_enables_the_pump_between_the_operating_point_and_the_first_edge():
    text, reference = bench.deck(0.6, [0.0] * 5, 1.2, "steady_0", DRIVER)
    times, levels = pwl_points(text, "vcpen")
    assert (times[0], levels[0]) == (0.0, 0.0)
    rise = times[levels.index(1.2)]
    assert 0.0 < rise < reference[0] - bench.EDGE_S


def test_pump_deck_runs_just_past_the_last_window():
    for cycles in (2, 6):
        text, reference = bench.deck(0.6, [10e-12] * cycles, 1.2, "steady_0", DRIVER)
        stop = float(re.search(r"^tran \S+ (\S+)", text, re.M)[1])
        assert reference[-1] + PERIOD / 2 < stop <= reference[-1] + PERIOD / 2 + 2 * bench.STEP_S


def test_pump_deck_solves_with_klu():
    lines = bench.deck(0.6, [0.0] * 5, 1.2, "steady_0", DRIVER)[0].splitlines()
    assert lines.count(".options klu") == 1
    assert lines.index(".options klu") < lines.index(".control")


def feedback_offsets(text, reference):
    # the driver inverts, so each feedback edge starts as a fall of its source
    times, levels = pwl_points(text, "vfb")
    falls = [time for time, level, previous in zip(times[1:], levels[1:], levels) if level < previous]
    return np.array(falls) - bench.EDGE_S / 2 - reference


def test_long_pump_deck_places_late_edges_within_a_femtosecond():
    offsets = [15.6901e-12] * 800
    text, reference = bench.deck(0.3, offsets, 1.2, "idle_0", DRIVER, digits=9)
    np.testing.assert_allclose(feedback_offsets(text, reference), offsets, rtol=0, atol=0.6e-15)
    # six digits put the edges of the last microsecond on whole picoseconds
    text, reference = bench.deck(0.3, offsets, 1.2, "idle_0", DRIVER)
    assert np.max(np.abs(feedback_offsets(text, reference) - offsets)) > 0.3e-12


def test_feedback_edges_lag_the_reference_by_the_offset():
    text, reference = bench.deck(0.6, [40e-12, 40e-12], 1.2, "steady_0", DRIVER)
    np.testing.assert_allclose(feedback_offsets(text, reference), [40e-12, 40e-12], rtol=0, atol=1e-15)
    times, levels = pwl_points(text, "vfb")
    assert levels[0] == 1.2 and levels[-1] == 1.2


def test_feedback_reaches_the_detector_through_the_driver_and_the_fb_wire():
    lines = bench.deck(0.6, [0.0] * 3, 1.2, "steady_0", DRIVER)[0].splitlines()
    assert lines.count(".subckt fb_driver qb4 fb vdd vss") == 1
    assert "xrfb fb_source qb4 0 rppd w=2u l=0.8u b=0" in lines
    assert "xfbdrv qb4 fb vdd 0 fb_driver" in lines
    assert "cwfb fb 0 10f" in lines
    assert not [line for line in lines if line.startswith("xr") and line.split()[2] == "fb"]


# copy of the fb output stage

TSPC = """* cells
.subckt div_tspc clk_div2 ref_buf fb fb_half clk_logic vdd vss
xm4i n4h y4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm4j fb4 qb4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm4k fb4 qb4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm4l fbn fb4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm4m fbn fb4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm4n fb fbn vdd vdd sg13_lv_pmos
+ w=4u l=0.13u ng=2
xm4o fb fbn vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm5l h4 qb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends div_tspc
.subckt pfd ref_in fb cp_en up upb dn dnb ref_buf vdd vss
xm4j x y vdd vdd sg13_lv_pmos w=9u l=0.13u ng=1
.ends pfd
"""
DRIVER = bench.feedback_driver(TSPC)


def test_feedback_driver_copies_the_fb_output_stage_of_div_tspc():
    assert DRIVER[0] == ".subckt fb_driver qb4 fb vdd vss"
    assert DRIVER[-1] == ".ends fb_driver"
    assert [line.split()[0] for line in DRIVER[1:-1]] == list(bench.DRIVER_DEVICES)
    assert DRIVER[1] == "xm4j fb4 qb4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1"
    assert DRIVER[5] == "xm4n fb fbn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2"


@pytest.mark.parametrize("text", [
    TSPC.replace("xm4k fb4", "xm4q fb4"),
    TSPC.replace("xm4m fbn fb4", "xm4m fbn fb5"),
    TSPC.replace("xm5l", "xm4o"),
    TSPC.replace(".subckt div_tspc", ".subckt div_other"),
    TSPC + TSPC,
    "",
])
def test_feedback_driver_refuses_a_changed_or_missing_stage(text):
    with pytest.raises(ValueError):
        bench.feedback_driver(text)


# band search

def tank_table(frequency, stop, amplitude=0.4, early_hz=None, points=6001):
    """Tank nodes ringing at frequency, or at early_hz over the first half of the run."""
    t = np.linspace(0.0, stop, points)
    rate = np.full(points, frequency) if early_hz is None else np.where(t < stop / 2, early_hz, frequency)
    angle = 2 * np.pi * np.concatenate([[0.0], np.cumsum(rate[1:] * np.diff(t))])
    swing = amplitude / 2 * np.sin(angle)
    return {"time": t, "v(tankp)": 0.96 + swing, "v(tankn)": 0.96 - swing,
            "v(amp_ok)": np.zeros(points), "v(vhold)": np.zeros(points)}


def fake_tank(monkeypatch, frequency_of_band, **shape):
    calls = []

    def run_tables(points, tail=31, tag="osc", stop=None, kick_v=None, klu=False):
        calls.append((points, tag, stop, klu))
        return [tank_table(frequency_of_band(band), stop, **shape) for band, *_ in points]

    monkeypatch.setattr(bench.oscillator, "run_tables", run_tables)
    return calls


def test_search_frequency_reads_the_end_of_a_short_run(monkeypatch):
    calls = fake_tank(monkeypatch, lambda band: 6.41e9, early_hz=5.9e9)
    assert bench.search_frequency(3) == pytest.approx(6.41e9, rel=1e-4)
    assert calls == [([(3, bench.oscillator.MID_V)], "search_3", bench.SEARCH_STOP_S, True)]


def test_search_frequency_refuses_an_oscillator_that_did_not_start(monkeypatch):
    fake_tank(monkeypatch, lambda band: 6.41e9, amplitude=0.02)
    with pytest.raises(ValueError):
        bench.search_frequency(3)


def test_search_frequency_refuses_a_garbled_record(monkeypatch):
    def run_tables(points, tail=31, tag="osc", stop=None, kick_v=None, klu=False):
        table = tank_table(6.41e9, stop)
        table["v(tankp)"][-100] = np.nan
        return [table]

    monkeypatch.setattr(bench.oscillator, "run_tables", run_tables)
    with pytest.raises(ValueError):
        bench.search_frequency(3)


@pytest.mark.parametrize("step_hz, band", [(45e6, 2), (35e6, 3)])
def test_oscillator_at_takes_the_band_nearest_the_target(monkeypatch, step_hz, band):
    # from 6.50 GHz, 45 MHz a code puts code 2 nearest 6.4 GHz from above, 35 MHz a code puts code 3 nearest from below
    calls = []

    # 200 MHz/V about the frequency that the search reads at mid window
    def run_tables(points, tail=31, tag="osc", stop=None, kick_v=None, klu=False):
        calls.append((tag, klu))
        return [tank_table(6.50e9 - step_hz * code + 200e6 * (vtune - bench.oscillator.MID_V),
                           stop or bench.oscillator.SETTLE_S + bench.oscillator.MEASURE_S) for code, vtune in points]

    monkeypatch.setattr(bench.oscillator, "run_tables", run_tables)
    monkeypatch.setattr(bench.spicerun, "corner", lambda: {"vdd": 1.2})
    monkeypatch.setattr(bench, "varactor_capacitance", lambda code, vctrl, vdd: (0.3e-12, 2e-3))
    assert bench.oscillator_at(0.6) == (band, pytest.approx(200e6, rel=1e-3), 0.3e-12, 2e-3)
    assert calls[-1] == ("gain", True)


def test_a_falling_gain_fails(monkeypatch):
    def run_tables(points, tail=31, tag="osc", stop=None, kick_v=None, klu=False):
        return [tank_table(6.50e9 - 45e6 * code - 200e6 * (vtune - bench.oscillator.MID_V),
                           stop or bench.oscillator.SETTLE_S + bench.oscillator.MEASURE_S) for code, vtune in points]

    monkeypatch.setattr(bench.oscillator, "run_tables", run_tables)
    monkeypatch.setattr(bench.spicerun, "corner", lambda: {"vdd": 1.2})
    with pytest.raises(bench.spicerun.SimulationError, match="not positive"):
        bench.oscillator_at(0.6)


def test_probe_deck_solves_with_klu():
    text, _ = bench.probe_deck(2, 0.6, 1.2)
    lines = text.splitlines()
    assert lines.count(".options klu") == 1
    assert lines.index(".options klu") < lines.index(".control")
    assert not any(line.startswith(".noise") or line.startswith("noise") for line in lines)


# run settings

@pytest.mark.parametrize("text, value", [("0.3", 0.3), ("0.6", 0.6), (" 0.9\n", 0.9)])
def test_control_voltage_from_the_environment(text, value):
    assert control_voltage({"SIGNOFF_VCTRL": text}) == value


@pytest.mark.parametrize("environment", [{}, {"SIGNOFF_VCTRL": ""}, {"SIGNOFF_VCTRL": "0.3,0.6"},
                                         {"SIGNOFF_VCTRL": "mid"}, {"SIGNOFF_VCTRL": "nan"},
                                         {"SIGNOFF_VCTRL": "1.2"}, {"SIGNOFF_VCTRL": "0.1"}])
def test_control_voltage_refuses_a_missing_or_garbled_value(environment):
    with pytest.raises(ValueError):
        control_voltage(environment)


def test_a_sample_is_marked_by_its_seed():
    assert is_sample({"SIGNOFF_SEED": "7"})
    assert not is_sample({"SIGNOFF_SEED": ""})
    assert not is_sample({})


# what a run prints

def run_main(monkeypatch, capsys, zero, lag=0.0, ripples=None):
    fake_pump(monkeypatch, zero, lag=lag)
    monkeypatch.setenv("SIGNOFF_VCTRL", "0.6")
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.setattr(bench.spicerun, "corner", lambda: {"vdd": 1.2})
    monkeypatch.setattr(bench, "oscillator_at", lambda vctrl: (2, 300e6, 0.3e-12, 2e-3))

    def ripple(vctrl, offset, vdd, varactor, start=None):
        if ripples is not None:
            ripples.append(offset)
        return 20e-6

    monkeypatch.setattr(bench, "ripple", ripple)
    bench.main()
    return capsys.readouterr()


def test_a_balanced_pump_gives_phase_error_and_spur(monkeypatch, capsys):
    printed = run_main(monkeypatch, capsys, 7.3e-12).out
    assert "phase_error_ps = 7.3" in printed
    assert f"spur_dbc = {spur_dbc(300e6, 20e-6, 200e6):.6g}" in printed


def test_the_spur_runs_at_the_source_offset_of_the_zero(monkeypatch, capsys):
    ripples = []
    run_main(monkeypatch, capsys, 7.3e-12, lag=95e-12, ripples=ripples)
    assert ripples == [pytest.approx(7.3e-12 - 95e-12, abs=0.01e-12)]


def test_a_pump_with_no_zero_charge_gives_no_spur(monkeypatch, capsys):
    printed = run_main(monkeypatch, capsys, -400e-12)
    assert "phase_error_ps = -150" in printed.out
    assert "spur_dbc" not in printed.out
    assert "no steady lock" in printed.err


# servo's settled state

def replica_record(replica_step=20e-6, zero_step=2e-6, level=0.0, cycles=3, points=3001):
    """vrep and nzero rising by the given steps each cycle from idle plus level, over whole cycles."""
    t = np.linspace(0.0, cycles * PERIOD, points)
    replica = IDLE.replica + level + replica_step * t / PERIOD
    zero = IDLE.zero + zero_step * t / PERIOD
    return t, replica, zero


def test_replica_charge_of_steps_on_both_capacitors():
    # 4 pF up 20 uV and 12 pF up 2 uV in a cycle hold 80 aC and 24 aC
    t, replica, zero = replica_record()
    charge = replica_charge(t, replica, zero, PERIOD, 2 * PERIOD, (4e-12, 12e-12), 0.0, IDLE.replica)
    assert charge == pytest.approx(104e-18, rel=1e-6)


def test_replica_charge_of_a_falling_replica_node_is_negative():
    t, replica, zero = replica_record(replica_step=-20e-6, zero_step=0.0)
    charge = replica_charge(t, replica, zero, PERIOD, 2 * PERIOD, (4e-12, 12e-12), 0.0, IDLE.replica)
    assert charge == pytest.approx(-80e-18, rel=1e-6)


def test_replica_charge_adds_back_the_current_lost_to_a_raised_replica_node():
    # held 1 mV above idle, 25 uS of output conductance takes 25 nA, 125 aC a cycle
    t, replica, zero = replica_record(replica_step=0.0, zero_step=0.0, level=1e-3)
    charge = replica_charge(t, replica, zero, PERIOD, 2 * PERIOD, (4e-12, 12e-12), 25e-6, IDLE.replica)
    assert charge == pytest.approx(125e-18, rel=1e-6)
    lowered = replica_charge(t, replica - 2e-3, zero, PERIOD, 2 * PERIOD, (4e-12, 12e-12), 25e-6, IDLE.replica)
    assert lowered == pytest.approx(-125e-18, rel=1e-6)


def test_replica_charge_tells_the_two_capacitors_apart():
    t, replica, zero = replica_record(replica_step=20e-6, zero_step=0.0)
    assert replica_charge(t, replica, zero, 0.0, PERIOD, (4e-12, 12e-12), 0.0, IDLE.replica) == \
        pytest.approx(80e-18, rel=1e-6)
    assert replica_charge(t, zero, replica, 0.0, PERIOD, (4e-12, 12e-12), 0.0, IDLE.replica) == \
        pytest.approx(240e-18, rel=1e-6)


@pytest.mark.parametrize("change", ["nan", "short", "window", "capacitance", "conductance", "idle"])
def test_replica_charge_refuses_garbled_input(change):
    t, replica, zero = replica_record()
    arguments = dict(start=PERIOD, stop=2 * PERIOD, capacitances=(4e-12, 12e-12), conductance=25e-6,
                     idle=IDLE.replica)
    if change == "nan":
        zero[100] = np.nan
    elif change == "short":
        zero = zero[:-1]
    elif change == "window":
        arguments["stop"] = 4 * PERIOD
    elif change == "capacitance":
        arguments["capacitances"] = (4e-12, -12e-12)
    elif change == "conductance":
        arguments["conductance"] = -1e-6
    else:
        arguments["idle"] = np.nan
    with pytest.raises(ValueError):
        replica_charge(t, replica, zero, **arguments)


def test_gate_shift_of_a_known_residual():
    # 0.1 fC a cycle left on the replica side is 20 nA, which 1.6 mS takes from the source with 12.5 uV
    assert gate_shift(0.0, 0.1e-15, SOURCE_GM, PERIOD) == pytest.approx(12.5e-6)
    assert gate_shift(-5e-6, -0.1e-15, SOURCE_GM, PERIOD) == pytest.approx(-17.5e-6)


@pytest.mark.parametrize("residual, held", [(10e-15, bench.SERVO_LIMIT_V), (-10e-15, -bench.SERVO_LIMIT_V)])
def test_gate_shift_is_held_within_its_limit_with_a_note(capsys, residual, held):
    assert gate_shift(0.0, residual, SOURCE_GM, PERIOD) == held
    assert "held at" in capsys.readouterr().err


@pytest.mark.parametrize("shift, residual, source_gm, period", [
    (0.0, 0.1e-15, 0.0, PERIOD), (0.0, 0.1e-15, -SOURCE_GM, PERIOD), (0.0, 0.1e-15, SOURCE_GM, 0.0),
    (np.nan, 0.1e-15, SOURCE_GM, PERIOD), (0.0, np.inf, SOURCE_GM, PERIOD), (0.0, 0.1e-15, np.nan, PERIOD),
])
def test_gate_shift_refuses_garbled_input(shift, residual, source_gm, period):
    with pytest.raises(ValueError):
        gate_shift(shift, residual, source_gm, period)


SERVO_LOG = "\n".join(["Note: simulation done", "source_gm = 0.00168448", "source_gds = 1.66854E-05",
                       "replica_cap = 4.06432E-12", "zero_cap = 1.21644E-11", ""])


def test_echoed_reads_the_servo_values():
    assert echoed(SERVO_LOG, bench.SERVO_VALUES) == {"source_gm": pytest.approx(1.68448e-3),
                                                     "source_gds": pytest.approx(16.6854e-6),
                                                     "replica_cap": pytest.approx(4.06432e-12),
                                                     "zero_cap": pytest.approx(12.1644e-12)}


@pytest.mark.parametrize("log", [SERVO_LOG.replace("zero_cap = 1.21644E-11", ""),
                                 SERVO_LOG + "source_gm = 0.0017\n",
                                 SERVO_LOG.replace("0.00168448", "nan"),
                                 SERVO_LOG.replace("0.00168448", "0.00168448x")])
def test_echoed_refuses_a_missing_repeated_or_garbled_value(log):
    with pytest.raises(ValueError):
        echoed(log, bench.SERVO_VALUES)


def initial_conditions(text):
    return dict(word.split("=") for word in re.search(r"^\.ic (.*)$", text, re.M)[1].split())


def test_pump_deck_starts_the_servo_where_asked():
    start = Servo(0.730986, 0.2899, 0.2898)
    text = bench.deck(0.3, [0.0] * 5, 1.2, "steady_1", DRIVER, start=start)[0]
    conditions = initial_conditions(text)
    assert float(conditions["v(xcp.pgate)"]) == pytest.approx(0.730986, abs=1e-9)
    assert (float(conditions["v(xcp.vrep)"]), float(conditions["v(xcp.nzero)"])) == (0.2899, 0.2898)
    assert float(conditions["v(vctrl)"]) == 0.3


def test_pump_deck_from_the_idle_operating_point_sets_no_servo_node():
    assert not any("xcp" in node for node in initial_conditions(bench.deck(0.3, [0.0] * 5, 1.2, "steady_0", DRIVER)[0]))


def test_pump_deck_prints_the_servo_values_after_its_run():
    lines = bench.deck(0.6, [0.0] * 5, 1.2, "steady_0", DRIVER)[0].splitlines()
    written = [index for index, line in enumerate(lines) if line.startswith("wrdata ")][0]
    for label in bench.SERVO_VALUES:
        assert written < lines.index(f"echo {label} = $&{label}") < lines.index(".endc")
    assert all(node in lines[written] for node in bench.SERVO_NODES)


def pump_record(charge, replica_step, cycles=5, points=20001):
    """Table of a steady run at zero offset: a pulse of charge at each reference edge and vrep rising by
    replica_step a cycle from idle."""
    reference, _ = bench.clock_edges([0.0] * cycles, PERIOD)
    t = np.linspace(0.0, reference[-1] + PERIOD / 2 + bench.STEP_S, points)
    clock = (np.mod(t - bench.FIRST_EDGE_S, PERIOD) < PERIOD / 2).astype(float) * 1.2
    current = np.zeros_like(t)
    for edge in reference:
        current[(t >= edge) & (t < edge + 100e-12)] = charge / 100e-12
    replica = IDLE.replica + replica_step * np.clip(t - bench.FIRST_EDGE_S, 0, None) / PERIOD
    table = {"time": t, "v(ref_in)": clock, "v(fb)": clock, "i(vpump)": current, "v(vtune)": np.full_like(t, 0.3),
             "v(xcp.pgate)": np.full_like(t, IDLE.gate), "v(xcp.vrep)": replica,
             "v(xcp.nzero)": np.full_like(t, IDLE.zero)}
    return reference, table


@pytest.mark.parametrize("charge, replica_step", [(0.05e-15, -20e-6), (-0.05e-15, 20e-6)])
def test_steady_charge_reads_the_residual_of_its_counted_cycle(monkeypatch, charge, replica_step):
    values = {"source_gm": SOURCE_GM, "source_gds": 0.0, "replica_cap": 4e-12, "zero_cap": 12e-12}
    monkeypatch.setattr(bench, "run_pump", lambda *arguments, **keywords: (*pump_record(charge, replica_step), values))
    measured, net, reading = bench.steady_charge(0.3, 0.0, 1.2, "steady_0")
    assert measured == pytest.approx(0.0, abs=1e-13)
    assert net == pytest.approx(charge, rel=0.01)
    # 4 pF by the step, plus the net charge that missed vctrl
    assert reading.residual == pytest.approx(4e-12 * replica_step + charge, rel=0.01)
    assert reading.start == Servo(IDLE.gate, IDLE.replica, IDLE.zero)
    assert reading.source_gm == SOURCE_GM


# long runs for the servo's creep

def sample_folder(tmp_path, figures):
    for number, text in figures.items():
        run = tmp_path / f"tt_vctrl_0.3_sample_{number}"
        run.mkdir()
        (run / "command.log").write_text(text)
    (tmp_path / "tt_vctrl_0.3").mkdir()
    return tmp_path


def test_sample_figures_read_every_sample_run(tmp_path):
    folder = sample_folder(tmp_path, {1: "phase_error_ps = 1.55083\nbench_cpu_s = 8.3\n",
                                      19: "phase_error_ps = 15.8899\nbench_cpu_s = 16.9\n",
                                      9: "phase_error_ps = -13.3743\n"})
    assert pump_creep.sample_figures(folder) == {1: pytest.approx(1.55083e-12), 9: pytest.approx(-13.3743e-12),
                                                 19: pytest.approx(15.8899e-12)}


@pytest.mark.parametrize("text", ["bench_cpu_s = 8.3\n", "phase_error_ps = 1.5\nphase_error_ps = 1.6\n",
                                  "phase_error_ps = fast\n", "phase_error_ps = nan\n"])
def test_sample_figures_refuse_a_missing_or_garbled_figure(tmp_path, text):
    folder = sample_folder(tmp_path, {1: "phase_error_ps = 1.5\n", 2: text})
    with pytest.raises(ValueError):
        pump_creep.sample_figures(folder)


def test_sample_figures_refuse_a_folder_without_samples(tmp_path):
    with pytest.raises(ValueError):
        pump_creep.sample_figures(sample_folder(tmp_path, {}))


@pytest.mark.parametrize("figures, worst", [
    ({1: 2e-12, 2: -13e-12, 3: 12e-12}, (2, -13e-12)),
    ({1: 12e-12, 2: 2e-12, 3: -13e-12}, (3, -13e-12)),
    ({1: -12e-12, 2: 15.9e-12, 3: 2e-12}, (2, 15.9e-12)),
    ({4: 5e-12, 2: -5e-12}, (2, -5e-12)),
])
def test_worst_sample_is_the_one_furthest_from_zero(figures, worst):
    assert pump_creep.worst_sample(figures) == worst
    assert pump_creep.worst_sample(dict(reversed(list(figures.items())))) == worst


HEADER = "* tt vctrl=0.3 sample 19\n.option seed=19 method=trap\n.temp 27\n.param vdd=1.2\n.param vctrl=0.3\n"


def test_header_parameter_reads_the_run_settings():
    assert (pump_creep.header_parameter(HEADER, "vctrl"), pump_creep.header_parameter(HEADER, "vdd")) == (0.3, 1.2)


@pytest.mark.parametrize("header", [HEADER.replace(".param vctrl=0.3\n", ""), HEADER + ".param vctrl=0.6\n",
                                    HEADER.replace("vctrl=0.3", "vctrl=low"), HEADER.replace("vctrl=0.3", "vctrl=inf")])
def test_header_parameter_refuses_a_missing_or_garbled_setting(header):
    with pytest.raises(ValueError):
        pump_creep.header_parameter(header, "vctrl")


def test_cycle_zeros_take_the_charge_back_through_the_slope():
    # 0.25 fC over at 15.9 ps with 125 uA puts the zero at 13.9 ps, and 0.25 fC short at 17.9 ps
    zeros = pump_creep.cycle_zeros([15.9e-12, 15.9e-12], [0.25e-15, -0.25e-15], PUMP_A)
    np.testing.assert_allclose(zeros, [13.9e-12, 17.9e-12], rtol=0, atol=1e-18)


@pytest.mark.parametrize("offsets, charges, slope", [
    ([1e-12], [0.1e-15], -PUMP_A), ([1e-12], [0.1e-15], 0.0), ([1e-12, 2e-12], [0.1e-15], PUMP_A),
    ([], [], PUMP_A), ([np.nan], [0.1e-15], PUMP_A), ([1e-12], [np.inf], PUMP_A),
])
def test_cycle_zeros_refuse_a_swapped_slope_or_garbled_tables(offsets, charges, slope):
    with pytest.raises(ValueError):
        pump_creep.cycle_zeros(offsets, charges, slope)


def test_creep_is_the_settled_mean_less_the_counted_zero():
    zeros = np.concatenate([[15.78e-12, 15.82e-12, 15.85e-12, 15.87e-12], np.full(6, 15.90e-12), np.full(4, 15.66e-12)])
    assert pump_creep.creep(zeros, 3, 4) == pytest.approx(-0.21e-12)
    assert pump_creep.creep(-zeros, 3, 4) == pytest.approx(0.21e-12)


@pytest.mark.parametrize("zeros, settle, tail", [
    (np.zeros(10), 3, 7), (np.zeros(10), 3, 0), (np.zeros(10), -1, 4), (np.array([0.0, np.nan, 0.0, 0.0]), 0, 2),
    (np.zeros((2, 5)), 0, 2),
])
def test_creep_refuses_too_short_or_garbled_tables(zeros, settle, tail):
    with pytest.raises(ValueError):
        pump_creep.creep(zeros, settle, tail)


def fake_long_runs(monkeypatch, truth, lag=0.0, delay=0.0):
    """Long runs of a pump with its nominal slope whose zero in each cycle is truth, read lag of the way
    from the offset run toward it, with the feedback pin delay behind the source offset; returns the
    source offsets of every run."""
    monkeypatch.setattr(pump_creep, "LONG_CYCLES", truth.size)
    schedules = []

    def long_run(vctrl, offsets, vdd, name):
        schedules.append(np.array(offsets))
        pins = np.asarray(offsets[1:]) + delay
        zeros = truth[1:] + lag * (pins - truth[1:])
        return pins, PUMP_A * (pins - zeros)

    monkeypatch.setattr(pump_creep, "long_run", long_run)
    return schedules


def test_follow_runs_each_pass_at_the_zeros_that_the_last_one_read(monkeypatch):
    # every cycle's zero lies 0.1 ps a cycle above 15 ps
    truth = 15e-12 + 0.1e-12 * np.arange(6)
    schedules = fake_long_runs(monkeypatch, truth)
    measured, charges = pump_creep.follow(0.3, 15e-12, 1.2)
    assert len(schedules) == 2
    np.testing.assert_allclose(schedules[0], np.full(6, 15e-12))
    np.testing.assert_allclose(schedules[1], np.concatenate([truth[1:2], truth[1:]]), rtol=0, atol=1e-18)
    np.testing.assert_allclose(charges, 0.0, atol=1e-24)


def test_follow_aims_the_sources_ahead_of_the_feedback_driver(monkeypatch):
    truth = 15e-12 + 0.1e-12 * np.arange(6)
    schedules = fake_long_runs(monkeypatch, truth, delay=110e-12)
    measured, charges = pump_creep.follow(0.3, 15e-12 - 110e-12, 1.2, 110e-12)
    assert len(schedules) == 2
    np.testing.assert_allclose(schedules[1], np.concatenate([truth[1:2], truth[1:]]) - 110e-12, rtol=0, atol=1e-18)
    np.testing.assert_allclose(measured, truth[1:], rtol=0, atol=1e-18)
    np.testing.assert_allclose(charges, 0.0, atol=1e-24)


def test_follow_stops_on_the_first_run_whose_charge_is_small(monkeypatch):
    schedules = fake_long_runs(monkeypatch, np.full(6, 15.05e-12))
    pump_creep.follow(0.3, 15e-12, 1.2)
    assert len(schedules) == 1


def test_follow_fails_where_the_runs_do_not_settle(monkeypatch):
    # a zero that moves with the offset run, as a ramping control voltage makes it, is never caught
    schedules = fake_long_runs(monkeypatch, 15e-12 + 0.1e-12 * np.arange(6), lag=1.5)
    with pytest.raises(pump_creep.spicerun.SimulationError):
        pump_creep.follow(0.3, 12e-12, 1.2)
    assert len(schedules) == pump_creep.FOLLOW_RUNS
