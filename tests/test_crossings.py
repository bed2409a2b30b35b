import json

import pytest

from scripts.spicerun import FAILED
from scripts.crossings import BENCHES, bank_netlist, bench_failures, collect, crossings, judge, limits, read_values, report, worst

CORNERS = """
[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.14
temp = -40
res = "wcs"
cap = "wcs"
"""

LIMITS = """
[[spec]]
name = "startup"
figure = "startup.gm_margin"
min = 2

[[spec]]
name = "spur"
figure = "pfdcp.spur_dbc"
max = -42
unit = "dBc"

[[spec]]
name = "phase_error"
figure = "pfdcp.phase_error_ps"
min = -25
max = 25
"""


CROSSING_ROWS = """
[[spec]]
name = "band_high_fast_slow_passives"
figure = "vco.band_high_ghz"
min = 6.45
unit = "GHz"
corners = ["fast_slow_passives"]
"""


@pytest.fixture
def specs(tmp_path):
    path = tmp_path / "pll.limits.toml"
    path.write_text(LIMITS)
    crossing = tmp_path / "crossings.toml"
    crossing.write_text(CROSSING_ROWS)
    return limits([path, crossing])


def values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return read_values(path)


def test_limits_are_read_by_row(specs):
    assert specs["startup"]["min"] == 2
    assert specs["spur"]["max"] == -42
    assert (specs["phase_error"]["min"], specs["phase_error"]["max"]) == (-25, 25)


def test_the_crossing_rows_are_read_beside_the_locked_ones():
    rows = limits()
    assert {"band_high", "bank_loss", "output_swing_div1", "reset_hold"} <= set(rows)
    assert rows["band_high_fast_slow_passives"]["corners"] == ["fast_slow_passives"]
    assert ("vco", "signoff/crossings.toml", []) in BENCHES


def test_the_pump_runs_at_every_control_voltage_of_its_rows():
    extra = {bench: arguments for bench, _, arguments in BENCHES}["pfdcp"]
    assert not any(argument.startswith("vctrl") for argument in extra)
    assert {tuple(row.get("at", {}).get("vctrl", [])) for row in limits().values()
            if row["figure"].startswith("pfdcp.") and "at" in row} == {(0.3, 0.6, 0.9)}


def test_a_row_defined_twice_fails(tmp_path):
    path = tmp_path / "crossings.toml"
    path.write_text(LIMITS)
    with pytest.raises(ValueError, match="twice"):
        limits([path, path])


@pytest.mark.parametrize("value, status", [(6.417, "missed"), (6.484, "met")])
def test_a_crossing_row_is_judged_at_its_crossing(specs, value, status):
    run = {"crossing": "fast_slow_passives", "bench": "vco", "netlist": "extracted bank",
           "values": [("band_high_fast_slow_passives", "fast_slow_passives", value, "GHz")]}
    (row,) = judge(run, specs)
    assert row[2:8] == ("band_high_fast_slow_passives", "at least 6.45", f"{value:.4g}", "GHz",
                        "fast_slow_passives", status)


def test_a_crossing_row_printed_at_another_crossing_is_left_out(specs):
    run = {"crossing": "slow_cold", "bench": "vco", "netlist": "extracted bank",
           "values": [("band_high_fast_slow_passives", "slow_cold", 6.3, "GHz"),
                      ("startup", "slow_cold temp=-40", 1.6, "")]}
    rows = judge(run, specs)
    assert [row[2] for row in rows] == ["startup"]


def test_lowest_is_worst_under_a_minimum_in_both_orders(specs):
    low, high = (1.6, "a"), (2.1, "b")
    assert worst([low, high], specs["startup"]) == low
    assert worst([high, low], specs["startup"]) == low


def test_highest_is_worst_under_a_maximum_in_both_orders(specs):
    low, high = (-90.0, "a"), (-45.0, "b")
    assert worst([low, high], specs["spur"]) == high
    assert worst([high, low], specs["spur"]) == high


def test_furthest_from_the_middle_is_worst_in_a_window(specs):
    negative, positive = (-20.0, "a"), (10.0, "b")
    assert worst([negative, positive], specs["phase_error"]) == negative
    assert worst([positive, negative], specs["phase_error"]) == negative


def test_judged_rows_give_worst_and_status(tmp_path, specs):
    figures = values(tmp_path, "row,where,value,unit,netlist\n"
                               "startup,slow_cold temp=-40,2.5,,layout\n"
                               "startup,slow_cold temp=105,1.8,,layout\n"
                               "spur,slow_cold vctrl=0.6,-80,dBc,schematic\n")
    run = {"crossing": "slow_cold", "bench": "startup", "values": figures, "netlist": "extracted bank"}
    rows = {row[2]: row for row in judge(run, specs)}
    assert rows["startup"][4:9] == ("1.8", "", "slow_cold temp=105", "missed", "extracted bank")
    assert rows["spur"][4:8] == ("-80", "dBc", "slow_cold vctrl=0.6", "met")


def test_a_row_missing_from_the_limits_fails(specs):
    run = {"crossing": "slow_cold", "bench": "vco", "values": [("band_low", "slow_cold", 6.0, "GHz")],
           "netlist": "schematic bank"}
    with pytest.raises(ValueError, match="band_low"):
        judge(run, specs)


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\nstartup,slow_cold,2\n",
    "row,where,value,unit,netlist\nstartup,slow_cold,nan?,,layout\n",
    "row,where,value,unit,netlist\nstartup,slow_cold,2,,gds\n",
    "row,where,value,unit,netlist\n",
])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(ValueError):
        values(tmp_path, text)


@pytest.mark.parametrize("files, expected", [
    (["vco_bank.spice", "cp.schematic.spice"], "extracted bank"),
    (["vco_bank.schematic.spice"], "schematic bank"),
])
def test_bank_netlist_is_read_from_the_run(tmp_path, files, expected):
    (tmp_path / "netlists").mkdir()
    for name in files:
        (tmp_path / "netlists" / name).write_text("")
    assert bank_netlist(tmp_path) == expected


@pytest.mark.parametrize("files", [[], ["vco_bank.spice", "vco_bank.schematic.spice"]])
def test_no_or_two_bank_netlists_fail(tmp_path, files):
    (tmp_path / "netlists").mkdir()
    for name in files:
        (tmp_path / "netlists" / name).write_text("")
    with pytest.raises(ValueError, match="vco_bank"):
        bank_netlist(tmp_path)


def test_garbled_limits_and_corners_fail(tmp_path):
    path = tmp_path / "broken.toml"
    path.write_text("[[spec]]\nmin = 2\n")
    with pytest.raises(ValueError):
        limits([path])
    path.write_text("[[corner]]\nname = \"slow_cold\"\nvdd = 1.14\n")
    with pytest.raises(ValueError, match="lacks"):
        crossings(path)
    path.write_text("")
    with pytest.raises(ValueError):
        crossings(path)


def test_missing_and_failed_runs_are_listed(tmp_path, specs, monkeypatch):
    corners = tmp_path / "corners.toml"
    corners.write_text(CORNERS)
    monkeypatch.setattr("scripts.crossings.crossings", lambda path=corners: crossings(path))
    folder = tmp_path / "slow_cold"
    (folder / "startup/spec").mkdir(parents=True)
    (folder / "startup/netlists").mkdir()
    (folder / "startup/netlists/vco_bank.spice").write_text("")
    (folder / "startup/spec/values.csv").write_text("row,where,value,unit,netlist\nstartup,slow_cold,1.5,,layout\n")
    record = {"crossing": "slow_cold", "bench": "startup", "commit": "abc1234", "date": "d", "exit": 1, "cpu_s": 60}
    (folder / "startup.json").write_text(json.dumps(record))

    runs = collect(tmp_path)
    assert len(runs) == len(BENCHES)
    problems = {run["bench"]: run["problem"] for run in runs}
    assert problems["startup"] is None
    assert problems["outclk"] == "not finished"

    text = report(runs, specs, crossings(corners))
    assert "- slow_cold startup:" not in text
    assert text.startswith("<!-- generated by scripts/crossings.py")
    assert "- startup at slow_cold (startup): 1.5 at slow_cold, limit at least 2, missed" in text
    assert "- slow_cold outclk: not finished" in text
    assert "| slow_cold | startup | startup | at least 2 | 1.5 |  | slow_cold | missed | extracted bank |" in text


@pytest.mark.parametrize("exit_code, value, problem", [
    (0, 1.5, "signoff sim exited 0 although a row was missed"),
    (1, 2.5, "signoff sim exited 1 although every row was met"),
    (2, 2.5, "signoff sim exited 2 although every row was met"),
])
def test_an_exit_that_the_rows_do_not_explain_is_listed(tmp_path, specs, exit_code, value, problem):
    run = {"crossing": "slow_cold", "bench": "startup", "commit": "abc1234", "date": "d", "exit": exit_code,
           "cpu_s": 60, "values": [("startup", "slow_cold", value, "")], "netlist": "extracted bank",
           "problem": None}
    corners = tmp_path / "corners.toml"
    corners.write_text(CORNERS)
    assert f"- slow_cold startup: {problem}" in report([run], specs, crossings(corners))


def test_a_stopped_bench_gives_its_failure_line(tmp_path):
    point = tmp_path / "spec/outclk/slow_cold"
    point.mkdir(parents=True)
    (point / "command.log").write_text("start_swing_div1_v = 0.5\n"
                                       f"outclk {FAILED} output runs at 1/1.39 of the oscillator\n")
    (tmp_path / "spec/outclk/tt").mkdir()
    (tmp_path / "spec/outclk/tt/command.log").write_text("swing_div1_v = 0.8\n")
    assert bench_failures(tmp_path) == ["slow_cold: output runs at 1/1.39 of the oscillator"]
    assert bench_failures(tmp_path / "missing") == []
