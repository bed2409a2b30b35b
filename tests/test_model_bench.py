import re
from pathlib import Path

import numpy as np
import pytest

import model_bench
import oscillator
import pfdcp_bench
import spicerun
import startup_bench
from model.loop import Loop

ROOT = Path(__file__).resolve().parent.parent


def blocks(**changes):
    values = dict(curves={}, profile=0, profile_swings=np.ones(5), shape_check_pct=0.0,
                  pump_v=np.array([0.3, 0.9]), up_a=np.array([120e-6, 130e-6]), down_a=np.array([128e-6, 124e-6]),
                  overlap_s=150e-12, detector_delay_s=100e-12, filter=(6.5e3, 51.5e-12, 2.06e-12, 8.7e3, 0.5e-12),
                  band_step=0.0075, varactor_v=(0.3, 0.6, 0.9), varactor_f=(400e-15, 300e-15, 250e-15))
    values.update(changes)
    return model_bench.Blocks(**values)


# band walk over codes

def bank(first, last, step=0.03):
    """Frequency of (band, vtune) for a bank whose holding codes are first to last."""
    def bottom(band):
        return 6.40e9 * (1 - step / 2) * (1 - step) ** (band - first)

    fine = 6.24e9 / bottom(last + 0.5) - 1

    def frequency(band, vtune):
        return bottom(band) * (1 + fine * (vtune - 0.3) / 0.6)
    return frequency


class Recorder:
    def __init__(self, frequency):
        self.frequency = frequency
        self.rounds = []

    def __call__(self, points):
        self.rounds.append(list(points))
        return [self.frequency(*point) for point in points]

    def asked(self):
        return [point for points in self.rounds for point in points]


def holding(frequency, band):
    return frequency(band, 0.3) <= model_bench.LOCK_HIGH_HZ and frequency(band, 0.9) >= model_bench.LOCK_LOW_HZ


@pytest.mark.parametrize("first, last", [(1, 7), (0, 5), (2, 9), (0, 15), (12, 15), (4, 4)])
def test_band_walk_finds_every_holding_band_and_asks_only_what_it_needs(first, last):
    frequency = bank(first, last)
    assert [band for band in range(16) if holding(frequency, band)] == list(range(first, last + 1))
    record = Recorder(frequency)
    assert model_bench.band_walk(record) == (first, last)
    asked = record.asked()
    assert len(set(asked)) == len(asked)
    ends = {(band, vtune) for band in range(first, last + 1) for vtune in (0.3, 0.9)}
    assert ends <= set(asked)
    spare = set(asked) - ends
    outside = {(first - 1, 0.3), (last + 1, 0.9)}
    if first <= model_bench.START_BAND <= last:
        assert spare <= outside
    assert len(record.rounds) <= max(model_bench.START_BAND - first, last - model_bench.START_BAND) + 4


@pytest.mark.parametrize("start", [0, 8, 15])
def test_band_walk_from_a_band_that_does_not_hold(start):
    record = Recorder(bank(2, 6))
    assert model_bench.band_walk(record, start=start) == (2, 6)


def test_band_walk_fails_when_no_band_holds():
    with pytest.raises(spicerun.SimulationError, match="no band holds"):
        model_bench.band_walk(Recorder(lambda band, vtune: 7e9 - band * 10e6 + vtune * 1e6))


def test_band_walk_to_one_frequency_finds_the_bands_that_reach_it():
    frequency = bank(1, 7)
    reaching = [band for band in range(16) if frequency(band, 0.3) <= 6.4e9 <= frequency(band, 0.9)]
    assert len(reaching) >= 2
    for start in (0, 4, 15):
        record = Recorder(frequency)
        assert model_bench.band_walk(record, start, 6.4e9, 6.4e9) == (reaching[0], reaching[-1])
    # the narrower target asks for no more points than the whole range
    narrow, whole = Recorder(frequency), Recorder(frequency)
    model_bench.band_walk(narrow, 4, 6.4e9, 6.4e9)
    model_bench.band_walk(whole, 4)
    assert len(narrow.asked()) < len(whole.asked())


def test_band_walk_fails_on_a_short_answer():
    with pytest.raises(ValueError):
        model_bench.band_walk(lambda points: [6.3e9])


# tuning curves

def test_locking_segments_keep_only_the_part_inside_the_range():
    voltages = [0.3, 0.5, 0.7, 0.9]
    frequencies = [6.20e9, 6.30e9, 6.36e9, 6.44e9]
    segments = model_bench.locking_segments(voltages, frequencies)
    assert [round(gain / 1e6) for gain, _ in segments] == [500, 300, 400]
    assert segments[0][1] == pytest.approx((0.38, 0.5))
    assert segments[2][1] == pytest.approx((0.7, 0.8))


def test_a_curve_outside_the_range_gives_no_segment():
    assert model_bench.locking_segments([0.3, 0.9], [6.5e9, 6.6e9]) == []


def test_a_falling_or_garbled_curve_fails():
    with pytest.raises(ValueError, match="does not rise"):
        model_bench.locking_segments([0.3, 0.9], [6.4e9, 6.3e9])
    with pytest.raises(ValueError):
        model_bench.locking_segments([0.9, 0.3], [6.3e9, 6.4e9])
    with pytest.raises(ValueError):
        model_bench.locking_segments([0.3, 0.9], [6.3e9, np.nan])


def test_band_step_takes_the_largest_step_in_either_order():
    def curve(mid):
        return (np.array([0.3, 0.6, 0.9]), np.array([mid * 0.98, mid, mid * 1.02]))

    small_first = {4: curve(6.40e9), 5: curve(6.35e9), 6: curve(6.28e9)}
    large_first = {4: curve(6.40e9), 5: curve(6.33e9), 6: curve(6.28e9)}
    assert model_bench.band_step(small_first) == pytest.approx(6.35 / 6.28 - 1)
    assert model_bench.band_step(large_first) == pytest.approx(6.40 / 6.33 - 1)
    with pytest.raises(ValueError):
        model_bench.band_step({4: curve(6.3e9), 5: curve(6.4e9)})


def test_profile_band_is_the_one_locking_nearest_mid_window():
    ends = {3: (6.38e9, 6.61e9), 5: (6.30e9, 6.52e9), 6: (6.26e9, 6.48e9), 9: (6.14e9, 6.35e9)}
    assert model_bench.profile_band(ends) == 5
    with pytest.raises(ValueError):
        model_bench.profile_band({9: (6.14e9, 6.35e9)})


def test_borrowed_curve_keeps_its_own_ends_and_the_profile_shape():
    profile_v = [0.3, 0.45, 0.6, 0.75, 0.9]
    profile_hz = np.array([6.30, 6.36, 6.41, 6.45, 6.48]) * 1e9
    curve = model_bench.borrowed_curve(6.10e9, 6.19e9, profile_v, profile_hz)
    assert curve[0] == pytest.approx(6.10e9)
    assert curve[-1] == pytest.approx(6.19e9)
    np.testing.assert_allclose(np.diff(curve) / np.diff(profile_hz), 0.5)
    with pytest.raises(ValueError):
        model_bench.borrowed_curve(6.1e9, 6.2e9, profile_v, profile_hz[::-1])


def test_neighbours_hold_the_value_and_interpolate_as_the_whole_grid():
    grid = (0.3, 0.45, 0.6, 0.75, 0.9)
    assert model_bench.neighbours(grid, 0.52) == (0.45, 0.6)
    assert model_bench.neighbours(grid, 0.3) == (0.3, 0.45)
    assert model_bench.neighbours(grid, 0.9) == (0.75, 0.9)
    values = np.array([100.0, 104.0, 109.0, 111.0, 112.0])
    for value in (0.31, 0.6, 0.68, 0.89):
        pair = model_bench.neighbours(grid, value)
        inside = [grid.index(point) for point in pair]
        assert np.interp(value, pair, values[inside]) == pytest.approx(np.interp(value, grid, values))


@pytest.mark.parametrize("grid, value", [((0.3, 0.9), 0.95), ((0.3, 0.9), 0.2), ((0.9, 0.3), 0.6), ((0.6,), 0.6),
                                         ((0.3, 0.9), np.nan)])
def test_neighbours_refuse_a_value_outside_or_a_garbled_grid(grid, value):
    with pytest.raises(ValueError):
        model_bench.neighbours(grid, value)


# pump

def pump_record(up_a, down_a, offset, overlap=150e-12, delay=100e-12, cycles=4, swap=False):
    """upb, dn and the pump current of a detector run with feedback later than the reference by offset."""
    period = 1 / pfdcp_bench.REFERENCE_HZ
    t = np.arange(0, (cycles + 1) * period, 1e-12)
    reference = period * (1 + np.arange(cycles))
    up_start = reference + delay + max(-offset, 0)
    down_start = reference + delay + max(offset, 0)
    reset = np.maximum(up_start, down_start) + overlap
    up = square_between(t, up_start, reset)
    down = square_between(t, down_start, reset)
    if swap:
        up, down = down, up
    current = up_a * up / 1.2 - down_a * down / 1.2
    return t, 1.2 - up, down, current, reference - period / 2


def square_between(t, starts, stops, high=1.2):
    wave = np.zeros_like(t)
    for start, stop in zip(starts, stops):
        wave = np.where((t >= start) & (t < stop), high, wave)
    return wave


def pump_sides(up_a, down_a, **changes):
    sides = []
    for offset in (300e-12, -300e-12):
        t, up_bar, down, current, starts = pump_record(up_a, down_a, offset, **changes)
        sides.append(model_bench.pump_cycles(t, up_bar, down, current, starts, 1.2))
    return sides


@pytest.mark.parametrize("up_a, down_a", [(110e-6, 140e-6), (140e-6, 110e-6)])
def test_pump_solution_gives_both_currents_through_the_overlap(up_a, down_a):
    leading, lagging = pump_sides(up_a, down_a)
    assert leading[0] - leading[1] == pytest.approx(300e-12, abs=2e-12)
    assert leading[2] == pytest.approx(up_a * 450e-12 - down_a * 150e-12, rel=0.01)
    up, down = model_bench.pump_solution(leading, lagging)
    assert up == pytest.approx(up_a, rel=0.01)
    assert down == pytest.approx(down_a, rel=0.01)


def test_swapped_pump_pulses_or_currents_fail():
    with pytest.raises(ValueError, match="swapped"):
        model_bench.pump_solution(*pump_sides(125e-6, 125e-6, swap=True))
    leading, lagging = pump_sides(125e-6, 125e-6)
    with pytest.raises(ValueError, match="swapped"):
        model_bench.pump_solution(lagging, leading)
    negative = [(up, down, -charge) for up, down, charge in (leading, lagging)]
    with pytest.raises(ValueError, match="wrong way"):
        model_bench.pump_solution(*negative)


def test_a_missing_pump_pulse_fails():
    t, up_bar, down, current, starts = pump_record(125e-6, 125e-6, 300e-12)
    period = 1 / pfdcp_bench.REFERENCE_HZ
    up_bar = np.where((t > starts[1]) & (t < starts[1] + period), 1.2, up_bar)
    with pytest.raises(ValueError, match="not one each"):
        model_bench.pump_cycles(t, up_bar, down, current, starts, 1.2)


def test_a_pump_table_without_its_current_fails(tmp_path):
    path = tmp_path / "pump_0.txt"
    path.write_text("time v(upb) v(dn)\n0 1.2 0\n1e-12 1.2 0\n")
    with pytest.raises(spicerun.SimulationError, match="lacks"):
        spicerun.read_table(path, model_bench.PUMP_PROBES)
    path.write_text("time v(upb) v(dn) i(vpump)\n0 1.2 0 0\n1e-12 1.2 nan-ish 0\n")
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_table(path, model_bench.PUMP_PROBES)


def test_pump_values_check_the_table():
    v, up, down = model_bench.pump_values([0.3, 0.6, 0.9], [125e-6, 124e-6, 123e-6], [127e-6, 126e-6, 125e-6])
    assert up[0] == pytest.approx(125e-6)
    assert down[-1] == pytest.approx(125e-6)
    with pytest.raises(ValueError, match="swapped"):
        model_bench.pump_values([0.3, 0.9], [-125e-6, -125e-6], [125e-6, 125e-6])
    with pytest.raises(ValueError):
        model_bench.pump_values([0.9, 0.3], [125e-6, 125e-6], [125e-6, 125e-6])
    with pytest.raises(ValueError):
        model_bench.pump_values([0.3, 0.9], [125e-6], [125e-6, 125e-6])
    with pytest.raises(ValueError):
        model_bench.pump_values([0.3, 0.9], [125e-6, np.nan], [125e-6, 125e-6])


DRIVER = [".subckt fb_driver qb4 fb vdd vss", "xm4o fb qb4 vss vss sg13_lv_nmos w=2u l=0.13u", ".ends fb_driver"]


def test_pump_deck_holds_vctrl_and_counts_cycles_on_each_side():
    text, leading, lagging = model_bench.pump_deck(0.45, 1.2, "pump_1", DRIVER)
    period = 1 / pfdcp_bench.REFERENCE_HZ
    assert "vforce vctrl 0 0.45" in text
    assert "wrdata pump_1.txt v(upb) v(dn) i(vpump)" in text
    assert "xcp up upb dn dnb hold pump vhold ib_cp vdd 0 cp" in text
    assert len(leading) == len(lagging) == model_bench.PUMP_COUNTED_CYCLES
    assert lagging[0] - leading[-1] == pytest.approx((model_bench.PUMP_SETTLE_CYCLES + 1) * period)
    assert "xfbdrv qb4 fb vdd 0 fb_driver" in text and DRIVER[1] in text.splitlines()


def test_pump_deck_takes_the_driver_delay_off_both_offsets():
    text, _, _ = model_bench.pump_deck(0.45, 1.2, "pump_1", DRIVER)
    words = re.search(r"^vfb \S+ 0 pwl\(([^)]*)\)", text, re.M)[1].split()
    times, levels = [float(word) for word in words[0::2]], [float(word) for word in words[1::2]]
    falls = np.array([time for time, level, previous in zip(times[1:], levels[1:], levels) if level < previous])
    reference = pfdcp_bench.FIRST_EDGE_S + np.arange(falls.size) / pfdcp_bench.REFERENCE_HZ
    side = falls.size // 2
    late = model_bench.PUMP_OFFSET_S - model_bench.PUMP_DRIVER_S
    early = -model_bench.PUMP_OFFSET_S - model_bench.PUMP_DRIVER_S
    np.testing.assert_allclose(falls - pfdcp_bench.EDGE_S / 2 - reference, [late] * side + [early] * side,
                               rtol=0, atol=1e-15)


# detector

def square(t, rise, width, high=1.2):
    wave = np.zeros_like(t)
    for start in rise:
        wave = np.where((t >= start) & (t < start + width), high, wave)
    return wave


def test_detector_timing_reads_overlap_and_delay():
    t = np.arange(0, 16e-9, 1e-12)
    period = 1 / model_bench.SLOW_REFERENCE_HZ
    edges = 0.5 * period + period * np.arange(3)
    reference = square(t, edges, period / 2)
    up_bar = 1.2 - square(t, edges + 90e-12, 150e-12)
    down = square(t, edges + 110e-12, 170e-12)
    overlap, delay = model_bench.detector_timing(t, reference, up_bar, down, 1.2)
    assert overlap == pytest.approx(160e-12, abs=2e-12)
    assert delay == pytest.approx(90e-12, abs=2e-12)


def test_detector_timing_fails_on_an_inverted_up():
    t = np.arange(0, 16e-9, 1e-12)
    period = 1 / model_bench.SLOW_REFERENCE_HZ
    edges = 0.5 * period + period * np.arange(3)
    reference = square(t, edges, period / 2)
    up = square(t, edges + 90e-12, 150e-12)
    down = square(t, edges + 110e-12, 170e-12)
    with pytest.raises(ValueError):
        model_bench.detector_timing(t, reference, up, down, 1.2)


# loop cases

def test_loop_at_adds_the_varactor_and_the_detector_delay():
    loop = model_bench.loop_at(blocks(), 450e6, 0.6, 200e6)
    assert loop.c3 == pytest.approx(0.5e-12 + 300e-15)
    between = model_bench.loop_at(blocks(), 450e6, 0.75, 200e6)
    assert between.c3 == pytest.approx(0.5e-12 + 275e-15)
    assert loop.delay == pytest.approx(2.5e-9 + 100e-12)
    assert loop.icp == pytest.approx(0.5 * (125e-6 + 126e-6))


def test_loop_delay_adds_the_detector_to_half_a_period():
    assert model_bench.loop_delay(200e6, 240e-12) == pytest.approx(2.74e-9)
    assert model_bench.loop_delay(100e6, 0.0) == pytest.approx(5e-9)


@pytest.mark.parametrize("f_ref, delay", [(200e6, -10e-12), (200e6, 3e-9), (0.0, 100e-12), (200e6, np.nan)])
def test_loop_delay_refuses_a_delay_out_of_range(f_ref, delay):
    with pytest.raises(ValueError):
        model_bench.loop_delay(f_ref, delay)


def test_loop_figures_pick_the_worst_in_either_order():
    def loop(kvco, c2):
        return Loop(icp=125e-6, kvco=kvco, n=32, f_ref=200e6, r1=6.5e3, c1=51.5e-12, c2=c2, r3=8.7e3, c3=0.8e-12)

    # 1.9 MHz and 57 deg, 3.9 MHz and 57 deg, 2.6 MHz and 43 deg
    cases = [(3, 0.3, loop(300e6, 2.06e-12)), (5, 0.6, loop(600e6, 2.06e-12)), (7, 0.9, loop(450e6, 8e-12))]
    for order in (cases, cases[::-1]):
        (low, low_band, _), (high, high_band, _), (margin, margin_band, _) = model_bench.loop_figures(order)
        assert (low_band, high_band, margin_band) == (3, 5, 7)
        assert low < high


def test_nominal_loop_takes_the_band_nearest_mid_window():
    voltages = np.array([0.3, 0.5, 0.7, 0.9])
    curves = {4: (voltages, np.array([6.30, 6.35, 6.41, 6.47]) * 1e9),
              5: (voltages, np.array([6.26, 6.31, 6.37, 6.43]) * 1e9)}
    band, vtune, loop = model_bench.nominal_loop(blocks(curves=curves))
    assert band == 4
    assert vtune == pytest.approx(0.5 + 0.2 * 5 / 6)
    assert loop.kvco == pytest.approx(300e6)
    assert loop.f_ref == pytest.approx(200e6)


def test_every_locking_stretch_is_judged_at_both_ends():
    voltages = np.array([0.3, 0.6, 0.9])
    curves = {2: (voltages, np.array([6.30, 6.38, 6.46]) * 1e9)}
    cases = model_bench.loops_where_locked(blocks(curves=curves))
    assert [(band, round(vtune, 4)) for band, vtune, _ in cases] == [(2, 0.3), (2, 0.6), (2, 0.6), (2, 0.675)]


def test_no_locking_band_fails():
    curves = {2: (np.array([0.3, 0.9]), np.array([6.5e9, 6.6e9]))}
    with pytest.raises(ValueError):
        model_bench.loops_where_locked(blocks(curves=curves))


# amplitude

def test_amplitude_error_against_a_known_swing():
    core = {"gm": 0.03, "current": 2e-3, "gm_critical": 0.0299, "divider": 0.5}
    predicted, _ = model_bench.amplitude_error(core, 1.0)
    _, error = model_bench.amplitude_error(core, predicted * 1.25)
    assert error == pytest.approx(20.0)
    with pytest.raises(ValueError):
        model_bench.amplitude_error(core, 0.0)


def test_core_deck_prints_currents_and_writes_the_divider():
    text = (ROOT / "spice" / "vco.spice").read_text()
    sides, ports = startup_bench.cores(text)
    before = startup_bench.BAND, startup_bench.VTUNE_V
    deck = model_bench.core_deck(6, 0.5, 1.2, sides, ports, startup_bench.varactor_blocks(text))
    assert (startup_bench.BAND, startup_bench.VTUNE_V) == before
    assert "print idside0 idside1" in deck
    assert "alter vtuneset dc=0.5" in deck
    assert deck.count("wrdata startup_") == len(startup_bench.SCALES)
    assert all(f"vband{bit} band{bit} 0 {1.2 if bit < 6 else 0}" in deck for bit in range(oscillator.BANDS - 1))


# lock time

def test_lock_time_adds_the_recounted_sequence_and_a_longer_acquisition_for_a_larger_step():
    loop = Loop(icp=125e-6, kvco=450e6, n=32, f_ref=200e6, r1=6.5e3, c1=51.5e-12, c2=2.06e-12, r3=8.7e3,
                c3=0.8e-12)
    small_sequence, small = model_bench.lock_time(blocks(band_step=0.002), loop, recount=True)
    large_sequence, large = model_bench.lock_time(blocks(band_step=0.012), loop, recount=True)
    # 32 + 5 x 12 + 5 x (8 + 96) cycles at 97.5 MHz
    assert small_sequence == pytest.approx(612 / 97.5e6)
    assert large_sequence == small_sequence
    assert 0.2e-6 < small < large < 3e-6


def test_detector_deck_enables_the_pump_after_the_operating_point_and_before_the_first_edge():
    # a flop left set by the operating point would put a lone pulse in the first cycle
    line = next(line for line in model_bench.detector_deck(1.2).splitlines() if line.startswith("vcpen "))
    points = re.search(r"pwl\((.*)\)", line).group(1).split()
    assert points[:4] == ["0", "0", f"{pfdcp_bench.ENABLE_S:.6e}", "0"]
    assert points[5] == "{vdd}"
    assert 0 < float(points[4]) < 0.5 / model_bench.SLOW_REFERENCE_HZ
