import os
from pathlib import Path

import numpy as np
import pytest

from scripts.spicerun import Session, SimulationError, bench_main, figure, read_table, run

CASE = Path(__file__).parent / "cases" / "wrdata_rc.txt"


def garbled(tmp_path, replace, by):
    text = CASE.read_text()
    assert replace in text
    path = tmp_path / "table.txt"
    path.write_text(text.replace(replace, by, 1))
    return path


# read_table

def test_the_rc_case_reads_by_name():
    table = read_table(CASE, ["v(out)", "I(V1)"])
    assert set(table) == {"time", "v(out)", "I(V1)"}
    assert table["time"].size == 15
    assert table["time"][0] == pytest.approx(9.768e-11)
    assert table["time"][-1] == pytest.approx(1.47e-10)

    # the source current is negative while it charges the capacitor
    assert table["I(V1)"][7] == pytest.approx(-1.0877187e-3)
    assert table["v(out)"][7] == pytest.approx(0.11228127)
    assert np.all(np.diff(table["time"]) > 0)


def test_a_missing_file_raises(tmp_path):
    with pytest.raises(SimulationError):
        read_table(tmp_path / "absent.txt", ["v(out)"])


def test_a_missing_column_raises():
    with pytest.raises(SimulationError, match="v\\(vtune\\)"):
        read_table(CASE, ["v(out)", "v(vtune)"])


@pytest.mark.parametrize("replace, by", [
    ("1.2420000e-10", "1.24200x0e-10"),
    ("2.5200000e-01", "2.5200000e-01 4.0"),
    ("5.3143730e-03 ", ""),
])
def test_a_garbled_line_raises(tmp_path, replace, by):
    with pytest.raises(SimulationError):
        read_table(garbled(tmp_path, replace, by), ["v(out)"])


@pytest.mark.parametrize("value", ["nan", "inf", "-nan"])
def test_a_value_that_is_not_finite_raises(tmp_path, value):
    with pytest.raises(SimulationError):
        read_table(garbled(tmp_path, "6.4193135e-02", value), ["v(out)"])


def test_a_table_without_rows_raises(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(CASE.read_text().splitlines()[0] + "\n")
    with pytest.raises(SimulationError):
        read_table(path, ["v(out)"])


# figure

def test_figure_prints_name_equals_value(capsys):
    figure("phase_margin_deg", 58.123456789)
    figure("power_mw", 0.5, digits=3)
    assert capsys.readouterr().out == "phase_margin_deg = 58.1235\npower_mw = 0.5\n"


@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf, None])
def test_figure_refuses_a_value_that_is_not_finite(capsys, value):
    with pytest.raises(SimulationError):
        figure("jitter_ps", value)
    assert capsys.readouterr().out == ""


def test_a_repeated_column_raises(tmp_path):
    path = tmp_path / "complex.txt"
    path.write_text("frequency v(out) v(out)\n1e6 0.5 -0.1\n2e6 0.4 -0.2\n")
    with pytest.raises(SimulationError, match="repeats"):
        read_table(path, ["v(out)"])


def test_a_single_row_is_read(tmp_path):
    path = tmp_path / "one.txt"
    path.write_text("time v(out)\n1e-9 0.6\n")
    assert read_table(path, ["v(out)"])["v(out)"][0] == pytest.approx(0.6)


def test_figure_refuses_a_word(capsys):
    with pytest.raises(SimulationError):
        figure("gain", "high")
    assert capsys.readouterr().out == ""


def test_bench_main_exits_non_zero_on_a_failed_simulation(capsys):
    def failing():
        raise SimulationError("no data")

    with pytest.raises(SystemExit) as stop:
        bench_main(failing, "vco")
    assert stop.value.code == 1
    assert "vco bench failed: no data" in capsys.readouterr().err


def test_bench_main_returns_quietly_when_the_bench_runs():
    bench_main(lambda: None, "vco")


# run

ABORTING_DECK = """
v1 a 0 pulse(0 1 1n 1f 1f 1n 2n)
r1 a b 1
c1 b 0 1p
.options trtol=1e-9 reltol=1e-12 abstol=1e-20 chgtol=1e-30
.tran 1n 4n 0 1n
.control
run
.endc
"""

QUITTING_DECK = """
r1 a 0 1k
v1 a 0 1
.control
op
quit 3
.endc
"""

CLEAN_DECK = """
r1 a 0 1k
v1 a 0 1
.control
op
print i(v1)
.endc
"""


@pytest.fixture
def signoff_folder(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def fake_ngspice(folder, monkeypatch, output, code):
    tools = folder / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{output}\nEND\nexit {code}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")


def test_a_clean_deck_returns_its_log(signoff_folder):
    output = run("clean", CLEAN_DECK)
    assert "i(v1) = -1" in output


def test_an_aborting_deck_raises_on_its_abort_line(signoff_folder):
    with pytest.raises(SimulationError, match="(?i)timestep too small|aborted"):
        run("abort", ABORTING_DECK)


def test_a_deck_that_exits_non_zero_raises(signoff_folder):
    with pytest.raises(SimulationError, match="exit code 3"):
        run("quit", QUITTING_DECK)


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 3.6e-31: cause unrecorded.",
    "run simulation(s) aborted",
    "Error: unknown subckt: xdiv tankp tankn clk_div2 ib_div vdd 0 div2_cml",
    "Fatal error: out of memory",
    "Unable to open input file missing.sp",
    "alterparm: no such command available in ngspice",
    "Error: undefined parameter vsup",
    "Too few parameters for subcircuit type \"pfd\" (instance: xxpfd)",
    "Could not find a valid modelname",
])
def test_every_fatal_line_raises_even_with_exit_code_0(signoff_folder, monkeypatch, line):
    fake_ngspice(signoff_folder, monkeypatch, f"Circuit: * deck\n{line}\nngspice-45 done", 0)
    with pytest.raises(SimulationError, match="ngspice failed"):
        run("fake", CLEAN_DECK)


def test_a_measured_error_figure_is_not_fatal(signoff_folder, monkeypatch):
    fake_ngspice(signoff_folder, monkeypatch, "error = 1.5e-03\nngspice-45 done", 0)
    assert "error = 1.5e-03" in run("fake", CLEAN_DECK)


def test_run_needs_the_header(signoff_folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(signoff_folder / "absent.spice"))
    with pytest.raises(SimulationError, match="does not exist"):
        run("clean", CLEAN_DECK)


# session

SESSION_DECK = """
v1 a 0 sin(0 1 1g 0 0 0)
r1 a n 1k
c1 n 0 1p
"""


def test_a_session_runs_each_try_on_the_loaded_deck(signoff_folder):
    with Session("rc", SESSION_DECK) as session:
        session.command("tran 10p 3n 0 10p")
        first = session.table("first.txt", ["v(n)"])
        session.command("alter @v1[sin] = [ 0 2 1g 0 0 0 ]", "tran 10p 3n 0 10p")
        second = session.table("second.txt", ["v(n)"])
    late = first["time"] > 2e-9
    assert np.ptp(second["v(n)"][late]) == pytest.approx(2 * np.ptp(first["v(n)"][late]), rel=1e-3)

    # a first-order lag of 1 ns at 1 GHz passes 1 / sqrt(1 + (2 pi)^2) of the sine
    assert np.ptp(first["v(n)"][late]) / 2 == pytest.approx(1 / np.sqrt(1 + (2 * np.pi) ** 2), rel=0.02)
    assert "alter @v1[sin]" in (signoff_folder / "rc.log").read_text()


def test_a_session_fails_on_a_fatal_line(signoff_folder):
    with Session("rc", SESSION_DECK) as session:
        with pytest.raises(SimulationError, match="ngspice failed on rc.sp"):
            session.command("alterparm x=1")


def test_a_session_fails_when_ngspice_stops(signoff_folder):
    session = Session("rc", SESSION_DECK)
    session.process.stdin.write("quit\n")
    session.process.stdin.flush()
    with pytest.raises(SimulationError, match="stopped"):
        session.command("tran 10p 1n")
    session.close()


def test_a_session_fails_on_a_missing_table(signoff_folder):
    with Session("rc", SESSION_DECK) as session:
        with pytest.raises(SimulationError):
            session.table("none.txt", ["v(n)"])


# initial conditions in a session

RC_PARTS = """
v1 a 0 1
r1 a n 1k
c1 n 0 1p
.subckt lag in out
r2 in out 1k
c2 out 0 1p
.ends lag
x1 n m lag
"""


@pytest.mark.parametrize("node", ["nx", "x1.out"])
def test_a_session_fails_on_an_initial_condition_for_a_missing_node(signoff_folder, node):
    # x1.out is the port's own net m, so that name does not exist either
    with pytest.raises(SimulationError, match=f"no node {node}"):
        Session("misnamed", f"{RC_PARTS}.ic v(n)=0.2 v({node})=0.5\n")
    assert "IC on non-existent node" in (signoff_folder / "misnamed.log").read_text()


def test_a_session_loads_a_deck_whose_initial_conditions_all_have_nodes(signoff_folder):
    with Session("named", f"{RC_PARTS}.ic v(n)=0.2 v(m)=0.5\n") as session:
        session.command("tran 1p 2p")
        table = session.table("start.txt", ["v(n)", "v(m)"])
    assert table["v(n)"][0] == pytest.approx(0.2)
    assert table["v(m)"][0] == pytest.approx(0.5)


def test_a_session_fails_on_the_warning_during_an_analysis(signoff_folder, monkeypatch):
    # ngspice 45 prints it as the deck loads and again on reset; a stand-in that prints it on a transient
    # covers a version that would wait for the analysis
    tools = signoff_folder / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text("#!/bin/sh\n"
                      "while read -r line; do\n"
                      "  case \"$line\" in\n"
                      "    tran*) echo 'Warning : IC on non-existent node - x1.nx, ignored' ;;\n"
                      "    echo*) echo \"${line#echo }\" ;;\n"
                      "    quit) exit 0 ;;\n"
                      "  esac\n"
                      "done\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    with Session("late", RC_PARTS) as session:
        session.command("op")
        with pytest.raises(SimulationError, match="no node x1.nx"):
            session.command("tran 1p 2p")
