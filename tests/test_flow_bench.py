import os
import shutil
from pathlib import Path

import pytest

import spicerun
from scripts import flow_bench

CASES = Path(__file__).resolve().parent / "cases" / "flow"
SLOW = (CASES / "final_slow.log").read_text()
FAST = (CASES / "final_fast.log").read_text()
TYPICAL = (CASES / "final_typ.log").read_text()


def flow_folder(where, replace=None):
    """A finished flow's folder laid out from the cases, with REPLACE mapping a file name to new text or None."""
    logs = where / "logs" / "ihp-sg13g2" / "pll_ctrl" / "base"
    logs.mkdir(parents=True)
    for path in CASES.iterdir():
        target = (where if path.suffix == ".log" else logs) / path.name
        shutil.copy(path, target)
    for name, text in (replace or {}).items():
        target = (where if name.endswith(".log") else logs) / name
        if text is None:
            target.unlink()
        else:
            target.write_text(text)
    return where


# one corner's report

def test_a_known_corner_report():
    values = flow_bench.checks(SLOW, "slow")
    assert values["setup_slack_ns"] == pytest.approx(6.36893, abs=1e-4)
    assert values["hold_slack_ns"] == pytest.approx(0.25964, abs=1e-4)
    assert (values["max_slew"], values["max_capacitance"], values["max_fanout"]) == (4, 0, 1)


def test_the_typical_report_states_its_activity():
    activity = flow_bench.checks(TYPICAL, "typ")["activity"]
    assert activity == pytest.approx({"clk_logic": 100.0, "fb_half": 105.263158, "inputs": 0.1})


@pytest.mark.parametrize("text", [
    "",
    SLOW.replace("check corner = slow", "check corner = fast"),
    SLOW.replace("check hold_slack_ns = 0.2596372079710907\n", ""),
    SLOW.replace("check max_fanout = 1\n", ""),
    SLOW.replace("= 6.368930008096857", "= INF"),
    SLOW.replace("= 6.368930008096857", "= nan"),
    SLOW.replace("= 6.368930008096857", "= six"),
    SLOW + "check max_slew = 0\n",
], ids=["empty", "other corner", "no hold", "no fanout", "infinite slack", "nan slack", "garbled slack",
        "count twice"])
def test_a_garbled_corner_report_fails(text):
    with pytest.raises(ValueError):
        flow_bench.checks(text, "slow")


# worst over corners

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_the_worst_corner_is_picked_in_either_order(order):
    reports = {"slow": flow_bench.checks(SLOW, "slow"), "fast": flow_bench.checks(FAST, "fast")}
    worst = flow_bench.worst({corner: reports[corner] for corner in order})
    assert worst["setup_slack_ns"] == pytest.approx(6.36893, abs=1e-4)
    assert worst["hold_slack_ns"] == pytest.approx(0.10921, abs=1e-4)
    assert (worst["max_slew"], worst["max_capacitance"], worst["max_fanout"]) == (4, 5, 1)


def test_a_negative_slack_is_the_worst():
    fast = flow_bench.checks(FAST.replace("= 0.10920581414932655", "= -0.25"), "fast")
    worst = flow_bench.worst({"slow": flow_bench.checks(SLOW, "slow"), "fast": fast})
    assert worst["hold_slack_ns"] == -0.25


def test_no_corner_fails():
    with pytest.raises(ValueError):
        flow_bench.worst({})


# power

def test_a_known_power_report():
    assert flow_bench.total_power_w(TYPICAL) == pytest.approx(1.9378e-3)


@pytest.mark.parametrize("text", [
    TYPICAL.replace("Total ", "Sum   "),
    TYPICAL + TYPICAL[TYPICAL.index("Total"):],
    TYPICAL.replace("1.9378e-03 100.0%", "3.8756e-03 100.0%"),
    TYPICAL.replace("1.9378e-03 100.0%", "1.9378e-O3 100.0%"),
], ids=["no total", "two totals", "total does not add up", "garbled total"])
def test_a_garbled_power_report_fails(text):
    with pytest.raises(ValueError):
        flow_bench.total_power_w(text)


# a finished flow folder

def test_a_known_flow_folder(tmp_path):
    figures = flow_bench.collect(flow_folder(tmp_path))
    assert list(figures)[:3] == ["setup_slack_ns", "hold_slack_ns", "violations"]
    assert figures["setup_slack_ns"] == pytest.approx(6.36893, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(0.10921, abs=1e-4)
    assert {name: figures[f"violations_{name}"] for name in
            ("drc", "antenna", "placement", "max_slew", "max_capacitance", "max_fanout")} == {
        "drc": 3, "antenna": 1, "placement": 2, "max_slew": 4, "max_capacitance": 5, "max_fanout": 1}
    assert figures["violations"] == 16
    assert figures["power_mw"] == pytest.approx(1.9378)
    assert figures["power_clock_clk_logic_mhz"] == pytest.approx(100.0)
    assert figures["power_activity_inputs"] == pytest.approx(0.1)
    assert figures["area_um2"] == pytest.approx(18592.2)
    assert figures["core_area_um2"] == pytest.approx(48513.4)
    assert figures["cells"] == 1121


@pytest.mark.parametrize("replace", [
    {"final_fast.log": None},
    {"final_typ.log": None},
    {"5_2_route.json": None},
    {"3_5_place_dp.json": "{\"detailedplace__design__violations\": "},
    {"5_2_route.json": "{\"detailedroute__route__drc_errors\": 0}"},
    {"6_report.json": "{\"finish__design__core__area\": 48513.4, \"finish__design__instance__count__stdcell\": 1121,"
                      " \"finish__design__instance__area__stdcell\": \"N/A\"}"},
    {"final_typ.log": TYPICAL.replace("check activity inputs = 0.1\n", "")},
    {"final_typ.log": TYPICAL[:TYPICAL.index("Group")]},
], ids=["no fast report", "no typical report", "no route metrics", "cut metrics", "no antenna count",
        "area not a number", "no input activity", "no power report"])
def test_a_missing_or_garbled_flow_output_fails(tmp_path, replace):
    with pytest.raises(ValueError):
        flow_bench.collect(flow_folder(tmp_path, replace))


# the flow run itself

def test_a_failed_flow_fails(tmp_path, monkeypatch):
    script = tmp_path / "run.sh"
    script.write_text("echo stopped in floorplan\nexit 3\n")
    monkeypatch.setattr(flow_bench, "FLOW_SCRIPT", script)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(spicerun.SimulationError, match="exit code 3"):
        flow_bench.run_flow(tmp_path / "flow")


def test_a_hung_flow_times_out(tmp_path, monkeypatch):
    script = tmp_path / "run.sh"
    script.write_text("sleep 30 &\nwait\n")
    monkeypatch.setattr(flow_bench, "FLOW_SCRIPT", script)
    monkeypatch.setattr(flow_bench, "TIMEOUT_S", 0.5)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(spicerun.SimulationError, match="did not finish"):
        flow_bench.run_flow(tmp_path / "flow")


def test_a_missing_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(spicerun.SimulationError):
        flow_bench.run_flow(tmp_path / "flow")


def test_a_flow_that_writes_nothing_fails(tmp_path, monkeypatch):
    script = tmp_path / "run.sh"
    script.write_text("mkdir -p \"$1\"\n")
    monkeypatch.setattr(flow_bench, "FLOW_SCRIPT", script)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(ValueError):
        flow_bench.run(tmp_path)
