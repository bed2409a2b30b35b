from pathlib import Path

import pytest

from model.sequence import NAMES, read_package, sequence_cycles, sequence_time

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "pll_ctrl_pkg.sv"


def test_case_file_reads_every_name():
    counts = read_package(CASE)
    assert list(counts) == list(NAMES)
    assert counts["START_WAIT_CYCLES"] == 10
    assert counts["WINDOW_CYCLES"] == 40
    assert counts["WATCHDOG_CYCLES"] == 8


def test_sequence_counts_of_the_case_file():
    counts = read_package(CASE)
    # 10 + 3 x 7 + 2 x (5 + 40), and one more search step for the recount
    assert sequence_cycles(counts, recount=False) == 121
    assert sequence_cycles(counts, recount=True) == 166
    assert sequence_cycles(counts, recount=False, window="WINDOW_CYCLES_LONG") == 161


def test_product_package_gives_the_planned_sequence():
    counts = read_package(ROOT / "rtl" / "pll_ctrl_pkg.sv")
    # 32 + 5 x 12 + 4 x (8 + 96) cycles at 97.5 MHz
    assert sequence_cycles(counts, recount=False) == 508
    assert sequence_time(counts, 97.5e6, recount=False) == pytest.approx(5.2103e-6, rel=1e-4)
    assert sequence_time(counts, 97.5e6, recount=True) == pytest.approx(6.2769e-6, rel=1e-4)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        read_package(tmp_path / "pll_ctrl_pkg.sv")


def test_a_missing_name_fails(tmp_path):
    text = CASE.read_text().replace("  localparam int WINDOW_CYCLES = 40;\n", "")
    path = tmp_path / "pkg.sv"
    path.write_text(text)
    with pytest.raises(ValueError, match="lacks WINDOW_CYCLES"):
        read_package(path)


@pytest.mark.parametrize("line", ["  localparam int WINDOW_CYCLES = 4O;", "  localparam WINDOW_CYCLES = 40;",
                                  "  localparam int WINDOW_CYCLES = 40"])
def test_a_garbled_line_fails(tmp_path, line):
    text = CASE.read_text().replace("  localparam int WINDOW_CYCLES = 40;", line)
    path = tmp_path / "pkg.sv"
    path.write_text(text)
    with pytest.raises(ValueError, match="not of the form"):
        read_package(path)


def test_other_parameters_of_the_package_are_left_alone(tmp_path):
    path = tmp_path / "pkg.sv"
    path.write_text(CASE.read_text().replace("endpackage", "  localparam logic [3:0] MID_CODE = 4'd8;\n"
                                                          "  localparam int COUNT_BITS = $clog2(WINDOW_CYCLES_LONG + 1);\nendpackage"))
    assert read_package(path)["WINDOW_CYCLES"] == 40


def test_a_name_given_twice_fails(tmp_path):
    path = tmp_path / "pkg.sv"
    path.write_text(CASE.read_text().replace("endpackage", "  localparam int AMP_STEPS = 9;\nendpackage"))
    with pytest.raises(ValueError, match="twice"):
        read_package(path)


def test_a_logic_clock_of_zero_fails():
    with pytest.raises(ValueError):
        sequence_time(read_package(CASE), 0.0, recount=False)
