import pytest

from scripts.cpu_report import by_group, main, table


def write(top, path, text):
    log = top / path / "command.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)


@pytest.fixture
def report(tmp_path):
    write(tmp_path, "spec/vco/tt", "band_low_ghz = 5.8\nbench_cpu_s = 900.0\n")
    write(tmp_path, "spec/vco/slow", "bench_cpu_s = 660.5\n")
    write(tmp_path, "spec/pfdcp/tt_vctrl_0.3", "phase_error_ps = 1\nbench_cpu_s = 70\n")
    write(tmp_path, "spec/pfdcp/tt_vctrl_0.3_sample_1", "bench_cpu_s = 12\n")
    write(tmp_path, "spec/pfdcp/tt_vctrl_0.9_sample_20", "bench_cpu_s = 18\n")
    write(tmp_path, "spec/logic/tt", "failures = 0\nbench_cpu_s = 30\n")
    write(tmp_path, "spec/jitter/slow", "jitter_ps = 1\nbench_cpu_s = 470\n")
    write(tmp_path, "faults/filter_c2/run/spec/model/slow", "bench_cpu_s = 300\n")
    write(tmp_path, "faults/replica_off/run/spec/pfdcp/tt_vctrl_0.3", "bench_cpu_s = 130\n")
    return tmp_path


def test_runs_add_up_by_bench_samples_and_fault(report):
    groups = by_group(report)
    assert groups == {
        "vco": (2, 1560.5),
        "pfdcp": (1, 70.0),
        "pfdcp samples": (2, 30.0),
        "logic": (1, 30.0),
        "jitter": (1, 470.0),
        "fault filter_c2": (1, 300.0),
        "fault replica_off": (1, 130.0),
    }


def row(lines, name):
    return next(line for line in lines if line.startswith(name + " "))


def test_a_bench_over_its_allocation_is_marked_and_one_under_is_not(report):
    lines = table(by_group(report))
    # vco has 26 minutes, and 1560.5 s is just over; jitter has 8, and 470 s is just under
    assert row(lines, "vco").split()[-2:] == ["26", "over"]
    assert row(lines, "jitter").split()[-1] == "8"
    assert row(lines, "pfdcp").split()[-1] == "12"
    assert row(lines, "pfdcp samples").split()[-1] == "12"


def test_the_model_fault_has_its_own_allocation_and_every_other_fault_two_minutes(report):
    lines = table(by_group(report))
    assert row(lines, "fault filter_c2").split()[-1] == "15"
    assert row(lines, "fault replica_off").split()[-2:] == ["2", "over"]


@pytest.mark.parametrize("vco_s, jitter_s, over", [(1560.5, 470, ["vco"]), (1559.5, 481, ["jitter"])])
def test_the_over_mark_follows_each_bench_in_either_order(tmp_path, vco_s, jitter_s, over):
    write(tmp_path, "spec/vco/tt", f"bench_cpu_s = {vco_s}\n")
    write(tmp_path, "spec/jitter/slow", f"bench_cpu_s = {jitter_s}\n")
    lines = table(by_group(tmp_path))
    assert [name for name in ("vco", "jitter") if row(lines, name).endswith("over")] == over


def test_the_shared_line_and_the_totals(report):
    lines = table(by_group(report))
    shared = row(lines, "shared")
    spec = row(lines, "spec check")
    total = row(lines, "all benches")
    # the logic bench alone shares the 5 minutes here
    assert float(shared.split()[1]) == pytest.approx(0.5)
    assert shared.split()[2] == "5"
    assert float(spec.split()[2]) == pytest.approx(2160.5 / 60, abs=0.05)
    assert spec.split()[3] == "150"
    assert float(total.split()[2]) == pytest.approx(2590.5 / 60, abs=0.05)


@pytest.mark.parametrize("text", ["band_low_ghz = 5.8\n", "bench_cpu_s = 1\nbench_cpu_s = 2\n",
                                  "bench_cpu_s = fast\n", "bench_cpu_s = nan\n", "bench_cpu_s = -3\n"])
def test_a_run_without_one_readable_figure_fails(report, text, capsys):
    write(report, "spec/outclk/fast", text)
    with pytest.raises(ValueError):
        by_group(report)
    assert main([str(report)]) == 1
    assert "cpu report failed" in capsys.readouterr().err


def test_an_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        by_group(tmp_path)
    assert main([str(tmp_path / "absent")]) == 1
    assert main([]) == 2
