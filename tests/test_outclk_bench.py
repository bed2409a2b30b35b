import re

import numpy as np
import pytest

from scripts import outclk_bench as bench

F0 = 6.4e9
HALF = 1 / (2 * F0)


def offset_sine(cycles=12, points=400, offset=0.5, frequency=F0):
    t = np.linspace(0, cycles / frequency, cycles * points + 1)
    return t, offset + np.sin(2 * np.pi * frequency * t)


def trapezoid(crossing_times, start_high=False, ramp=2e-12, stop=None, peak=0.5):
    """A clock of +-peak that crosses zero at exactly the given times."""
    level = peak if start_high else -peak
    times, values = [0.0], [level]
    for when in crossing_times:
        times += [when - ramp / 2, when + ramp / 2]
        values += [level, -level]
        level = -level
    times.append(stop or crossing_times[-1] + 1e-10)
    values.append(level)
    t = np.linspace(0, times[-1], 20001)
    return t, np.interp(t, times, values)


def parse_pwl(line):
    numbers = [float(word) for word in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


# pulse widths

def test_high_and_low_times_of_an_offset_sine():
    # sin + 0.5 stays above zero for two thirds of the period
    t, v = offset_sine()
    high, low = bench.pulses(t, v, 2 / F0, 10 / F0)
    assert high.size >= 8 and low.size >= 8
    np.testing.assert_allclose(high, 2 / 3 / F0, rtol=1e-3)
    np.testing.assert_allclose(low, 1 / 3 / F0, rtol=1e-3)


def test_a_glitch_is_measured_with_its_level():
    crossings = np.array([100, 178, 256, 334, 344, 500, 656]) * 1e-12
    t, v = trapezoid(crossings)
    high, low = bench.pulses(t, v, 90e-12, 700e-12)
    np.testing.assert_allclose(high, [78e-12, 78e-12, 156e-12], atol=0.05e-12)
    np.testing.assert_allclose(low, [78e-12, 10e-12, 156e-12], atol=0.05e-12)


def test_only_pulses_touching_the_window_count():
    crossings = np.array([100, 178, 256, 334, 344, 500, 656]) * 1e-12
    t, v = trapezoid(crossings)
    high, low = bench.pulses(t, v, 400e-12, 450e-12)
    np.testing.assert_allclose(high, [156e-12], atol=0.05e-12)
    assert low.size == 0


def test_pulse_ratio_over_the_faster_half_period():
    crossings = np.array([100, 178, 256, 334, 344, 500, 656]) * 1e-12
    t, v = trapezoid(crossings)
    ratio = bench.pulse_ratio(t, v, 90e-12, 700e-12, 1, 2, F0)
    assert ratio == pytest.approx(10e-12 / HALF, rel=1e-2)


def test_a_runt_counts_as_no_width():
    # the same clock at 0.3 V a side swings 0.6 V, so every pulse is a runt
    crossings = np.array([100, 178, 256, 334, 344, 500, 656]) * 1e-12
    t, v = trapezoid(crossings, peak=0.3)
    assert bench.pulse_ratio(t, v, 90e-12, 700e-12, 1, 2, F0) == 0.0
    assert bench.pulse_ratio(t, v, 90e-12, 700e-12, 1, 2, F0, least=0.0) == pytest.approx(10e-12 / HALF, rel=1e-2)


def test_one_low_pulse_among_full_ones_sets_the_ratio():
    # a whole-width high pulse that peaks at 0.2 V, between lows of 0.5 V
    crossings = np.array([100, 178, 256, 334, 412, 490]) * 1e-12
    t, v = trapezoid(crossings)
    runt = (t > 256.2e-12) & (t < 333.8e-12)
    v[runt] = 0.2
    assert bench.pulse_ratio(t, v, 90e-12, 500e-12, 1, 2, F0) == 0.0
    assert bench.least_pulse_swing(t, v, 90e-12, 500e-12) == pytest.approx(0.7)
    widths, swings, levels = bench.pulse_shapes(t, v, 90e-12, 500e-12)
    np.testing.assert_allclose(widths, 78e-12, atol=0.05e-12)
    np.testing.assert_allclose(swings, [1.0, 1.0, 0.7, 0.7, 1.0])
    np.testing.assert_array_equal(levels, [1, -1, 1, -1, 1])


def test_a_pulse_at_the_least_swing_keeps_its_width():
    crossings = np.array([100, 178, 256, 334]) * 1e-12
    t, v = trapezoid(crossings, peak=bench.LEAST_SWING_V / 2)
    assert bench.pulse_ratio(t, v, 90e-12, 340e-12, 1, 2, F0) == pytest.approx(1.0, rel=1e-2)


@pytest.mark.parametrize("before, after, expected", [
    (1, 2, HALF), (2, 1, HALF), (2, 4, 2 * HALF), (4, 2, 2 * HALF), (4, 1, HALF), (1, 4, HALF),
])
def test_faster_half_period(before, after, expected):
    assert bench.faster_half_period(before, after, F0) == pytest.approx(expected, rel=1e-12)


# worst change

@pytest.mark.parametrize("ratios", [{"1_to_2": 0.91, "2_to_4": 0.06}, {"2_to_4": 0.06, "1_to_2": 0.91}])
def test_worst_picks_the_smallest_in_either_order(ratios):
    assert bench.worst(ratios) == ("2_to_4", 0.06)


# divide ratio, swing and phase

@pytest.mark.parametrize("divide", [1, 2, 4])
def test_divide_ratio_of_a_divided_clock(divide):
    t, v = offset_sine(cycles=8, offset=0.0, frequency=F0 / divide)
    assert bench.divide_ratio(t, v, 0, t[-1], F0) == divide


def test_swing_is_the_peak_to_peak_of_a_period():
    t, v = offset_sine(offset=0.0)
    assert bench.least_swing(t, 0.45 * v, 0, t[-1]) == pytest.approx(0.9, rel=1e-4)


@pytest.mark.parametrize("rate", [+1, -1])
def test_swing_is_the_least_period_whether_it_grows_or_decays(rate):
    # the envelope steps between 0.6 and 0.2 after the sixth period, in either direction
    t, v = offset_sine(cycles=12, offset=0.0)
    envelope = np.where(t < 6 / F0, 0.3, 0.1) if rate < 0 else np.where(t < 6 / F0, 0.1, 0.3)
    assert bench.least_swing(t, envelope * v, 0, t[-1]) == pytest.approx(0.2, rel=1e-3)


def test_swing_counts_only_whole_periods_inside_the_window():
    t, v = offset_sine(cycles=12, offset=0.0)
    envelope = np.where(t < 3 / F0, 0.05, 0.3)
    assert bench.least_swing(t, envelope * v, 3 / F0, t[-1]) == pytest.approx(0.6, rel=1e-3)


@pytest.mark.parametrize("swings", [
    [(1, 0.9), (2, 0.8), (1, 0.3), (4, 0.7)],
    [(4, 0.7), (1, 0.3), (2, 0.8), (1, 0.9)],
])
def test_least_swing_of_each_mode_in_either_order(swings):
    assert bench.least_per_mode(swings) == {1: 0.3, 2: 0.8, 4: 0.7}


def test_request_phase_inside_its_period():
    rising = np.array([0.0, 100.0, 200.0, 300.0])
    assert bench.request_phase(rising, 125.0) == pytest.approx(0.25)
    assert bench.request_phase(rising, 290.0) == pytest.approx(0.9)


# stimulus

def test_schedule_covers_every_change_at_each_phase_step():
    events = bench.schedule(F0)
    period = 4 / F0
    names = [event[0] for event in events]
    for before, after in [(1, 2), (2, 4), (4, 1), (1, 4), (4, 2), (2, 1)]:
        assert names.count(f"{before}_to_{after}") >= bench.ROUNDS
    assert names.count(bench.RESET) == bench.ROUNDS

    # each event starts in the mode that the one before it left
    mode = 1
    for name, _, before, after, *_ in events:
        assert before == mode
        mode = after

    # requests of round k fall k (1 + 1/ROUNDS) tank periods after a whole divide-by-4 period
    tank_phases, output_phases = set(), set()
    for name, round_index, before, after, select_at, action_at, end in events:
        tank_periods = (action_at - bench.FIRST_CHANGE_S) * F0
        steps = tank_periods * bench.ROUNDS
        assert steps == pytest.approx(round(steps), abs=1e-6)
        assert round(steps) % (4 * bench.ROUNDS) == round_index * (bench.ROUNDS + 1)
        tank_phases.add(round(steps) % bench.ROUNDS)
        output_phases.add(round(steps) % (4 * bench.ROUNDS))
        assert end - action_at > 4 * period
    assert tank_phases == set(range(bench.ROUNDS))
    assert len(output_phases) == bench.ROUNDS


def test_register_block_sets_the_select_before_the_request():
    events = bench.schedule(F0)
    lines = bench.control_sources(events, 1.2, 4 / F0)
    sources = {line.split()[0]: parse_pwl(line) for line in lines if "pwl(" in line}

    def level(name, when):
        times, values = sources[name]
        return np.interp(when, times, values) > 0.6

    request = False
    for name, round_index, before, after, select_at, action_at, end in events:
        if name == bench.RESET:
            assert not level("vrst", action_at + 0.2e-9) and level("vrst", end)
            request = False
            continue
        code = bench.SELECT_BITS[after]
        assert (level("vsel1", action_at), level("vsel0", action_at)) == (bool(code[0]), bool(code[1]))

        # the bit that leads alternates from round to round
        first, second = ("vsel1", "vsel0") if round_index % 2 == 0 else ("vsel0", "vsel1")
        old = bench.SELECT_BITS[before]
        halfway = select_at + (bench.EDGE_S + bench.SKEW_S) / 2
        expected = {"vsel1": bool(code[0]), "vsel0": bool(code[1])}
        before_bits = {"vsel1": bool(old[0]), "vsel0": bool(old[1])}
        assert level(first, halfway) == expected[first]
        assert level(second, halfway) == before_bits[second]

        assert level("vreq", action_at - 1e-12) == request
        request = not request
        assert level("vreq", action_at + 2 * bench.EDGE_S) == request


# tank drive

def test_common_mode_of_the_tank_nodes():
    t, v = offset_sine(offset=0.0)
    assert bench.common_mode(t, 0.96 + 0.2 * v, 0.96 - 0.2 * v, 0, t[-1]) == pytest.approx(0.96, abs=1e-6)


def parallel_tank(resistance=300.0, inductance=0.5e-9, frequency_hz=6.6e9):
    capacitance = 1 / ((2 * np.pi * frequency_hz) ** 2 * inductance)
    frequency = np.linspace(4e9, 10e9, 601)
    omega = 2 * np.pi * frequency
    impedance = 1 / (1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance))
    return frequency, impedance.real


def test_tank_resistance_is_the_peak_of_a_parallel_tank():
    frequency, resistance = parallel_tank()
    found, at = bench.tank_resistance(frequency, resistance)
    assert found == pytest.approx(300.0, rel=1e-3)
    assert at == pytest.approx(6.6e9, rel=2e-3)


@pytest.mark.parametrize("lengths, resistances", [((1.0, 5.0), (75.0, 335.0)), ((5.0, 1.0), (335.0, 75.0))])
def test_resistor_length_in_either_order(lengths, resistances):
    # 10 ohm of heads and 65 ohm per um
    assert bench.resistor_length(140.0, lengths, resistances) == pytest.approx(2.0)
    assert bench.resistor_length(75.0, lengths, resistances) == pytest.approx(1.0)


def test_source_amplitude_makes_up_the_load():
    assert bench.source_amplitude(0.5, 0.25, 0.4) == pytest.approx(0.3125)


@pytest.mark.parametrize("swings, expected", [({20: 0.30, 24: 0.42}, (20, 0.30)), ({24: 0.42, 20: 0.30}, (20, 0.30)),
                                              ({20: 0.42, 24: 0.30}, (24, 0.30))])
def test_hold_drive_takes_the_lesser_swing_of_either_end(monkeypatch, swings, expected):
    codes = iter(swings)
    session = type("Session", (), {"__enter__": lambda self: self, "__exit__": lambda self, *_: None})()
    monkeypatch.setattr(bench.startup_bench, "oscillator_session", lambda vdd, temp: session)
    monkeypatch.setattr(bench.startup_bench, "calibrated_tail", lambda session, temp: next(codes))
    monkeypatch.setattr(bench.startup_bench, "oscillator_table", lambda session, point, temp, stop: point[-1])
    monkeypatch.setattr(bench, "tank_drive", lambda code: (swings[code], 0.96))
    assert bench.hold_drive(1.2, 27.0) == (*expected, 0.96)


def test_hold_drive_calibrates_at_both_ends(monkeypatch):
    ends = []
    session = type("Session", (), {"__enter__": lambda self: self, "__exit__": lambda self, *_: None})()
    monkeypatch.setattr(bench.startup_bench, "oscillator_session", lambda vdd, temp: session)
    monkeypatch.setattr(bench.startup_bench, "calibrated_tail", lambda session, temp: ends.append(temp) or 20)
    monkeypatch.setattr(bench.startup_bench, "oscillator_table", lambda session, point, temp, stop: point[-1])
    monkeypatch.setattr(bench, "tank_drive", lambda code: (0.3, 0.96))
    bench.hold_drive(1.14, 105.0)
    assert ends == [-40.0, 105.0]


def test_drive_deck_has_no_tank_and_feeds_every_input_through_rppd():
    events = bench.schedule(F0)
    text = bench.drive_deck(1.2, (0.3, 0.96, 2.0), events, 4e-9, "drive.txt")
    names = [line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("*")]
    for gone in ("xcoil", "xvco", "xbank", "vtuneset", "vband0", "vtail0"):
        assert gone not in names
    for instance in ("xpost", "xout", "xdiv2", "xpeak", "xwtank", "xcoutp", "xcoutn"):
        assert instance in names
    assert "xrtankp sourcep tankp 0 rppd w=4.0u l=2.000u" in text
    assert "vtankn sourcen 0 sin(0.9600 0.30000 6.400000e+09 0 0 180)" in text
    # no switch, controlled source or digital model among the devices
    assert not re.search(r"^[swefgha]\w* ", text.split(".control")[0], re.M)


def test_impedance_deck_drops_the_loads_and_turns_the_cores_off():
    text = bench.impedance_deck(7, 0.55, 1.2, "impedance.txt")
    names = [line.split()[0] for line in text.splitlines() if line.strip()]
    for gone in ("xpeak", "xdiv2", "xpost", "xwtank"):
        assert gone not in names
    assert all(f"vtail{bit} tail{bit} 0 0" in text for bit in range(5))
    assert "vband6 band6 0 1.2" in text and "vband7 band7 0 0" in text
    assert "vtuneset tune_source 0 0.5500" in text


# missing or garbled input

@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0, 2.0], [1.0, 2.0, 3.0]),
    ([0.0, 1.0, 2.0], [-1.0, np.nan, 1.0]),
    ([0.0, 2.0, 1.0, 3.0], [-1.0, 1.0, -1.0, 1.0]),
    ([0.0, 1.0, 2.0], [-1.0, 1.0]),
])
def test_pulses_refuse_bad_waveforms(t, v):
    with pytest.raises(ValueError):
        bench.pulses(t, v, 0.0, 3.0)


@pytest.mark.parametrize("start, stop", [(5e-10, 4e-10), (np.nan, 1e-9), (1e-6, 2e-6)])
def test_pulses_refuse_an_empty_window(start, stop):
    t, v = offset_sine()
    with pytest.raises(ValueError):
        bench.pulses(t, v, start, stop)


@pytest.mark.parametrize("before, after, frequency", [(3, 1, F0), (1, 8, F0), (1, 2, 0.0), (1, 2, np.nan)])
def test_faster_half_period_refuses_bad_input(before, after, frequency):
    with pytest.raises(ValueError):
        bench.faster_half_period(before, after, frequency)


@pytest.mark.parametrize("ratios", [{}, {"1_to_2": np.nan}, {"1_to_2": 0.9, "2_to_1": -0.1}])
def test_worst_refuses_missing_or_garbled_ratios(ratios):
    with pytest.raises(ValueError):
        bench.worst(ratios)


def test_divide_ratio_refuses_a_clock_at_no_divide_ratio():
    t, v = offset_sine(cycles=9, offset=0.0, frequency=F0 / 3)
    with pytest.raises(ValueError, match="no divide ratio"):
        bench.divide_ratio(t, v, 0, t[-1], F0)


@pytest.mark.parametrize("start, stop", [(0.0, 1.5 / F0), (5e-10, 4e-10), (np.nan, 1e-9), (1e-6, 2e-6)])
def test_swing_refuses_a_window_without_a_whole_period(start, stop):
    t, v = offset_sine(offset=0.0)
    with pytest.raises(ValueError):
        bench.least_swing(t, v, start, stop)


def test_swing_refuses_a_garbled_waveform():
    t, v = offset_sine(offset=0.0)
    v[100] = np.nan
    with pytest.raises(ValueError):
        bench.least_swing(t, v, 0, t[-1])


@pytest.mark.parametrize("swings", [[], [(3, 0.5)], [(1, np.nan)], [(2, -0.1)]])
def test_least_per_mode_refuses_missing_or_garbled_swings(swings):
    with pytest.raises(ValueError):
        bench.least_per_mode(swings)


def test_request_phase_outside_the_record_fails():
    with pytest.raises(ValueError):
        bench.request_phase([0.0, 100.0], 150.0)


def test_a_changed_oscillator_circuit_fails():
    with pytest.raises(bench.spicerun.SimulationError, match="xnothing"):
        bench.edited(["xpost a b postdiv"], {"xpost": [], "xnothing": []})


@pytest.mark.parametrize("start, stop", [(5e-10, 4e-10), (1e-6, 2e-6)])
def test_common_mode_refuses_an_empty_window(start, stop):
    t, v = offset_sine(offset=0.0)
    with pytest.raises(ValueError):
        bench.common_mode(t, v, -v, start, stop)


def test_common_mode_refuses_a_garbled_node():
    t, v = offset_sine(offset=0.0)
    v[10] = np.nan
    with pytest.raises(ValueError):
        bench.common_mode(t, v, -v, 0, t[-1])


def test_tank_resistance_refuses_a_peak_at_the_sweep_end():
    frequency, resistance = parallel_tank(frequency_hz=11e9)
    with pytest.raises(ValueError, match="end"):
        bench.tank_resistance(frequency, resistance)


@pytest.mark.parametrize("frequency, resistance", [
    ([4e9, 5e9], [1.0, 2.0]),
    ([4e9, 5e9, 6e9], [1.0, np.nan, 2.0]),
    ([4e9, 6e9, 5e9, 7e9], [1.0, 3.0, 2.0, 1.0]),
    ([4e9, 5e9, 6e9], [-3.0, -1.0, -2.0]),
])
def test_tank_resistance_refuses_a_garbled_sweep(frequency, resistance):
    with pytest.raises(ValueError):
        bench.tank_resistance(frequency, resistance)


@pytest.mark.parametrize("target, lengths, resistances", [
    (5.0, (1.0, 5.0), (75.0, 335.0)),
    (np.nan, (1.0, 5.0), (75.0, 335.0)),
    (140.0, (1.0,), (75.0,)),
    (140.0, (1.0, 5.0), (335.0, 75.0)),
    (140.0, (1.0, 5.0), (75.0, np.inf)),
])
def test_resistor_length_refuses_what_no_resistor_gives(target, lengths, resistances):
    with pytest.raises(ValueError):
        bench.resistor_length(target, lengths, resistances)


@pytest.mark.parametrize("wanted, applied, found", [(0.5, 0.25, 0.0), (np.nan, 0.25, 0.4), (0.5, -0.25, 0.4)])
def test_source_amplitude_refuses_garbled_swings(wanted, applied, found):
    with pytest.raises(ValueError):
        bench.source_amplitude(wanted, applied, found)
