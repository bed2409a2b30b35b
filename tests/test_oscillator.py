import numpy as np
import pytest

from scripts import oscillator, vco_bench

F0 = 6.4e9


def tank(frequency=F0, swing=0.4, cycles=20):
    t = np.linspace(0, cycles / frequency, cycles * oscillator.STEPS_PER_CYCLE + 1)
    return t, swing * np.sin(2 * np.pi * frequency * t + 0.3)


def band_table(step=0.006, gain=0.035, top=6.8e9, voltages=vco_bench.WINDOW_POINTS_V):
    """Frequencies that fall by step per code and rise by gain over the window."""
    return {band: {v: top * (1 - step * band) * (1 + gain * (v - 0.9) / 0.6) for v in voltages}
            for band in range(oscillator.BANDS)}


# swing and frequency

def test_swing_and_frequency_of_a_sine():
    t, v = tank(frequency=6.1e9, swing=0.35)
    swing, frequency = oscillator.swing_and_frequency(t, v, t[-1] / 2, t[-1])
    assert frequency == pytest.approx(6.1e9, rel=1e-4)
    assert swing == pytest.approx(0.35, rel=2e-3)


def test_a_dead_oscillator_fails():
    t, v = tank(swing=0.01)
    with pytest.raises(ValueError, match="did not run"):
        oscillator.swing_and_frequency(t, v, 0, t[-1])


def test_an_empty_window_fails():
    t, v = tank()
    with pytest.raises(ValueError):
        oscillator.swing_and_frequency(t, v, 2 * t[-1], 3 * t[-1])


# band search and secant

def falling_bands(code):
    return 6.8e9 * (1 - 0.007 * code)


@pytest.mark.parametrize("target, expected", [(6.62e9, 4), (6.60e9, 4), (6.57e9, 5), (6.9e9, 0)])
def test_band_search_picks_the_nearest_band(target, expected):
    calls = []

    def at_mid(code):
        calls.append(code)
        return falling_bands(code)

    band, frequency = oscillator.band_search(target, at_mid)
    assert band == expected
    assert frequency == falling_bands(expected)
    assert len(set(calls)) <= 6


def test_band_search_reaches_the_slowest_band():
    band, _ = oscillator.band_search(5.0e9, falling_bands)
    assert band == oscillator.BANDS - 1


def test_secant_finds_the_control_voltage():
    def curve(v):
        return 6.3e9 + 360e6 * (v - 0.6) - 150e6 * (v - 0.6) ** 2

    v = oscillator.secant(6.25e9, curve, 0.6, curve(0.6))
    assert curve(v) == pytest.approx(6.25e9, rel=oscillator.SECANT_TOLERANCE)
    assert v < 0.6


def test_secant_works_with_a_falling_gain():
    def curve(v):
        return 6.3e9 - 300e6 * (v - 0.6)

    v = oscillator.secant(6.35e9, curve, 0.6, curve(0.6))
    assert v == pytest.approx(0.6 - 50e6 / 300e6, abs=1e-3)


def test_secant_fails_outside_the_window():
    def curve(v):
        return 6.3e9 + 350e6 * (v - 0.6)

    with pytest.raises(oscillator.spicerun.SimulationError, match="not reached"):
        oscillator.secant(6.6e9, curve, 0.6, curve(0.6))


# coverage

def test_coverage_of_an_even_bank():
    step, gain = 0.006, 0.035
    figures = vco_bench.coverage(band_table(step, gain))
    top = 6.8e9
    assert figures["band_high"] == pytest.approx(top)
    assert figures["band_low"] == pytest.approx(top * (1 - 15 * step) * (1 - gain))

    # the overlap shrinks with the code, so bands 14 and 15 set it
    least = ((1 - 14 * step) * gain - step) / (step * (1 - gain / 2))
    assert figures["overlap_pct"] == pytest.approx(100 * least, rel=1e-6)
    assert figures["fine_range_pct"] == pytest.approx(100 * gain / (1 - gain / 2), rel=1e-3)


@pytest.mark.parametrize("narrow", [2, 12])
def test_coverage_takes_the_least_overlap_and_fine_range(narrow):
    table = band_table()
    middle = table[narrow][0.6]
    table[narrow][0.3] = middle * (1 - 0.005)
    table[narrow][0.9] = middle * (1 + 0.005)
    figures = vco_bench.coverage(table)
    assert figures["fine_range_pct"] == pytest.approx(1.0, rel=1e-3)

    # the narrow band's low end against the slower neighbour's high end
    slower = table[narrow + 1]
    expected = (slower[0.9] - table[narrow][0.3]) / (middle - slower[0.6])
    assert figures["overlap_pct"] == pytest.approx(100 * expected, rel=1e-6)


def test_a_gap_between_bands_gives_a_negative_overlap():
    figures = vco_bench.coverage(band_table(step=0.02, gain=0.01))
    assert figures["overlap_pct"] < 0


def test_coverage_needs_every_band():
    table = band_table()
    del table[7]
    with pytest.raises(ValueError, match="lacks"):
        vco_bench.coverage(table)


def test_coverage_rejects_a_garbled_value():
    table = band_table()
    table[3][0.6] = float("nan")
    with pytest.raises(ValueError):
        vco_bench.coverage(table)


def test_coverage_rejects_bands_out_of_order():
    table = band_table()
    table[5], table[6] = table[6], table[5]
    with pytest.raises(ValueError, match="not slower"):
        vco_bench.coverage(table)


# band holding the target

def test_band_holding_prefers_the_nearest_mid_frequency():
    table = band_table()
    band = vco_bench.band_holding(table, 6.4e9)
    middles = {code: table[code][0.6] for code in table}
    holders = [code for code in table if table[code][0.3] <= 6.4e9 <= table[code][0.9]]
    assert len(holders) > 1
    assert band == min(holders, key=lambda code: abs(middles[code] - 6.4e9))


def test_no_band_holding_the_target_fails():
    with pytest.raises(ValueError, match="no band"):
        vco_bench.band_holding(band_table(), 7.5e9)


# gain and drift

def test_gain_of_a_straight_line():
    voltages = [0.3, 0.45, 0.6, 0.75, 0.9]
    gain, spread = vco_bench.gain_profile(voltages, [6.2e9 + 350e6 * v for v in voltages])
    assert gain == pytest.approx(350e6)
    assert spread == pytest.approx(0, abs=1e-6)


def test_gain_keeps_its_sign_and_order_does_not_matter():
    voltages = [0.9, 0.3, 0.6, 0.45, 0.75]
    gain, _ = vco_bench.gain_profile(voltages, [6.6e9 - 300e6 * v for v in voltages])
    assert gain == pytest.approx(-300e6)


def test_gain_spread_of_a_bent_curve():
    voltages = [0.3, 0.45, 0.6, 0.75, 0.9]
    slopes = [400e6, 400e6, 400e6, 200e6]
    frequencies = np.concatenate([[6.2e9], 6.2e9 + np.cumsum(np.array(slopes) * 0.15)])
    gain, spread = vco_bench.gain_profile(voltages, frequencies)
    assert gain == pytest.approx(400e6)
    assert spread == pytest.approx((1 - 200 / 350) * 100)


def test_gain_needs_both_sides_of_mid_window():
    with pytest.raises(ValueError):
        vco_bench.gain_profile([0.3, 0.45, 0.6], [6.2e9, 6.25e9, 6.3e9])


def test_drift_is_the_spread_over_the_reference():
    assert vco_bench.drift([6.40e9, 6.30e9, 6.45e9, 6.35e9], 6.4e9) == pytest.approx(0.15e9 / 6.4e9 * 100)
    with pytest.raises(ValueError):
        vco_bench.drift([6.4e9], 6.4e9)


def test_tuning_table_is_written_in_ghz(tmp_path):
    table = {band: {v: (6.8e9 - band * 50e6) * (1 + 0.05 * (v - 0.6)) for v in vco_bench.WINDOW_POINTS_V}
             for band in range(oscillator.BANDS)}
    path = tmp_path / "tuning.csv"
    vco_bench.write_tuning(table, path)
    rows = path.read_text().splitlines()
    assert rows[0] == "band,0.3,0.6,0.9"
    assert len(rows) == oscillator.BANDS + 1
    assert rows[1].split(",")[2] == "6.800000"
    assert float(rows[16].split(",")[2]) == pytest.approx(6.05)


# honest bands

def test_a_steady_tank_holds_and_a_ringing_one_does_not():
    t, v = tank(cycles=int(oscillator.MEASURE_S * F0) + 4)
    swing, held = vco_bench.holds(t, v)
    assert held and swing == pytest.approx(0.4, rel=1e-2)
    decay = np.exp(-(t - t[0]) / 2.6e-9)
    swing, held = vco_bench.holds(t, v * decay)
    assert not held


def test_coverage_reports_a_missing_band_as_a_gap():
    table = band_table()
    figures = vco_bench.coverage(table, missing={7})
    assert figures["overlap_pct"] == pytest.approx(-100)
    assert figures["band_low"] == pytest.approx(vco_bench.coverage(table)["band_low"])
    figures = vco_bench.coverage(table, missing={15})
    assert figures["band_low"] == pytest.approx(table[14][0.3])


def test_a_missing_band_is_never_the_lock_band():
    table = band_table()
    band = vco_bench.band_holding(table, 6.4e9)
    assert vco_bench.band_holding(table, 6.4e9, missing={band}) != band


# amplitude calibration

def test_settled_high_reads_the_last_window():
    t = np.linspace(0, 5e-9, 501)
    rising = np.where(t > 3e-9, 1.2, 0.0)
    assert oscillator.settled_high(t, rising, 0.6, 1e-9)
    assert not oscillator.settled_high(t, 1.2 - rising, 0.6, 1e-9)
    glitch = rising.copy()
    glitch[-20] = 0.0
    assert not oscillator.settled_high(t, glitch, 0.6, 1e-9)
    with pytest.raises(ValueError):
        oscillator.settled_high(t, rising[:-1], 0.6, 1e-9)


@pytest.mark.parametrize("threshold", [0, 1, 13, 30, 31])
def test_least_code_finds_the_threshold_in_five_tries(threshold):
    tried = []

    def is_high(code):
        tried.append(code)
        return code >= threshold

    assert oscillator.least_code(is_high) == threshold
    assert len(tried) <= 6
    assert len(set(tried)) == len(tried)


def test_least_code_reports_no_code():
    assert oscillator.least_code(lambda code: False) is None
    assert oscillator.least_code(lambda code: False, start=18) is None


@pytest.mark.parametrize("start", [0, 1, 17, 18, 19, 30, 31])
@pytest.mark.parametrize("threshold", [0, 1, 12, 17, 18, 19, 28, 31])
def test_least_code_from_a_start_gives_the_binary_search_answer(start, threshold):
    tried = []

    def is_high(code):
        tried.append(code)
        return code >= threshold

    assert oscillator.least_code(is_high, start=start) == threshold
    assert len(set(tried)) == len(tried)
    if start == threshold and threshold > 0:
        assert tried == [start, start - 1]
    if abs(start - threshold) == 1:
        assert len(tried) <= 3


def test_least_code_rejects_a_start_outside_the_codes():
    with pytest.raises(ValueError):
        oscillator.least_code(lambda code: True, start=32)
    with pytest.raises(ValueError):
        oscillator.least_code(lambda code: True, start=-1)


# band search and headroom

def nearest_band(target, at_mid):
    """The band search's rule by brute force: slowest band at or above the target, or the next if nearer."""
    above = [band for band in range(oscillator.BANDS) if at_mid(band) >= target]
    low = max(above) if above else 0
    candidates = [low] + ([low + 1] if low + 1 < oscillator.BANDS else [])
    return min(candidates, key=lambda code: abs(at_mid(code) - target))


def even_bands(code):
    return 6.5e9 - 30e6 * code


@pytest.mark.parametrize("start", [None, 0, 1, 2, 7, 15])
@pytest.mark.parametrize("target", [6.6e9, 6.5e9, 6.41e9, 6.395e9, 6.385e9, 6.06e9, 6.0e9, 5.0e9])
def test_band_search_from_any_start_follows_the_rule(start, target):
    band, frequency = oscillator.band_search(target, even_bands, start)
    assert band == nearest_band(target, even_bands)
    assert frequency == even_bands(band)


@pytest.mark.parametrize("target, band", [(6.4e9 + 1e6, 3), (6.39e9, 4)])
def test_band_search_takes_the_nearer_of_the_two_bands_about_the_target(target, band):
    # bands 3 and 4 run at 6.41 and 6.38 GHz
    assert oscillator.band_search(target, even_bands, 1)[0] == band
    assert oscillator.band_search(target, even_bands)[0] == band


def test_band_search_next_to_the_answer_runs_two_bands():
    runs = []

    def at(code):
        runs.append(code)
        return even_bands(code)

    assert oscillator.band_search(6.46e9 + 1e6, at, 1)[0] == 1
    assert sorted(runs) == [1, 2]


def test_band_search_from_a_start_outside_the_bands_raises():
    with pytest.raises(ValueError):
        oscillator.band_search(6.4e9, even_bands, oscillator.BANDS)


def test_a_failed_band_run_stops_the_search():
    def at(code):
        raise oscillator.spicerun.SimulationError("no oscillation")

    with pytest.raises(oscillator.spicerun.SimulationError):
        oscillator.band_search(6.4e9, at, 1)


def hold_frequencies(step=0.0073, top=6.8e9, bands=range(oscillator.BANDS)):
    return {band: top * (1 - step * band) for band in bands}


def test_search_ends_between_the_sure_and_the_possible_band():
    hold = hold_frequencies()
    target = 6.4e9
    sure = max(band for band, value in hold.items() if value >= target)
    maybe = max(band for band, value in hold.items() if value >= target * (1 - 1 / 96))
    assert maybe > sure
    assert vco_bench.search_candidates(hold, target) == list(range(sure, maybe + 1))


def test_search_needs_falling_bands():
    hold = hold_frequencies()
    hold[3], hold[4] = hold[4], hold[3]
    with pytest.raises(ValueError):
        vco_bench.search_candidates(hold, 6.7e9)


def test_search_stops_at_code_0_when_no_band_reaches():
    assert vco_bench.search_candidates(hold_frequencies(), 7.0e9) == [0]


def test_headroom_takes_the_nearer_end():
    assert vco_bench.headroom((6.30e9, 6.50e9), 6.4e9, shift=0.003) == pytest.approx((0.1 / 6.4 - 0.003) * 100)
    assert vco_bench.headroom((6.38e9, 6.60e9), 6.4e9, shift=0.003) == pytest.approx((0.02 / 6.4 - 0.003) * 100)
    assert vco_bench.headroom((6.20e9, 6.41e9), 6.4e9, shift=0.003) == pytest.approx((0.01 / 6.4 - 0.003) * 100)


def test_headroom_is_negative_outside_the_window():
    assert vco_bench.headroom((6.45e9, 6.6e9), 6.4e9) < 0
    with pytest.raises(ValueError):
        vco_bench.headroom((6.5e9, 6.3e9), 6.4e9)


def test_a_scaled_table_follows_the_drift_at_each_voltage():
    table = band_table()
    moved = vco_bench.scaled_table(table, {0.3: 1.01, 0.9: 0.99})
    assert moved[4][0.3] == pytest.approx(table[4][0.3] * 1.01)
    assert moved[4][0.6] == pytest.approx(table[4][0.6])
    assert moved[4][0.9] == pytest.approx(table[4][0.9] * 0.99)


@pytest.mark.parametrize("hot_shift", [-0.012, 0.012])
def test_end_headroom_takes_the_worst_direction(hot_shift):
    table = band_table(step=0.0073, gain=0.032)
    tables = {"cold": table, "hot": vco_bench.scaled_table(table, {0.3: 1 + hot_shift, 0.9: 1 + hot_shift})}
    vhold = {"cold": 0.62, "hot": 0.62, "copy": 0.62}
    both = vco_bench.end_headroom(tables, vhold, [6.4e9])
    alone = vco_bench.end_headroom({"cold": table, "copy": table}, vhold, [6.4e9])
    assert both < alone - 0.5
    assert both == pytest.approx(vco_bench.end_headroom({"hot": tables["hot"], "cold": table}, vhold, [6.4e9]))


def test_end_headroom_needs_two_ends():
    with pytest.raises(ValueError):
        vco_bench.end_headroom({"cold": band_table()}, {"cold": 0.62}, [6.4e9])


# fixed-code drift

def drift_runs(monkeypatch, shift):
    """Runs that move every frequency by shift per degree away from 27 C and record what was run."""
    ran = []

    def run_held(points, tag, tail):
        ran.extend(points)
        return [(band_table()[band][v] * (1 + shift * (temp - 27)), 0.4, 0.6 - 0.001 * temp)
                for band, v, temp, supply in points]

    monkeypatch.setattr(vco_bench, "run_held", run_held)
    return ran


def test_drift_runs_every_end_at_the_typical_corner(monkeypatch):
    ran = drift_runs(monkeypatch, 2e-5)
    ratios, vhold = vco_bench.fixed_code_drift(band_table(), 2, 20, (27.0, 1.2), {0.3: 0.5, 0.6: 0.5, 0.9: 0.5})
    assert len(ran) == 12 and {point[0] for point in ran} == {2}
    assert list(ratios) == vco_bench.DRIFT_CONDITIONS
    assert ratios[(-40, 1.14)][0.6] == pytest.approx(1 - 67 * 2e-5)
    assert ratios[(105, 1.26)][0.9] == pytest.approx(1 + 78 * 2e-5)
    assert vhold[(105, 1.14)] == pytest.approx(0.495)


@pytest.mark.parametrize("own", [(105.0, 1.14), (-40.0, 1.26)])
def test_the_end_at_the_corner_reuses_the_window_runs(monkeypatch, own):
    ran = drift_runs(monkeypatch, -3e-5)
    ratios, vhold = vco_bench.fixed_code_drift(band_table(), 0, 20, own, {0.3: 0.71, 0.6: 0.72, 0.9: 0.73})
    assert len(ran) == 9 and all(tuple(point[2:]) != own for point in ran)
    assert ratios[own] == {0.3: 1.0, 0.6: 1.0, 0.9: 1.0}
    assert vhold[own] == 0.73
    other = next(condition for condition in vco_bench.DRIFT_CONDITIONS if condition[0] != own[0])
    assert ratios[other][0.3] == pytest.approx(1 - 3e-5 * (other[0] - 27))


def test_an_end_that_rings_down_fails(monkeypatch):
    monkeypatch.setattr(vco_bench, "run_held",
                        lambda points, tag, tail: [(None if point[2] == -40 else 6.4e9, 0.01, 0.6) for point in points])
    with pytest.raises(ValueError, match="rings down"):
        vco_bench.fixed_code_drift(band_table(), 1, 20, (27.0, 1.2), {0.9: 0.5})


# decks

def test_deck_sets_the_tail_code_and_solver():
    text = oscillator.deck([(3, 0.45)], 20, 1.2, 27, klu=True)
    assert text.index(".options klu") < text.index(".control")
    tails = {line.split()[1]: line.split()[2] for line in text.splitlines() if line.startswith("alter vtail")}
    assert tails == {"vtail0": "dc=0", "vtail1": "dc=0", "vtail2": "dc=1.2", "vtail3": "dc=0", "vtail4": "dc=1.2"}
    assert "alter vtuneset dc=0.4500" in text


def test_deck_leaves_klu_off_unless_asked():
    assert ".options klu" not in oscillator.deck([(3, 0.45)], 20, 1.2, 27)


def test_the_vco_runs_leave_room_to_settle_and_compare():
    t, v = tank(cycles=int(vco_bench.STOP_S * F0))
    assert vco_bench.STOP_S - oscillator.MEASURE_S >= 2.2e-9
    swing, held = vco_bench.holds(t, v)
    assert held and swing == pytest.approx(0.4, rel=1e-2)


def initial_conditions(text):
    lines = [line for line in text.splitlines() if line.startswith(".ic ")]
    return {word.split("=")[0]: word.split("=", 1)[1] for line in lines for word in line.split()[1:]}


def test_divide_by_one_starts_the_select_flops_as_their_tied_inputs_leave_them():
    plain = initial_conditions(oscillator.deck([(3, 0.45)], 20, 1.2, 27))
    started = initial_conditions(oscillator.deck([(3, 0.45)], 20, 1.2, 27, divide_by_one=True))
    assert set(plain) == {"v(tankp)", "v(tankn)"}
    assert {key: started[key] for key in plain} == plain
    assert started["v(xpost.sel0)"] == started["v(xpost.sel1)"] == "0"
    assert [started[f"v(xpost.req{stage})"] for stage in (1, 2, 3)] == ["0", "0", "0"]
    assert [started[f"v(xpost.fs{stage}s1)"] for stage in (1, 2, 3)] == ["{vdd}"] * 3
    assert "xpost tankp tankn 0 0 0 vdd " in "\n".join(oscillator.circuit(1.2))


def test_the_kick_of_another_size_keeps_the_divider_state():
    started = initial_conditions(oscillator.deck([(3, 0.45)], 20, 1.2, 27, kick_v=0.003, divide_by_one=True))
    assert started["v(tankp)"] == "{0.8*vdd+0.003}"
    assert started["v(xpost.sel1)"] == "0"


def test_a_dropped_initial_condition_fails():
    log = "Warning : IC on non-existent node - xpost.sel9, ignored\n   Please check line .ic v(xpost.sel9)=0\n"
    with pytest.raises(oscillator.spicerun.SimulationError, match="xpost.sel9"):
        oscillator.spicerun.check_initial_conditions(log, "window")
    oscillator.spicerun.check_initial_conditions("Initial Transient Solution\n", "window")


def test_the_amplitude_calibration_runs_with_klu(monkeypatch):
    calls = []

    def run_tables(points, tag, stop, klu):
        calls.append(klu)
        t = np.linspace(0, stop, 200)
        return [{"time": t, "v(amp_ok)": np.full_like(t, 1.2 if points[0][4] >= 9 else 0.0)}]

    monkeypatch.setattr(oscillator, "run_tables", run_tables)
    monkeypatch.setattr(oscillator.spicerun, "corner", lambda: {"vdd": 1.2, "temp": 27.0})
    assert oscillator.calibrated_tail(8, 0.6) == 9 + oscillator.MARGIN_CODE
    assert calls and all(calls)
