from pathlib import Path

import pytest

from model.sequence import read_package
from scripts import behav_view

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
KNOWN = "\n".join(line for line in (CASES / "behav_view.log").read_text().splitlines()
                  if line.startswith("behav: ")) + "\n"
COUNTS = read_package(ROOT / "rtl" / "pll_ctrl_pkg.sv")


def test_a_known_log_passes():
    assert behav_view.compare(behav_view.parse(KNOWN), COUNTS) == []


def test_model_events_with_and_without_the_recount():
    assert behav_view.model_events(COUNTS, recount=False) == {
        "startup_end": 32, "amp_end": 92, "search_end": 508, "pump": 508}
    assert behav_view.model_events(COUNTS, recount=True)["search_end"] == 612


@pytest.mark.parametrize("old, new", [
    ("event startup_end 351.282", "event startup_end 371.795"),
    ("event search_end 6300.001", "event search_end 5233.334"),
    ("event settled 8053.433", "event settled 8500.000"),
    ("event settled 8053.433", "event settled 7600.000"),
    ("event lock 7623.078", "event lock 6400.000"),
    ("figure lock_cycles 128", "figure lock_cycles 127"),
    ("event lock 7623.078\nbehav: figure lock_cycles 128", "event lock 7633.334\nbehav: figure lock_cycles 129"),
    ("event lock 7623.078", "event lock 7630.000"),
    ("mode 2 4.000002", "mode 2 2.000002"),
    ("mode 2 4.000002\nbehav: mode 1 1.999995", "mode 1 1.999995\nbehav: mode 2 4.000002"),
    ("mode 3 4.000002", "mode 3 0.999997"),
    ("figure cal_fail 1", "figure cal_fail 0"),
], ids=["start-up wait two cycles late", "recount missing", "lock late", "lock early", "lock flag early", "lock flag a cycle early by count",
        "lock flag a cycle late", "lock time off its count",
        "divide by 2 in the /4 mode", "modes swapped", "select 3 taken as /1", "no cal_fail"])
def test_a_wrong_view_misses(old, new):
    assert old in KNOWN
    assert behav_view.compare(behav_view.parse(KNOWN.replace(old, new)), COUNTS)


@pytest.mark.parametrize("text", [
    "",
    KNOWN.replace("behav: end\n", ""),
    KNOWN.replace("behav: event pump 6310.257\n", ""),
    KNOWN.replace("6310.257", "6.31e3"),
    KNOWN + "behav: event late 1.000\n",
    "ERROR: stopped\n" + KNOWN,
    KNOWN.replace("behav: case cal_fail\n", ""),
    KNOWN.replace("behav: figure band_code 0\n", "behav: figure band_code 0\nbehav: figure band_code 0\n"),
    KNOWN.replace("behav: figure lock_cycles 128\n", ""),
], ids=["empty", "no end", "no pump event", "garbled time", "line after the end", "foreign line",
        "no cal_fail case", "repeated figure", "no lock count"])
def test_a_garbled_log_fails(text):
    with pytest.raises(ValueError):
        behav_view.compare(behav_view.parse(text), COUNTS)


def test_the_model_lock_time_is_computed_from_the_loop():
    assert behav_view.model_lock_ns(COUNTS) == pytest.approx(8030.77, abs=0.01)
    run = behav_view.MODEL_TT
    for changed in (dict(run, kvco_mhz_per_v=run["kvco_mhz_per_v"] / 2),
                    dict(run, up_ua=run["up_ua"] * 2, down_ua=run["down_ua"] * 2)):
        assert abs(behav_view.model_lock_ns(COUNTS, changed) - behav_view.model_lock_ns(COUNTS)) > 50


def test_a_model_that_locks_later_fails_the_view():
    assert behav_view.compare(behav_view.parse(KNOWN), COUNTS, model_lock=9000.0)


def test_the_view_against_the_model(tmp_path):
    assert behav_view.compare(behav_view.parse(behav_view.simulate(tmp_path)), COUNTS) == []
