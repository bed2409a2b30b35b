import numpy as np
import pytest

import jitter_bench
import model_bench
import oscillator
import spicerun

PUMP_UP = {0.3: 100e-6, 0.45: 104e-6, 0.6: 109e-6, 0.75: 111e-6, 0.9: 112e-6}
PUMP_DOWN = {0.3: 112e-6, 0.45: 108e-6, 0.6: 104e-6, 0.75: 101e-6, 0.9: 97e-6}
VARACTOR_F = {0.3: 420e-15, 0.6: 310e-15, 0.9: 240e-15}
FILTER = (16e3, 33.5e-12, 0.85e-12, 8.7e3, 0.5e-12)
DELAY_S = 320e-12


def tank(band, vtune):
    """A bank whose frequency falls 0.7 % a code and bends over the window, 6.4 GHz near band 2 at mid window."""
    return 6.52e9 * (1 - 0.007) ** band * (1 + 0.025 * (vtune - 0.6) - 0.02 * (vtune - 0.6) ** 2 - 0.009)


class FakeBlocks:
    """Stand-ins for the block runs, recording what each was asked."""

    def __init__(self, monkeypatch):
        self.points, self.pump_points, self.varactor_points = [], [], []
        monkeypatch.setattr(spicerun, "corner", lambda: {"corner": "slow", "vdd": 1.14, "temp": 105.0})
        monkeypatch.setattr(oscillator, "run_points", self.run_points)
        monkeypatch.setattr(model_bench, "pump_currents", self.pump_currents)
        monkeypatch.setattr(model_bench, "detector", lambda vdd: (280e-12, DELAY_S))
        monkeypatch.setattr(model_bench, "filter_values", lambda: FILTER)
        monkeypatch.setattr(model_bench, "varactor_table", self.varactor_table)

    def run_points(self, points, tag="osc", klu=False, **_):
        self.points += list(points)
        return [(tank(band, vtune), 0.6) for band, vtune in points]

    def pump_currents(self, vdd, points=model_bench.PUMP_POINTS_V):
        self.pump_points.append(tuple(points))
        return (np.array(points), np.array([PUMP_UP[point] for point in points]),
                np.array([PUMP_DOWN[point] for point in points]))

    def varactor_table(self, band, vdd, points=model_bench.VARACTOR_POINTS_V):
        self.varactor_points.append((band, tuple(points)))
        return tuple(VARACTOR_F[point] for point in points)


def model_bench_loop(fake):
    """The model bench's nominal loop from the same stand-ins, over its whole grids."""
    curves, profile, swings, check = model_bench.tuning_curves(*model_bench.holding_bands())
    pump_v, up_a, down_a = fake.pump_currents(1.14)
    blocks = model_bench.Blocks(curves=curves, profile=profile, profile_swings=swings, shape_check_pct=check,
                                pump_v=pump_v, up_a=up_a, down_a=down_a, overlap_s=280e-12, detector_delay_s=DELAY_S,
                                filter=FILTER, band_step=model_bench.band_step(curves),
                                varactor_v=model_bench.VARACTOR_POINTS_V,
                                varactor_f=fake.varactor_table(profile, 1.14))
    return model_bench.nominal_loop(blocks)


def test_the_loop_is_the_model_bench_nominal_loop_from_fewer_runs(monkeypatch):
    fake = FakeBlocks(monkeypatch)
    band, vtune, loop, blocks = jitter_bench.measure_loop()
    jitter_points = list(fake.points)
    assert fake.pump_points == [model_bench.neighbours(model_bench.PUMP_POINTS_V, vtune)]
    assert fake.varactor_points == [(band, model_bench.neighbours(model_bench.VARACTOR_POINTS_V, vtune))]

    fake.points = []
    model_band, model_vtune, model_loop = model_bench_loop(fake)
    assert (band, vtune) == (model_band, pytest.approx(model_vtune))
    for name in ("icp", "kvco", "n", "f_ref", "r1", "c1", "c2", "r3", "c3", "delay"):
        assert getattr(loop, name) == pytest.approx(getattr(model_loop, name), rel=1e-12), name
    assert len(set(jitter_points)) == len(jitter_points) < len(fake.points)


def test_the_loop_carries_the_pump_varactor_and_delay_at_its_own_voltage(monkeypatch):
    FakeBlocks(monkeypatch)
    band, vtune, loop, blocks = jitter_bench.measure_loop()
    low, high = model_bench.neighbours(model_bench.VARACTOR_POINTS_V, vtune)
    share = (vtune - low) / (high - low)
    assert loop.c3 == pytest.approx(FILTER[4] + VARACTOR_F[low] + share * (VARACTOR_F[high] - VARACTOR_F[low]))
    assert loop.delay == pytest.approx(0.5 * 32 / 6.4e9 + DELAY_S)
    assert 100e-6 < loop.icp < 112e-6
    assert tank(band, vtune) == pytest.approx(6.4e9, rel=2e-3)


def test_no_band_at_6_4_ghz_fails(monkeypatch):
    fake = FakeBlocks(monkeypatch)
    monkeypatch.setattr(oscillator, "run_points", lambda points, **_: [(7e9 - 10e6 * band, 0.6) for band, _ in points])
    with pytest.raises(spicerun.SimulationError, match="no band holds"):
        jitter_bench.measure_loop()
    assert fake.pump_points == []


def test_the_bench_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(spicerun.SimulationError):
        jitter_bench.measure_loop()
