from dataclasses import replace

import numpy as np
import pytest

from model.loop import Loop, free_response, quiet_start, step_response
from scripts import loop_bench
from tests.test_spicerun import signoff_folder  # noqa: F401

SimulationError = loop_bench.spicerun.SimulationError
TARGET = 6.4e9
KVCO = 350e6
PERIOD = 1 / loop_bench.REFERENCE_HZ


# preset tries

class Stopped:
    def __init__(self, last, period):
        self.last, self.period, self.closed = last, period, False

    def close(self):
        self.closed = True


class FreeRuns:
    """A free run whose frequency error falls by a fixed share each try, recording the voltages run."""

    def __init__(self, errors):
        self.errors = list(errors)
        self.voltages = []
        self.runs = []

    def __call__(self, vtune, attempt):
        self.voltages.append(vtune)
        assert attempt == len(self.voltages)
        error = self.errors[len(self.voltages) - 1]
        self.runs.append(Stopped(1e-6 + len(self.voltages), loop_bench.DIVIDE / (TARGET * (1 + error))))
        return self.runs[-1]


def test_preset_returns_the_run_that_was_simulated():
    runs = FreeRuns([5e-3, 2e-4])
    vtune, run, error = loop_bench.preset(0.6, KVCO, TARGET, runs)
    assert runs.voltages[-1] == vtune
    assert len(runs.voltages) == 2
    assert run is runs.runs[-1]
    assert run.last == pytest.approx(1e-6 + 2)
    assert error == pytest.approx(2e-4)


def test_preset_closes_the_runs_it_rejects():
    runs = FreeRuns([5e-3, -4e-4, 1e-4])
    _, run, _ = loop_bench.preset(0.6, KVCO, TARGET, runs)
    assert [free.closed for free in runs.runs] == [True, True, False]
    assert run is runs.runs[2]


def test_preset_moves_vtune_against_the_frequency_error():
    runs = FreeRuns([5e-3, 0.0])
    loop_bench.preset(0.6, KVCO, TARGET, runs)
    assert runs.voltages[1] == pytest.approx(0.6 - 5e-3 * TARGET / KVCO)

    runs = FreeRuns([-5e-3, 0.0])
    loop_bench.preset(0.6, -KVCO, TARGET, runs)
    assert runs.voltages[1] == pytest.approx(0.6 - 5e-3 * TARGET / KVCO)


def test_preset_takes_the_gain_from_its_last_two_free_runs():
    # the oscillator's gain is 60 % of the guess, so the second try misses and the third is exact
    lock_v, gain = 0.7, 0.6 * KVCO
    voltages = []

    def run_free(vtune, attempt):
        voltages.append(vtune)
        error = (vtune - lock_v) * gain / TARGET
        return Stopped(1.0, loop_bench.DIVIDE / (TARGET * (1 + error)))

    vtune, _, error = loop_bench.preset(0.6, KVCO, TARGET, run_free)
    assert len(voltages) == 3
    assert vtune == pytest.approx(lock_v, abs=1e-9)
    assert error == pytest.approx(0, abs=1e-9)


def test_spent_preset_tries_stop_the_bench():
    runs = FreeRuns([5e-3] * 10)
    with pytest.raises(SimulationError, match="preset tries"):
        loop_bench.preset(0.6, KVCO, TARGET, runs)
    assert len(runs.voltages) == loop_bench.PRESET_TRIES
    assert all(free.closed for free in runs.runs)


def test_a_cycles_preset_at_150_ppm_takes_another_try():
    runs = FreeRuns([1.5e-4, 4e-5])
    _, run, error = loop_bench.preset(0.6, KVCO, TARGET, runs, loop_bench.CYCLES_PRESET_TOLERANCE,
                                      loop_bench.CYCLES_PRESET_TRIES)
    assert len(runs.voltages) == 2
    assert runs.runs[0].closed and run is runs.runs[1]
    assert error == pytest.approx(4e-5)

    # the whole deck's preset keeps the first of the same runs
    runs = FreeRuns([1.5e-4, 4e-5])
    _, run, _ = loop_bench.preset(0.6, KVCO, TARGET, runs)
    assert len(runs.voltages) == 1 and run is runs.runs[0]


@pytest.mark.parametrize("error", [1.5e-4, -1.02e-4])
def test_a_cycles_preset_never_within_100_ppm_stops_after_four_tries(error):
    runs = FreeRuns([error] * 10)
    with pytest.raises(SimulationError, match="after 4 preset tries, against 100 ppm"):
        loop_bench.preset(0.6, KVCO, TARGET, runs, loop_bench.CYCLES_PRESET_TOLERANCE,
                          loop_bench.CYCLES_PRESET_TRIES)
    assert len(runs.voltages) == 4
    assert all(free.closed for free in runs.runs)


class PresetUsed(Exception):
    pass


def preset_settings(monkeypatch, bench_step, *arguments):
    used = []

    def preset(vtune, kvco, target, run_free, tolerance=None, tries=None):
        used.append((tolerance, tries))
        raise PresetUsed

    monkeypatch.setattr(loop_bench, "preset", preset)
    with pytest.raises(PresetUsed):
        bench_step(*arguments)
    return used


def test_the_ten_cycles_use_their_own_preset_tolerance(monkeypatch):
    used = preset_settings(monkeypatch, loop_bench.transistor_cycles, 1, 20, 0.6, KVCO, 1.2, TARGET, None)
    assert used == [(1e-4, 4)]
    assert (loop_bench.CYCLES_PRESET_TOLERANCE, loop_bench.CYCLES_PRESET_TRIES) == (1e-4, 4)


def test_the_whole_deck_keeps_its_preset_tolerance(monkeypatch):
    used = preset_settings(monkeypatch, loop_bench.whole_deck_lock, 1, 20, 0.6, 1.2, TARGET, DECK_LOOP)
    assert used == [(3e-4, 3)]


# free run reading

def free_table(drift, vtune_rise, frequency=6.4e9, stop=12e-9):
    # frequency rising by drift a second about mid read, vtune rising by vtune_rise over the run
    time = np.arange(0, stop, 1 / (frequency * 64))
    middle = (loop_bench.PRESET_READ_S[0] + stop) / 2
    phase = frequency * (time + drift * ((time - middle) ** 2 - middle ** 2) / 2)
    tank = np.sin(2 * np.pi * phase)
    fb = np.where(np.sin(2 * np.pi * phase / loop_bench.DIVIDE) > 0, 1.2, 0.0)
    return {"time": time, "v(xpll.tankp)": tank / 2, "v(xpll.tankn)": -tank / 2, "v(xpll.fb)": fb,
            "v(xpll.vtune)": 0.6 + vtune_rise * time / stop}


@pytest.mark.parametrize("drift", [-25e-6 / 1e-9, 10e-6 / 1e-9])
def test_the_free_reading_gives_the_period_vtune_and_drift(drift):
    table = free_table(drift, 1e-3)
    last, period, vtune, found = loop_bench.free_reading(table, 1.2)
    assert period == pytest.approx(loop_bench.DIVIDE / 6.4e9, rel=2e-6)
    assert vtune == pytest.approx(0.6 + 0.75e-3, abs=1e-6)
    assert found == pytest.approx(drift, rel=0.02)
    assert 12e-9 - period < last < 12e-9


def test_the_free_reading_needs_feedback_edges_in_the_read():
    table = free_table(0.0, 0.0)
    table["v(xpll.fb)"] = np.zeros_like(table["time"])
    with pytest.raises(SimulationError, match="no edge"):
        loop_bench.free_reading(table, 1.2)


# whole deck against the model

DECK_LOOP = Loop(icp=125e-6, kvco=337e6, n=32, f_ref=200e6, r1=16e3, c1=33.5e-12, c2=0.85e-12, r3=5e3,
                 c3=0.81e-12, delay=3.2e-9)


def test_c1_starts_at_its_offset_and_the_rest_of_the_filter_at_the_preset():
    conditions = loop_bench.preset_lines(0.6, -2.5e-3).splitlines()[0].split()[1:]
    assert conditions == ["v(xpll.vctrl)=0.600000", "v(xpll.vtune)=0.600000", "v(xpll.xlpf.nzero)=0.597500"]


def test_the_start_offset_is_the_models_for_the_idle_spell_and_the_read():
    offset = quiet_start(DECK_LOOP, 50e-12, 2, idle=loop_bench.START_IDLE_S, read=loop_bench.PRESET_READ_S)
    assert loop_bench.START_IDLE_S == pytest.approx(16.5e-9)
    assert loop_bench.PRESET_READ_S == pytest.approx((6e-9, 12e-9))
    assert -3e-3 < offset < quiet_start(DECK_LOOP, 50e-12, 2) < -1.5e-3


def test_the_deck_start_reads_each_capacitor_just_before_the_first_edge():
    # ramps read at the middle of the eight tank periods before 15 ns, and vtune's swing averaged out
    tank_period = 1 / 6.4e9
    time = np.linspace(0, 20e-9, 20001)
    swing = 7e-3 * np.sin(2 * np.pi * time / tank_period + 0.3)
    table = {"v(xpll.xlpf.nzero)": 0.6 - 0.2 * time / 1e-6, "v(xpll.vctrl)": 0.6 + 0.2 * time / 1e-6,
             "v(xpll.vtune)": 0.601 + swing}
    start = loop_bench.deck_start(time, table, 15e-9, 0.6005, tank_period)
    middle = 15e-9 - 4 * tank_period
    assert start["c1"] == pytest.approx(0.6 - 0.2 * middle / 1e-6 - 0.6005, abs=1e-7)
    assert start["c2"] == pytest.approx(0.6 + 0.2 * middle / 1e-6 - 0.6005, abs=1e-7)
    assert start["c3"] == pytest.approx(0.5e-3, abs=1e-6)


def deck_edges(loop, start, lag=50e-12, cycles=48):
    reference = 17e-9 + np.arange(cycles) * PERIOD
    return reference, reference + free_response(loop, reference - reference[0], lag, 2, **start)


START = {"c1": -2.4e-3, "c2": -1.0e-3, "c3": -0.8e-3}


def test_a_deck_that_follows_the_model_agrees():
    reference, feedback = deck_edges(DECK_LOOP, START)
    difference, errors, modelled = loop_bench.model_difference(reference, feedback, START, DECK_LOOP)
    assert difference < 1e-18
    assert errors[0] == pytest.approx(50e-12)
    assert np.min(modelled) < -1e-12


@pytest.mark.parametrize("start, loop, least", [
    (START, replace(DECK_LOOP, icp=2 * DECK_LOOP.icp), 3e-12),
    ({**START, "c1": -START["c1"]}, DECK_LOOP, 3e-12),
    ({**START, "c3": 0.0}, DECK_LOOP, 0.3e-12),
])
def test_a_deck_off_the_model_misses(start, loop, least):
    # twice the pump, C1's offset of the wrong sign and a missing vtune offset
    reference, feedback = deck_edges(loop, start)
    difference, _, _ = loop_bench.model_difference(reference, feedback, START, DECK_LOOP)
    assert difference > least


def test_the_first_cycles_are_left_out_of_the_comparison():
    reference, feedback = deck_edges(DECK_LOOP, START)
    feedback[:loop_bench.COMPARED_FROM_CYCLE] += 20e-12
    feedback[0] -= 20e-12
    assert loop_bench.model_difference(reference, feedback, START, DECK_LOOP)[0] < 1e-18
    feedback[loop_bench.COMPARED_FROM_CYCLE] += 2e-12
    assert loop_bench.model_difference(reference, feedback, START, DECK_LOOP)[0] == pytest.approx(2e-12, rel=1e-6)


def test_a_missing_feedback_edge_stops_the_comparison():
    reference, feedback = deck_edges(DECK_LOOP, START)
    with pytest.raises(ValueError):
        loop_bench.model_difference(reference, np.delete(feedback, 20), START, DECK_LOOP)
    with pytest.raises(ValueError, match="cycles"):
        loop_bench.model_difference(reference[:4], feedback[:4], START, DECK_LOOP)


# reference timing after the free run

FB_PERIOD = 5.01e-9


@pytest.mark.parametrize("last", [7.2e-9, 8.9e-9, 10.4e-9, 11.9e-9])
def test_reference_leads_the_first_feedback_edge_after_the_enable(last):
    pause = 12e-9
    enable, delay = loop_bench.reference_timing(last, FB_PERIOD, pause)
    assert enable == pytest.approx(pause + loop_bench.ENABLE_DELAY_S)

    # the edge it leads is a whole number of feedback periods after the last one, and the earliest such
    # edge that is ENABLE_DELAY_S or more after the enable
    first = delay + loop_bench.REFERENCE_RAMP_S / 2
    led = first + loop_bench.PHASE_ERROR_S
    periods = (led - last) / FB_PERIOD
    assert periods == pytest.approx(round(periods), abs=1e-9)
    assert led >= enable + loop_bench.ENABLE_DELAY_S - 1e-15
    assert led - FB_PERIOD < enable + loop_bench.ENABLE_DELAY_S


def test_reference_timing_keeps_the_phase_error_for_a_slower_feedback():
    _, fast = loop_bench.reference_timing(11.5e-9, 4.99e-9, 12e-9)
    _, slow = loop_bench.reference_timing(11.5e-9, 5.01e-9, 12e-9)
    assert slow - fast == pytest.approx(0.02e-9)


@pytest.mark.parametrize("last, period, pause", [
    (12.5e-9, FB_PERIOD, 12e-9),
    (11e-9, 0.0, 12e-9),
    (11e-9, -FB_PERIOD, 12e-9),
    (np.nan, FB_PERIOD, 12e-9),
    (11e-9, np.inf, 12e-9),
])
def test_reference_timing_refuses_a_garbled_free_run(last, period, pause):
    with pytest.raises(ValueError):
        loop_bench.reference_timing(last, period, pause)


# whole deck

def pulse_values(text, source):
    line = next(line for line in text.splitlines() if line.startswith(f"{source} "))
    return [float(word) for word in line[line.index("pulse(") + 6:line.rindex(")")].split()]


def test_the_whole_deck_holds_reference_and_enable_low_until_the_free_run_stops(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = loop_bench.deck(1, 20, 0.6)
    reference = pulse_values(text, "vref")
    enable = pulse_values(text, "vcpen")
    assert reference[:3] == [0.0, 0.0, pytest.approx(loop_bench.FREE_S)]
    assert reference[3:] == pytest.approx([50e-12, 50e-12, PERIOD / 2 - 50e-12, PERIOD])
    assert enable[:3] == [0.0, 0.0, pytest.approx(loop_bench.FREE_S)]
    assert f" {loop_bench.LOCK_S:.6e} " in next(line for line in text.splitlines() if line.startswith(".tran"))


def test_the_reference_rises_at_its_delay_for_half_a_period():
    values = loop_bench.reference_pulse(1.14, 20.1e-9)
    assert values[:3] == [0.0, 1.14, 20.1e-9]
    assert values[3] + values[5] == pytest.approx(PERIOD / 2)
    assert values[6] == pytest.approx(PERIOD)
    assert loop_bench.pulse_text(values).split()[2] == "2.01e-08"


# ngspice session

RC_DECK = """
vref a 0 pulse(0 0 10n 50p 50p 2.45n 5n)
ven b 0 pulse(0 0 10n 50p 50p 1 2)
r1 a n 1k
c1 n 0 1p
r2 b m 1k
c2 m 0 1p
.tran 5p 40n 0 5p
"""


def test_a_session_stops_and_goes_on_with_new_edges(signoff_folder):
    with loop_bench.spicerun.Session("rc", RC_DECK) as session:
        session.command("stop when time ge 10n", "run")
        early = session.table("early.txt", ["v(n)", "v(m)"])
        assert early["time"][-1] == pytest.approx(10e-9)
        assert np.ptp(early["v(n)"]) == 0

        session.command("delete all", "alter @vref[pulse] = [ 0 1.2 13.3217n 50p 50p 2.45n 5n ]",
                        "alter @ven[pulse] = [ 0 1.2 11.0003n 50p 50p 1 2 ]", "resume")
        table = session.table("late.txt", ["v(n)", "v(m)"])
    time = table["time"]
    assert time[-1] == pytest.approx(40e-9)

    # ngspice lands on every corner of the edges given at the stop
    for corner in [11.0003e-9, 11.0503e-9, 13.3217e-9, 13.3717e-9, 15.8217e-9, 15.8717e-9, 38.3717e-9]:
        assert np.min(np.abs(time - corner)) < 1e-16
    assert np.all(table["v(n)"][time < 13.3217e-9] == 0)
    assert np.max(table["v(n)"]) > 1.0
    assert (signoff_folder / "rc.log").read_text()


# divider delay

def test_stage_delay_finds_the_latest_clock_edge():
    clock = np.arange(40) * 156e-12
    output = clock[3::2] + 40e-12
    assert loop_bench.stage_delay(clock, output) == pytest.approx(40e-12)
    output = clock[4::2] + 110e-12
    assert loop_bench.stage_delay(clock, output) == pytest.approx(110e-12)


def test_stage_delay_ignores_output_edges_before_the_first_clock():
    clock = 1e-9 + np.arange(10) * 300e-12
    output = np.concatenate(([0.5e-9], clock[1::2] + 90e-12))
    assert loop_bench.stage_delay(clock, output) == pytest.approx(90e-12)


@pytest.mark.parametrize("clock, output", [([], [1e-9]), ([1e-9], []), ([2e-9], [1e-9])])
def test_stage_delay_without_edges_raises(clock, output):
    with pytest.raises(ValueError):
        loop_bench.stage_delay(clock, output)


# fitted loop timing

def test_fitted_reference_leads_a_stand_in_feedback_edge():
    f0, delay = 6.4e9, 0.6e-9
    enable, first = loop_bench.fitted_timing(f0, delay)
    fb_period = loop_bench.DIVIDE / f0
    cycles = (first + loop_bench.PHASE_ERROR_S - delay) / fb_period
    assert cycles == pytest.approx(round(cycles), abs=1e-9)
    assert first > enable > loop_bench.FITTED_START_S


def test_reference_step_advances_the_later_edges():
    edges = loop_bench.reference_edges(10e-9, 3, 6)
    assert np.diff(edges)[:2] == pytest.approx([PERIOD, PERIOD])
    assert edges[3] - edges[2] == pytest.approx(PERIOD - loop_bench.STEP_S)
    assert edges[5] - edges[3] == pytest.approx(2 * PERIOD)


def test_reference_pwl_holds_every_edge():
    lines = loop_bench.reference_pwl(loop_bench.reference_edges(10e-9, 1, 3), vdd_text="1.2")
    points = " ".join(line.lstrip("+ ") for line in lines[1:-1]).split()
    times = np.array([float(word) for word in points[0::2]])
    assert times.size == 1 + 4 * 3
    assert np.all(np.diff(times) > 0)
    levels = [float(word) for word in points[1::2]]
    assert levels[:5] == [0.0, 0.0, 1.2, 1.2, 0.0]


def test_strictly_increasing_drops_repeated_times():
    table = {"time": np.array([0.0, 1.0, 1.0, 2.0, 1.5, 3.0]), "v(fb)": np.arange(6.0)}
    kept = loop_bench.strictly_increasing(table)
    np.testing.assert_array_equal(kept["time"], [0.0, 1.0, 2.0, 3.0])
    np.testing.assert_array_equal(kept["v(fb)"], [0.0, 1.0, 3.0, 5.0])


# filter fit

VALUES = (7.25e3, 56.8e-12, 2.29e-12, 9.68e3, 0.89e-12)


def test_filter_fit_recovers_known_values():
    frequency = loop_bench.FILTER_FREQUENCIES_HZ
    admittance, transfer = loop_bench.filter_response(VALUES, frequency)
    fitted = loop_bench.fit_filter(frequency, admittance, transfer)
    np.testing.assert_allclose(fitted, VALUES, rtol=1e-3)


def test_filter_fit_tells_r1_from_r3():
    swapped = (9.68e3, 56.8e-12, 2.29e-12, 4.0e3, 0.89e-12)
    frequency = loop_bench.FILTER_FREQUENCIES_HZ
    fitted = loop_bench.fit_filter(frequency, *loop_bench.filter_response(swapped, frequency))
    np.testing.assert_allclose(fitted, swapped, rtol=1e-3)


def test_filter_fit_refuses_a_garbled_response():
    frequency = loop_bench.FILTER_FREQUENCIES_HZ
    admittance, transfer = loop_bench.filter_response(VALUES, frequency)
    admittance[7] = np.nan
    with pytest.raises(ValueError):
        loop_bench.fit_filter(frequency, admittance, transfer)
    with pytest.raises(ValueError):
        loop_bench.fit_filter(frequency[:-1], admittance, transfer)


def test_filter_fit_refuses_a_response_that_no_filter_gives():
    frequency = loop_bench.FILTER_FREQUENCIES_HZ
    admittance, transfer = loop_bench.filter_response(VALUES, frequency)
    with pytest.raises(ValueError, match="misses"):
        loop_bench.fit_filter(frequency, admittance, -transfer)


# step response against the model

LOOP = Loop(icp=108e-6, kvco=373e6, n=32, f_ref=200e6, r1=7.25e3, c1=56.8e-12, c2=2.29e-12, r3=9.68e3,
            c3=0.89e-12)


def step_edges(advance_of, settled_error=-5e-12, cycles=160, step_index=40):
    """Reference and feedback edges whose feedback advance after the step follows advance_of(time)."""
    reference = 20e-9 + np.arange(cycles) * PERIOD
    reference[step_index:] -= loop_bench.STEP_S
    step_time = reference[step_index]
    errors = np.full(cycles, settled_error)
    after = np.arange(cycles) >= step_index
    # the feedback edge sits at the reference edge plus its error, so solve for it a few times
    times = reference[after] + loop_bench.STEP_S
    for _ in range(5):
        advance = advance_of(times - step_time)
        errors[after] = settled_error + (1 - advance) * loop_bench.STEP_S
        times = reference[after] + errors[after]
    return reference, reference + errors, step_time


def model_advance(times):
    return step_response(LOOP, times, step=1.0, pade_order=loop_bench.MODEL_PADE_ORDER) / LOOP.n


def test_a_response_that_follows_the_model_agrees():
    reference, feedback, step_time = step_edges(model_advance)
    error, advance, modelled = loop_bench.step_error(reference, feedback, step_time, LOOP)
    assert error < 1e-6
    assert advance[0] == pytest.approx(0, abs=0.01)
    assert np.max(advance) > 1


def test_a_response_twice_as_slow_misses():
    reference, feedback, step_time = step_edges(lambda times: model_advance(times / 2))
    error, _, _ = loop_bench.step_error(reference, feedback, step_time, LOOP)
    assert 0.2 < error < 1


def test_a_response_of_the_wrong_sign_misses():
    reference, feedback, step_time = step_edges(lambda times: -model_advance(times))
    error, _, _ = loop_bench.step_error(reference, feedback, step_time, LOOP)
    assert error > 1.5


def window_edges(advance_of):
    _, window = loop_bench.response_window(LOOP)
    return step_edges(advance_of, cycles=40 + int(round(window / PERIOD)) + 1)


@pytest.mark.parametrize("scale", [1.5, 1 / 1.5])
def test_a_loop_gain_error_in_the_model_alone_misses(scale):
    reference, feedback, step_time = window_edges(model_advance)
    matched, _, _ = loop_bench.step_error(reference, feedback, step_time, LOOP)
    error, _, _ = loop_bench.step_error(reference, feedback, step_time, replace(LOOP, kvco=scale * LOOP.kvco))
    assert matched < 1e-6
    # 23.5 % for 1.5 and 21.8 % for 1 / 1.5, on a response that itself follows the model exactly
    assert error > 0.2


def test_the_response_window_is_three_model_peak_times_in_whole_cycles():
    peak, window = loop_bench.response_window(LOOP)
    times = np.arange(1, 20001) * 0.1e-9
    fine = times[np.argmax(step_response(LOOP, times, step=1.0, pade_order=loop_bench.MODEL_PADE_ORDER))]
    assert peak == pytest.approx(fine, abs=1e-9)
    assert 3 * peak <= window < 3 * peak + PERIOD
    assert window / PERIOD == pytest.approx(round(window / PERIOD), abs=1e-9)


def test_a_loop_twice_as_fast_peaks_at_half_the_time():
    # halved capacitors and delay with doubled gain give G(s / 2), so every time in the response halves exactly
    quick = replace(LOOP, kvco=2 * LOOP.kvco, c1=LOOP.c1 / 2, c2=LOOP.c2 / 2, c3=LOOP.c3 / 2, delay=LOOP.delay / 2)
    peak, window = loop_bench.response_window(LOOP)
    quick_peak, quick_window = loop_bench.response_window(quick)
    assert quick_peak == pytest.approx(peak / 2, abs=loop_bench.PEAK_GRID_S)
    assert quick_window == pytest.approx(window / 2, abs=PERIOD)


def test_a_loop_that_peaks_beyond_the_search_raises():
    with pytest.raises(ValueError, match="no overshoot"):
        loop_bench.response_window(replace(LOOP, kvco=LOOP.kvco / 1e4))


def test_a_missing_feedback_edge_after_the_step_raises():
    reference, feedback, step_time = step_edges(model_advance)
    with pytest.raises(ValueError):
        loop_bench.step_error(reference, np.delete(feedback, 60), step_time, LOOP)


# ten transistor cycles

def test_cycle_counts_between_feedback_edges():
    tank = np.arange(400) * 156.25e-12 + 10e-12
    feedback = tank[[8, 40, 72, 104]] + 50e-12
    np.testing.assert_array_equal(loop_bench.cycle_counts(tank, feedback), [32, 32, 32])
    np.testing.assert_array_equal(loop_bench.cycle_counts(np.delete(tank, 50), feedback), [32, 31, 32])


@pytest.mark.parametrize("error, charge, kvco, right", [
    (30e-12, 5e-15, 350e6, True),
    (30e-12, -5e-15, 350e6, False),
    (-30e-12, -5e-15, 350e6, True),
    (-30e-12, 5e-15, 350e6, False),
    (30e-12, -5e-15, -350e6, True),
    (30e-12, 0.0, 350e6, False),
])
def test_correction_sign(error, charge, kvco, right):
    assert loop_bench.correction_sign_right(error, charge, kvco) is right


def test_correction_sign_refuses_a_missing_figure():
    with pytest.raises(ValueError):
        loop_bench.correction_sign_right(np.nan, 5e-15, 350e6)


def test_filter_charge_counts_every_capacitor():
    charge = loop_bench.filter_charge([0.6, 0.61], [0.6, 0.62], [0.6, 0.63], VALUES)
    assert charge[1] - charge[0] == pytest.approx(56.8e-12 * 0.01 + 2.29e-12 * 0.02 + 0.89e-12 * 0.03)


# pump current after the step

def step_charge(current, errors, cycles=60, step_index=10):
    """Edges with the given phase errors after a step, and a filter charge that takes current times each
    cycle's error just after its reference edge."""
    reference = 20e-9 + np.arange(cycles) * PERIOD
    reference[step_index:] -= loop_bench.STEP_S
    error = np.zeros(cycles)
    error[step_index:] = errors(np.arange(cycles - step_index))
    time = np.linspace(0, reference[-1] + PERIOD, 20000)
    charge = np.zeros_like(time)
    for edge, value in zip(reference, error):
        charge += current * value * (time > edge + 0.1 * PERIOD)
    return reference, reference + error, time, charge, reference[step_index]


def decaying(cycles):
    return 250e-12 * np.exp(-cycles / 12.0) * np.cos(cycles / 9.0)


def test_step_pump_current_recovers_a_known_current():
    reference, feedback, time, charge, step_time = step_charge(125e-6, decaying)
    assert loop_bench.step_pump_current(reference, feedback, time, charge, step_time) == pytest.approx(125e-6,
                                                                                                       rel=1e-3)


def test_step_pump_current_ignores_a_constant_leak():
    reference, feedback, time, charge, step_time = step_charge(125e-6, decaying)
    charge = charge + 1e-15 * (time - time[0]) / PERIOD
    assert loop_bench.step_pump_current(reference, feedback, time, charge, step_time) == pytest.approx(125e-6,
                                                                                                       rel=1e-3)


def test_step_pump_current_of_the_wrong_sign_raises():
    reference, feedback, time, charge, step_time = step_charge(-125e-6, decaying)
    with pytest.raises(ValueError):
        loop_bench.step_pump_current(reference, feedback, time, charge, step_time)


def test_step_pump_current_needs_charge_over_the_response():
    reference, feedback, time, charge, step_time = step_charge(125e-6, decaying)
    late = time > 100e-9
    with pytest.raises(ValueError):
        loop_bench.step_pump_current(reference, feedback, time[late], charge[late], step_time)
    with pytest.raises(ValueError):
        loop_bench.step_pump_current(reference, feedback, time, charge[:-1], step_time)


def test_step_pump_current_needs_a_changing_error():
    reference, feedback, time, charge, step_time = step_charge(125e-6, lambda cycles: np.full(cycles.size, 50e-12))
    with pytest.raises(ValueError):
        loop_bench.step_pump_current(reference, feedback, time, charge, step_time)


# lock judgement

def lock_edges(errors, cycles=24):
    reference = 100e-9 + np.arange(cycles) * PERIOD
    return reference, reference + np.asarray(errors)


def exact_frequency(start, stop):
    return loop_bench.DIVIDE * loop_bench.REFERENCE_HZ


def test_small_phase_errors_are_locked():
    reference, feedback = lock_edges(np.linspace(-20e-12, 30e-12, 24))
    locked, mean, worst, frequency_error = loop_bench.lock_figures(
        reference, feedback, exact_frequency, reference[2], reference[-1])
    assert locked
    assert worst == pytest.approx(30e-12)
    assert frequency_error == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("errors", [np.linspace(-60e-12, 10e-12, 24), np.linspace(10e-12, -60e-12, 24)])
def test_a_phase_error_past_the_limit_is_not_locked(errors):
    reference, feedback = lock_edges(errors)
    locked, _, worst, _ = loop_bench.lock_figures(reference, feedback, exact_frequency, reference[0],
                                                  reference[-1])
    assert not locked
    assert worst == pytest.approx(-60e-12)


def test_a_frequency_error_past_the_limit_is_not_locked():
    reference, feedback = lock_edges(np.zeros(24))
    locked, _, _, frequency_error = loop_bench.lock_figures(
        reference, feedback, lambda start, stop: exact_frequency(start, stop) * (1 + 3e-4),
        reference[2], reference[-1])
    assert not locked
    assert frequency_error == pytest.approx(3e-4)


def test_a_missing_feedback_edge_is_not_locked():
    reference, feedback = lock_edges(np.zeros(24))
    locked, mean, _, _ = loop_bench.lock_figures(reference, np.delete(feedback, 10), exact_frequency,
                                                 reference[2], reference[-1])
    assert not locked
    assert np.isnan(mean)


def test_too_few_judged_edges_raise():
    reference, feedback = lock_edges(np.zeros(24))
    with pytest.raises(SimulationError):
        loop_bench.lock_figures(reference, feedback, exact_frequency, reference[10], reference[-1])


# fitting runs

def test_oscillator_fit_recovers_a_quadratic(monkeypatch):
    def run_points(points, tail, tag):
        assert tail == 17
        return [(6.4e9 + 370e6 * (v - 0.65) - 5e8 * (v - 0.65) ** 2, 0.7) for _, v in points]

    monkeypatch.setattr(loop_bench.oscillator, "run_points", run_points)
    f0, k1, k2, swing = loop_bench.fit_oscillator(4, 17, 0.65)
    assert f0 == pytest.approx(6.4e9)
    assert k1 == pytest.approx(370e6)
    assert k2 == pytest.approx(-5e8)
    assert swing == pytest.approx(0.7)


def pump_run(monkeypatch, up, down):
    asked = {}

    def pump_currents(vdd, points):
        asked["points"] = points
        return loop_bench.model_bench.pump_values(points, up, down)

    monkeypatch.setattr(loop_bench.model_bench, "pump_currents", pump_currents)
    current = loop_bench.pump_current(0.6, 1.2)
    assert asked["points"] == pytest.approx((0.55, 0.65))
    return current


def test_pump_current_is_the_mean_of_up_and_down_at_the_lock_voltage(monkeypatch):
    # up 100 and 140 uA, down 80 and 120 uA at 0.55 and 0.65 V: 120 and 100 uA at 0.6 V, mean 110
    assert pump_run(monkeypatch, (100e-6, 140e-6), (80e-6, 120e-6)) == pytest.approx(110e-6)


def test_pump_current_of_the_wrong_sign_raises(monkeypatch):
    with pytest.raises(ValueError):
        pump_run(monkeypatch, (-100e-6, -140e-6), (80e-6, 120e-6))


def test_a_garbled_pump_reading_raises(monkeypatch):
    with pytest.raises(ValueError):
        pump_run(monkeypatch, (100e-6, float("nan")), (80e-6, 120e-6))


# lock band

def falling_bands(code):
    return 6.5e9 - 30e6 * code


def test_setting_for_searches_and_then_runs_the_secant_in_the_band(monkeypatch):
    tags = []

    def frequency(band, vtune, tail, tag):
        assert tail == 20
        tags.append(tag)
        return falling_bands(band) + 350e6 * (vtune - 0.6)

    monkeypatch.setattr(loop_bench.oscillator, "frequency", frequency)
    band, vtune = loop_bench.oscillator.setting_for(6.4e9, 20, start=loop_bench.SEARCH_START_BAND)
    assert band == 3
    assert falling_bands(3) + 350e6 * (vtune - 0.6) == pytest.approx(6.4e9, rel=loop_bench.oscillator.SECANT_TOLERANCE)
    assert set(tags) == {"search_1", "search_2", "search_3", "search_4", "search_5", "secant"}


# operating point and run lengths

def test_the_whole_deck_and_the_divider_deck_go_straight_to_source_stepping(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    for text in (loop_bench.deck(1, 20, 0.6), loop_bench.divider_deck(6.4e9, 0.7, 1.2)):
        assert loop_bench.SOURCE_STEPPING in text.splitlines()
    assert "noopiter" in loop_bench.SOURCE_STEPPING and "gminsteps=0" in loop_bench.SOURCE_STEPPING


def test_the_ten_cycles_run_stops_as_the_last_pairing_window_closes():
    first = 20e-9
    last_edge = first + (loop_bench.CHECKED_CYCLES - 1) * PERIOD
    assert loop_bench.checked_stop(first) == pytest.approx(last_edge + PERIOD / 2)
