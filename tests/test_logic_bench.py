import subprocess
from pathlib import Path

import pytest

import spicerun
from scripts import logic_bench

CASES = Path(__file__).resolve().parent / "cases"
KNOWN = (CASES / "logic_bench.log").read_text()


# parsing

def test_a_known_log():
    log = logic_bench.parse(KNOWN)
    assert log.cases == {"reset_release": False, "window_96": True, "end_code_0": False, "divider_writes": True}
    assert log.failures == 2
    assert log.checks[1] == ("end_code_0", "search ended on code 1")
    assert log.figures == {"reset_unknowns": 3, "startup_cycles": 32, "search_cycles": 416}


@pytest.mark.parametrize("text", [
    "",
    KNOWN.replace("logic: end cases=4 failures=2\n", ""),
    KNOWN.replace("cases=4", "cases=3"),
    KNOWN.replace("failures=2", "failures=1"),
    KNOWN.replace("case end_code_0 fail", "case end_code_0 pass"),
    KNOWN.replace("case divider_writes pass", "case window_96 pass"),
    KNOWN.replace("search_cycles = 416", "startup_cycles = 416"),
    KNOWN.replace("= 416", "= 4.16e2"),
    KNOWN.replace("case window_96 pass", "case window_96 passed"),
    KNOWN + "logic: case late pass\n",
    "FATAL: tb/pll_ctrl_tb.sv:300: stopped\n" + KNOWN,
    KNOWN.replace("logic: case divider_writes pass\n", "logic: case divider_writes pass\nVCD info: dumping\n"),
], ids=["empty", "no end", "case count", "failure count", "failed check in a passed case", "repeated case",
        "repeated figure", "figure not an integer", "garbled verdict", "line after the end", "foreign line",
        "simulator line"])
def test_a_garbled_log_fails(text):
    with pytest.raises(ValueError):
        logic_bench.parse(text)


# report

def test_the_report_prints_counts_and_verdicts(capsys):
    logic_bench.report(logic_bench.parse(KNOWN))
    out, err = capsys.readouterr()
    assert out.splitlines() == ["failures = 2", "cases = 4", "reset_unknowns = 3", "startup_cycles = 32",
                                "search_cycles = 416"]
    assert "end_code_0: fail" in err and "window_96: pass" in err
    assert "end_code_0: search ended on code 1" in err


def test_a_log_without_reset_unknowns_fails():
    with pytest.raises(ValueError):
        logic_bench.report(logic_bench.parse(KNOWN.replace("logic: figure reset_unknowns = 3\n", "")))


def test_a_bench_without_cases_fails():
    with pytest.raises(ValueError):
        logic_bench.report(logic_bench.parse("logic: figure reset_unknowns = 0\nlogic: end cases=0 failures=0\n"))


# tools and runs

def test_a_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spicerun.SimulationError):
        logic_bench.tool("iverilog")
    with pytest.raises(spicerun.SimulationError):
        logic_bench.simulate(logic_bench.BENCH_TOP, tmp_path)


def test_a_missing_package_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic_bench, "PACKAGE", tmp_path / "pll_ctrl_pkg.sv")
    with pytest.raises(spicerun.SimulationError):
        logic_bench.sources()


def test_the_package_comes_first():
    files = logic_bench.sources()
    assert files[0] == logic_bench.PACKAGE
    assert {path.parent.name for path in files} == {"rtl", "tb"}


@pytest.mark.parametrize("failing_step", [0, 1], ids=["compile", "run"])
def test_a_failed_step_fails(monkeypatch, tmp_path, failing_step):
    calls = []

    def fake_run(command, **options):
        calls.append(command)
        code = 1 if len(calls) - 1 == failing_step else 0
        return subprocess.CompletedProcess(command, code, stdout=KNOWN, stderr="error")

    monkeypatch.setattr(logic_bench, "tool", lambda name: name)
    monkeypatch.setattr(subprocess, "run", fake_run)
    with pytest.raises(spicerun.SimulationError):
        logic_bench.simulate(logic_bench.BENCH_TOP, tmp_path)
    assert len(calls) == failing_step + 1


def test_a_bench_failure_exits_non_zero(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SystemExit) as stopped:
        spicerun.bench_main(logic_bench.main, "logic")
    assert stopped.value.code != 0
