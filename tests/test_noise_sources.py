import os

import numpy as np
import pytest

import noise_sources
import spicerun
from model import noise
from model.loop import Loop

CARRIER = 6.4e9
PERIOD = 1 / CARRIER


def carrier_wave(phase, cycles=128, points=50, amplitude=0.6):
    t = np.arange(cycles * points) * PERIOD / points
    return t, amplitude * np.sin(2 * np.pi * CARRIER * t + phase(t))


# phase fit

def test_a_phase_modulation_of_set_sidebands_reads_back():
    # index 4 mrad on 0.6 V puts 1.2 mV in each sideband
    offset, index = 150e6, 4e-3
    t, v = carrier_wave(lambda t: index * np.sin(2 * np.pi * offset * t))
    fit = noise_sources.phase_fit(t, v, 0.5e-9, t[-1], {"upper": (CARRIER + offset, +1)}, [])
    found_offset, phase = fit.tones["upper"]
    assert found_offset == pytest.approx(offset, rel=1e-3)
    assert abs(phase) == pytest.approx(index, rel=0.03)
    assert noise.sideband_transimpedance(phase, 1.0, fit.amplitude_v) == pytest.approx(1.2e-3, rel=0.03)
    assert fit.carrier_hz == pytest.approx(CARRIER, rel=1e-6)


def test_a_lone_upper_sideband_is_half_phase_modulation():
    # v = A cos(wt) + s cos((w + d) t) moves the phase by s / A
    offset, sideband = 200e6, 1.2e-3
    t = np.arange(128 * 50) * PERIOD / 50
    v = 0.6 * np.cos(2 * np.pi * CARRIER * t) + sideband * np.cos(2 * np.pi * (CARRIER + offset) * t)
    fit = noise_sources.phase_fit(t, v, 0.5e-9, t[-1], {"upper": (CARRIER + offset, +1)}, [])
    assert abs(fit.tones["upper"][1]) == pytest.approx(sideband / 0.6, rel=0.03)


def test_tones_on_both_sides_and_at_the_offset_are_told_apart():
    tones = {"upper": (CARRIER + 100e6, +1), "lower": (CARRIER - 150e6, -1), "low": (200e6, 0)}
    sizes = {"upper": 3e-3, "lower": 1e-3, "low": 2e-3}

    def phase(t):
        return sum(sizes[name] * np.cos(2 * np.pi * abs(frequency - CARRIER if side else frequency) * t)
                   for name, (frequency, side) in tones.items())

    t, v = carrier_wave(phase)
    fit = noise_sources.phase_fit(t, v, 0.5e-9, t[-1], tones, [])
    for name, size in sizes.items():
        assert abs(fit.tones[name][1]) == pytest.approx(size, rel=0.03), name


def test_an_advance_reads_as_a_positive_step_and_a_delay_as_negative():
    kick = 10e-9
    for step in (+5e-3, -5e-3):
        t, v = carrier_wave(lambda t: step * (t > kick))
        fit = noise_sources.phase_fit(t, v, 0.5e-9, t[-1], {}, [kick])
        assert fit.kick_steps[0] == pytest.approx(step, rel=0.02)


def test_kick_phase_is_taken_from_the_rising_edge():
    # the sine crosses zero upward at whole periods; a kick a quarter period later sits at pi / 2
    kick = 64.25 * PERIOD
    t, v = carrier_wave(lambda t: 1e-3 * (t > kick))
    fit = noise_sources.phase_fit(t, v, 0.5e-9, t[-1], {}, [kick])
    assert fit.kick_phases[0] == pytest.approx(np.pi / 2, abs=0.02)

    # with the tank's sides swapped the same kick sits half a cycle later
    swapped = noise_sources.phase_fit(t, -v, 0.5e-9, t[-1], {}, [kick])
    assert swapped.kick_phases[0] == pytest.approx(3 * np.pi / 2, abs=0.02)


def test_too_short_a_record_fails():
    t, v = carrier_wave(lambda t: 0 * t, cycles=8)
    with pytest.raises(ValueError):
        noise_sources.phase_fit(t, v, 0.0, t[-1], {}, [])


def test_a_tone_on_the_carrier_fails():
    t, v = carrier_wave(lambda t: 0 * t)
    with pytest.raises(ValueError):
        noise_sources.phase_fit(t, v, 0.5e-9, t[-1], {"on": (CARRIER, +1)}, [])


def test_cycle_points_start_at_a_rising_crossing():
    t, v = carrier_wave(lambda t: 0 * t)
    edges = np.arange(1, 128) * PERIOD
    points = noise_sources.cycle_points(t, v, {"v": v}, edges, 20.5 * PERIOD, count=4)
    np.testing.assert_allclose(points["v"], [0, 0.6, 0, -0.6], atol=2e-3)


# netlist reading

NETLIST = """* cells
.subckt vco tankp tankn ctap vss
xm1 vdd tankp sp vss sg13_lv_nmos w=360u l=0.13u ng=36
xc1 tankp sp cap_cmim w=17u l=17u
.ends vco
.subckt other a b
xm1 a b a b sg13_lv_pmos w=1u l=1u
.ends other
"""


def test_a_device_is_read_from_its_own_subcircuit():
    nodes, model = noise_sources.subckt_device(NETLIST, "vco", "xm1")
    assert nodes == ["vdd", "tankp", "sp", "vss"]
    assert model == "sg13_lv_nmos w=360u l=0.13u ng=36"


def test_a_missing_device_or_subcircuit_fails():
    with pytest.raises(ValueError):
        noise_sources.subckt_device(NETLIST, "vco", "xm9")
    with pytest.raises(ValueError):
        noise_sources.subckt_nets(NETLIST, "nokit_cell")


def test_nets_of_a_subcircuit():
    ports, nets = noise_sources.subckt_nets(NETLIST, "vco")
    assert ports == ["tankp", "tankn", "ctap", "vss"]
    assert nets == ["tankp", "tankn", "ctap", "vss", "vdd", "sp"]
    assert noise_sources.subckt_nets(NETLIST, "other") == (["a", "b"], ["a", "b"])


OSCILLATOR = """* cells
.subckt vco tankp tankn ctap vss
xm1 vdd tankp sp vss sg13_lv_nmos w=360u l=0.13u ng=36
""" + "".join(f"xt{bit}p sp g4 vss vss sg13_lv_nmos w={2 ** bit}u l=0.5u\n" for bit in range(5)) + """.ends vco
"""


def test_device_noise_keeps_the_fixtures_apart_from_the_oscillator():
    points = {"gate": np.array([0.9, 1.0]), "source": np.array([0.3, 0.35])}
    (fixture_name, fixtures, fixture_runs), (tank_name, tank, tank_runs) = noise_sources.device_noise_decks(
        OSCILLATOR, 1.2, points, 0.55, 0.4, 3, 0.6)
    assert fixture_name != tank_name
    assert (fixture_runs, tank_runs) == (4, 2)
    assert "xvco" not in fixtures and "xcore cored coreg cores 0 sg13_lv_nmos w=360u" in fixtures
    assert "xtail4 tails tailg 0 0 sg13_lv_nmos w=16u l=0.5u" in fixtures
    assert fixtures.index("echo tail_unit_current") < fixtures.index("noise v(cores) icores")
    assert [f"noise_{index}.txt" in fixtures for index in range(6)] == [True] * 4 + [False] * 2
    assert "xvco " in tank and "xcore" not in tank and ".save" not in tank
    assert [f"noise_{index}.txt" in tank for index in range(6)] == [False] * 4 + [True] * 2
    assert tank.index("noise v(tankp,tankn) itank") < tank.index("alter vtail0 dc=1.2") < tank.index(
        "noise v(xvco.g4) itank")
    assert "alter vband2 dc=1.2" in tank and "alter vband3 dc=0" in tank


def test_device_noise_needs_the_core_and_tail_devices():
    points = {"gate": np.array([0.9]), "source": np.array([0.3])}
    with pytest.raises(ValueError):
        noise_sources.device_noise_decks(OSCILLATOR.replace("xt4p", "xt9p"), 1.2, points, 0.55, 0.4, 3, 0.6)
    with pytest.raises(ValueError, match="connected as"):
        noise_sources.device_noise_decks(OSCILLATOR.replace("xm1 vdd tankp", "xm1 vdd tankn"), 1.2, points,
                                         0.55, 0.4, 3, 0.6)


# noise files

def write_noise(folder, index, rows):
    lines = [" frequency inoise_spectrum onoise_spectrum"] + [" ".join(f"{x:.6e}" for x in row) for row in rows]
    (folder / f"noise_{index}.txt").write_text("\n".join(lines) + "\n")


def test_noise_files_are_read_as_squared_densities(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_noise(tmp_path, 0, [(1e3, 2e-12, 4e-9), (1e9, 1e-12, 2e-9)])
    [(frequency, current, output)] = noise_sources.read_noise(1, "test")
    np.testing.assert_allclose(frequency, [1e3, 1e9])
    np.testing.assert_allclose(current, [4e-24, 1e-24])
    np.testing.assert_allclose(output, [16e-18, 4e-18])


def test_a_missing_or_garbled_noise_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spicerun.SimulationError):
        noise_sources.read_noise(1, "test")
    (tmp_path / "noise_0.txt").write_text(" frequency inoise_spectrum onoise_spectrum\n 1e3 nan? 2\n")
    with pytest.raises(spicerun.SimulationError):
        noise_sources.read_noise(1, "test")
    write_noise(tmp_path, 0, [(1e3, 0.0, 1e-9)])
    with pytest.raises(spicerun.SimulationError):
        noise_sources.read_noise(1, "test")


# switching points

def ramp(t, start, slope, low=0.0, high=1.2):
    return np.clip(low + slope * (t - start), low, high) if slope > 0 else np.clip(high + slope * (t - start), low, high)


def test_path_crossings_follow_the_edge_back_through_the_chain(monkeypatch):
    monkeypatch.setattr(noise_sources, "EDGE_BLOCKS", {"xa": ("cell", "in out vdd 0")})
    t = np.linspace(0, 1e-9, 10001)
    waves = {
        "xa.mid": ramp(t, 0.30e-9, -24e9),
        "out": ramp(t, 0.35e-9, +12e9),
    }
    found = noise_sources.path_crossings(t, waves, [("xa", "cell", ["mid", "out"])])
    assert [net for net, *_ in found] == ["xa.mid", "out"]
    assert found[0][1] == pytest.approx(0.325e-9, abs=1e-13)
    assert found[1][1] == pytest.approx(0.40e-9, abs=1e-13)
    assert found[0][2] == pytest.approx(-24e9, rel=1e-3)
    assert found[1][2] == pytest.approx(12e9, rel=1e-3)


def test_a_net_that_never_switches_fails(monkeypatch):
    monkeypatch.setattr(noise_sources, "EDGE_BLOCKS", {"xa": ("cell", "in out vdd 0")})
    t = np.linspace(0, 1e-9, 101)
    waves = {"xa.mid": np.full(t.size, 0.6), "out": ramp(t, 0.35e-9, 12e9)}
    with pytest.raises(ValueError):
        noise_sources.path_crossings(t, waves, [("xa", "cell", ["mid", "out"])])


def test_stage_jitter_of_a_known_node():
    # 10 fF, white 1e-23 A^2/Hz, 1.2 V swing at 12 V/ns: 50 ps to mid swing
    capacitance, white, slope, swing = 10e-15, 1e-23, 12e9, 1.2
    frequency = np.array([1e8, 1e9, 1e10])
    output = white / (2 * np.pi * frequency * capacitance) ** 2
    expected = np.sqrt(white * 50e-12 / 2) / (capacitance * slope)
    found = noise_sources.stage_jitter(frequency, np.full(3, white), output, -slope, swing)
    assert found == pytest.approx(expected, rel=1e-6)


def test_pulse_widths_of_a_known_train():
    t = np.linspace(0, 20e-9, 20001)
    v = 1.2 * ((t % 5e-9) < 0.6e-9)
    widths = noise_sources.pulse_widths(t, v, 1e-9)
    np.testing.assert_allclose(widths, 0.6e-9, atol=2e-12)
    with pytest.raises(ValueError):
        noise_sources.pulse_widths(t, v, 19.5e-9)


# oscillator arithmetic

def test_tone_gain_is_phase_per_injected_current_times_offset():
    offset, index, amplitude = 150e6, 4e-3, 5e-6
    t, v = carrier_wave(lambda t: index * np.sin(2 * np.pi * offset * t))
    fit = noise_sources.phase_fit(t, v, 0.5e-9, t[-1], {"upper": (CARRIER + offset, +1)}, [])
    gains = noise_sources.tone_gains(fit, [("upper", "source", +1, offset, amplitude)])
    assert gains["upper"] == pytest.approx(index / amplitude * offset, rel=0.03)


def test_tones_are_injected_at_their_own_amplitude():
    lines = noise_sources.tone_sources([("low", "source", 0, 200e6, 5e-6), ("upper", "tank", +1, 250e6, 2e-6)])
    assert lines == [f"ilow 0 {noise_sources.SOURCE_NODE} sin(0 5.000000e-06 2.000000e+08)",
                     "iupper tankn tankp sin(0 2.000000e-06 6.650000e+09)"]


KNOWN_GAINS = {"source_upper": 3.0, "source_lower": 4.0, "source_low": 50.0, "tank_upper": 1.0, "tank_lower": 2.0}


def known_parts(f):
    return noise_sources.oscillator_parts(f, KNOWN_GAINS, push=10.0, core_white=2.0, core_low=np.full(f.size, 5.0),
                                          tail_white=1.0, tail_low=np.full(f.size, 7.0), tank_white=3.0)


def test_both_cores_add_their_sidebands_and_half_the_pushing_each():
    f = np.array([1e6, 2e6])
    parts = known_parts(f)

    # two cores, (9 + 16) of tone gain squared on the white part, (10 / 2)^2 of pushing on the low part
    np.testing.assert_allclose(parts["core"], 2 * (25 * 2.0 + 25 * 5.0) / f ** 2, rtol=1e-12)
    np.testing.assert_allclose(parts["tail"], 2 * (25 * 1.0 + 25 * 7.0) / f ** 2, rtol=1e-12)
    np.testing.assert_allclose(parts["tank"], 5 * 3.0 / f ** 2, rtol=1e-12)


def test_the_low_tone_gain_does_not_reach_the_flicker():
    f = np.array([1e6])
    louder = dict(KNOWN_GAINS, source_low=500.0)
    again = noise_sources.oscillator_parts(f, louder, 10.0, 2.0, np.full(1, 5.0), 1.0, np.full(1, 7.0), 3.0)
    for name, density in known_parts(f).items():
        np.testing.assert_allclose(again[name], density, rtol=1e-12)


def test_pushing_rises_the_flicker_as_its_square():
    f = np.array([1e6])
    quiet = noise_sources.oscillator_parts(f, KNOWN_GAINS, 10.0, 0.0, np.full(1, 5.0), 0.0, np.full(1, 7.0), 0.0)
    loud = noise_sources.oscillator_parts(f, KNOWN_GAINS, 20.0, 0.0, np.full(1, 5.0), 0.0, np.full(1, 7.0), 0.0)
    np.testing.assert_allclose(loud["core"], 4 * quiet["core"], rtol=1e-12)
    np.testing.assert_allclose(quiet["core"], 2 * 25 * 5.0 / f ** 2, rtol=1e-12)


def test_a_missing_tone_gain_fails():
    gains = dict(KNOWN_GAINS)
    del gains["source_lower"]
    with pytest.raises(KeyError):
        noise_sources.oscillator_parts(np.array([1e6]), gains, 10.0, 2.0, np.ones(1), 1.0, np.ones(1), 3.0)


def test_pushing_steps_down_from_the_calibrated_code():
    assert noise_sources.push_codes(19) == (19, 18)
    assert noise_sources.push_codes(0) == (1, 0)
    for code in (-1, 32):
        with pytest.raises(ValueError):
            noise_sources.push_codes(code)


# pump arithmetic

def test_pump_white_noise_scales_by_the_duty_and_flicker_by_its_square():
    # 0.5 ns in 5 ns is a duty of 0.1
    density = noise_sources.pump_density(2.0, np.array([2.0, 5.0]), 0.5e-9, 200e6)
    np.testing.assert_allclose(density, [0.2, 0.2 + 0.01 * 3.0], rtol=1e-12)


def test_a_pump_on_time_beyond_the_period_fails():
    with pytest.raises(ValueError):
        noise_sources.pump_density(2.0, np.array([2.0]), 6e-9, 200e6)


# step count pair

def test_step_changes_are_read_from_the_reference_run():
    changes = noise_sources.step_changes({"a": 1.02, "b": 0.97}, {"a": 1.0, "b": 1.0})
    assert changes == pytest.approx({"a": 2.0, "b": -3.0})
    assert noise_sources.step_changes({"a": 1.0}, {"a": 1.02})["a"] == pytest.approx(-1.96, abs=0.01)
    with pytest.raises(ValueError):
        noise_sources.step_changes({"a": 1.0}, {"a": 1.0, "b": 1.0})


def test_the_pair_needs_a_jitter_run_with_its_setting(tmp_path, monkeypatch):
    for name in ("PDK", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.setenv(name, "")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    (tmp_path / "kit/ihp-sg13g2/libs.tech/ngspice").mkdir(parents=True)
    (tmp_path / "kit/ihp-sg13g2/libs.tech/ngspice/.spiceinit").write_text("* start-up\n")
    run = tmp_path / "slow"
    run.mkdir()
    with pytest.raises(FileNotFoundError):
        noise_sources.corner_environment(run, tmp_path)
    (run / "command.log").write_text("nominal_band = 2\nnominal_vtune_v = garbled\n")
    with pytest.raises(ValueError):
        noise_sources.corner_environment(run, tmp_path)
    (run / "command.log").write_text("nominal_band = 2\nnominal_vtune_v = 0.6043\n")
    assert noise_sources.corner_environment(run, tmp_path) == (2, 0.6043)
    assert (tmp_path / ".spiceinit").is_file()
    assert os.environ["SIGNOFF_CORNER"] == "slow"


# loop

def test_the_bench_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(spicerun.SimulationError):
        noise_sources.jitter_by_source(Loop(icp=125e-6, kvco=370e6, n=32, f_ref=200e6, r1=6.5e3, c1=51.5e-12))


def test_edge_circuit_enables_the_pump_after_the_operating_point_and_before_the_first_edge():
    lines = noise_sources.edge_circuit(1.2, 0.3)
    enable = next(line for line in lines if line.startswith("vcpen "))
    points = [float(word) for word in enable.split("pwl(")[1].rstrip(")").split()]
    assert points[:2] == [0.0, 0.0] and points[3] == 0.0 and points[5] == 1.2
    first_edge = float(next(line for line in lines if line.startswith("vref ")).split()[5].rstrip("n")) * 1e-9
    assert 0 < points[2] < points[4] < first_edge
