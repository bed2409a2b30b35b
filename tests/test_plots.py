import numpy as np
import pytest

from scripts import plots


def test_tuning_table_reads_back(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text("band,0.3,0.6,0.9\n0,6.7,6.75,6.8\n1,6.6,6.65,6.7\n")
    voltages, rows = plots.read_tuning(path)
    np.testing.assert_allclose(voltages, [0.3, 0.6, 0.9])
    assert rows.shape == (2, 3)
    assert rows[1, 2] == pytest.approx(6.7)


@pytest.mark.parametrize("text", ["", "0.3,0.6\n1,2\n", "band,0.3,0.6\n0,6.7\n", "band,0.3\n0,nan\n"])
def test_a_garbled_tuning_table_raises(tmp_path, text):
    path = tmp_path / "tuning.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        plots.read_tuning(path)


def test_tuning_plot_is_written(tmp_path):
    source = tmp_path / "tuning.csv"
    source.write_text("band,0.3,0.6,0.9\n0,6.7,6.75,6.8\n1,6.6,6.65,6.7\n")
    target = tmp_path / "tuning.png"
    plots.plot_tuning(source, target)
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def write_lock_table(path, lag):
    time = np.arange(0, 30e-9, 5e-12)
    period = 5e-9
    reference = np.where((time % period) < period / 2, 1.2, 0.0)
    feedback = np.where(((time - lag) % period) < period / 2, 1.2, 0.0)
    vctrl = 0.6 + 0.01 * np.exp(-time / 10e-9)
    rows = np.column_stack([time, reference, feedback, vctrl])
    lines = ["time v(ref_in) v(xpll.fb) v(xpll.vctrl)"] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("lag", [40e-12, -65e-12])
def test_lock_trace_gives_the_feedback_lag(tmp_path, lag):
    path = tmp_path / "loop.txt"
    write_lock_table(path, lag)
    reference, errors, time, vctrl = plots.lock_trace(path, 1.2)
    assert reference.size == errors.size >= 4
    np.testing.assert_allclose(errors, lag, atol=6e-12)
    assert vctrl[0] == pytest.approx(0.61)


def test_lock_trace_without_feedback_raises(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("time v(ref_in) v(xpll.vctrl)\n0 0 0.6\n1e-9 1.2 0.6\n")
    with pytest.raises(Exception, match="v\\(xpll.fb\\)"):
        plots.lock_trace(path, 1.2)


def test_lock_plot_is_written(tmp_path):
    source = tmp_path / "loop.txt"
    write_lock_table(source, 40e-12)
    target = tmp_path / "lock.png"
    plots.plot_lock(source, target, 1.2)
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
