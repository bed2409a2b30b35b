import numpy as np
import pytest

import spicerun
from scripts import startup_bench

F0 = 6.0e9
C1 = 0.68e-12
C2 = 0.76e-12
LOSS = 1.5e-3
L_TANK = 1.5e-9
TRUE_MARGIN = 3.0
FREQUENCY = np.linspace(4e9, 9e9, 2501)


def critical_gm(omega=2 * np.pi * F0):
    """Smaller root of G g^2 - w^2 C1 C2 g + G w^2 (C1 + C2)^2 = 0, where Y = 0 on the jw axis."""
    a, b, c = LOSS, -omega ** 2 * C1 * C2, LOSS * omega ** 2 * (C1 + C2) ** 2
    return (-b - np.sqrt(b * b - 4 * a * c)) / (2 * a)


def colpitts(g, frequency=FREQUENCY):
    """Parallel tank with one gate-driven Colpitts core, built to sit exactly at critical at F0."""
    omega0 = 2 * np.pi * F0
    gc = critical_gm()

    # tank susceptance that makes Y vanish at F0 when g = gc
    susceptance = -LOSS * omega0 * (C1 + C2) / gc
    c_tank = (susceptance + 1 / (omega0 * L_TANK)) / omega0
    omega = 2 * np.pi * np.asarray(frequency)
    tank = LOSS + 1j * omega * c_tank + 1 / (1j * omega * L_TANK)
    return tank - omega ** 2 * C1 * C2 / (1j * omega * (C1 + C2) + g)


def sweeps(gm=TRUE_MARGIN * critical_gm(), scales=startup_bench.SCALES):
    return {scale: colpitts(scale * gm) for scale in scales}


def test_the_model_is_critical_at_f0():
    assert abs(colpitts(critical_gm(), [F0])[0]) < 1e-9


# admittance

def test_admittance_of_a_known_load():
    voltage = np.array([1e-3 + 1e-3j, 2e-3])
    assert startup_bench.admittance(1e-6, voltage) == pytest.approx([5e-4 - 5e-4j, 5e-4])


@pytest.mark.parametrize("voltage", [np.array([1e-3, 0.0]), np.array([1e-3, np.nan]), np.array([1e-3]), []])
def test_a_garbled_voltage_fails(voltage):
    with pytest.raises(ValueError):
        startup_bench.admittance(1e-6, voltage)


def test_a_zero_drive_fails():
    with pytest.raises(ValueError):
        startup_bench.admittance(0.0, np.array([1e-3, 2e-3]))


# resonance

def test_resonance_of_a_parallel_tank():
    c_tank = 1 / ((2 * np.pi * F0) ** 2 * L_TANK)
    omega = 2 * np.pi * FREQUENCY
    values = LOSS + 1j * omega * c_tank + 1 / (1j * omega * L_TANK)
    assert startup_bench.resonance(FREQUENCY, values) == pytest.approx(F0, rel=1e-4)


@pytest.mark.parametrize("lossy_above, expected", [(True, 5.5e9), (False, 6.5e9)])
def test_the_sharper_of_two_resonances_is_taken(lossy_above, expected):
    frequency = np.linspace(5e9, 7e9, 401)
    above = frequency > 6e9
    loss = 1e-3 + 2e-3 * (above if lossy_above else ~above)
    values = loss + 1j * 1e-2 * np.sin(2 * np.pi * (frequency - 5.5e9) / 1e9)
    assert startup_bench.resonance(frequency, values) == pytest.approx(expected, rel=1e-3)


def test_a_sweep_without_resonance_fails():
    values = LOSS + 1j * 2 * np.pi * FREQUENCY * 1e-12
    with pytest.raises(ValueError, match="no parallel resonance"):
        startup_bench.resonance(FREQUENCY, values)


def test_falling_frequencies_fail():
    with pytest.raises(ValueError):
        startup_bench.resonance(FREQUENCY[::-1], colpitts(0.0))


# critical gm and margin

def test_critical_scale_finds_the_critical_gm():
    gm = TRUE_MARGIN * critical_gm()
    found = sweeps(gm)
    scale = startup_bench.critical_scale(startup_bench.SCALES, [found[s] for s in startup_bench.SCALES])
    frequency, value = startup_bench.critical_point(FREQUENCY, scale, F0)
    assert frequency == pytest.approx(F0, rel=1e-4)
    assert value * gm == pytest.approx(critical_gm(), rel=1e-3)


@pytest.mark.parametrize("true_margin", [1.5, 3.0])
def test_startup_figures_give_the_known_margin(true_margin):
    gm = true_margin * critical_gm()
    figures = startup_bench.startup_figures(FREQUENCY, sweeps(gm), gm)
    assert figures["gm_margin"] == pytest.approx(true_margin, rel=1e-2)
    assert figures["gm_critical"] == pytest.approx(critical_gm(), rel=1e-2)
    assert figures["tank_loss"] > 0
    assert figures["core_conductance"] < 0


def test_a_core_that_adds_loss_fails():
    gm = TRUE_MARGIN * critical_gm()
    found = {scale: 2 * colpitts(0.0) - colpitts(scale * gm) for scale in startup_bench.SCALES}
    with pytest.raises(ValueError):
        startup_bench.startup_figures(FREQUENCY, found, gm)


def test_a_missing_sweep_fails():
    found = sweeps()
    del found[0.5]
    with pytest.raises(ValueError, match="lack"):
        startup_bench.startup_figures(FREQUENCY, found, 0.03)


def test_repeated_scales_fail():
    found = sweeps()
    with pytest.raises(ValueError, match="distinct"):
        startup_bench.critical_scale([1.0, 1.0, 0.0], [found[1.0], found[1.0], found[0.0]])


def test_sweeps_that_ignore_the_scale_fail():
    same = colpitts(0.03)
    with pytest.raises(ValueError, match="do not change"):
        startup_bench.critical_scale(startup_bench.SCALES, [same, same, same])


def test_the_nearest_real_crossing_is_taken_in_either_order():
    frequency = np.linspace(5e9, 7e9, 201)
    scale = 0.4 + 1j * np.sin(2 * np.pi * (frequency - 5.5e9) / 2e9)
    assert startup_bench.critical_point(frequency, scale, 5.6e9)[0] == pytest.approx(5.5e9, rel=1e-3)
    assert startup_bench.critical_point(frequency, scale, 6.4e9)[0] == pytest.approx(6.5e9, rel=1e-3)


@pytest.mark.parametrize("gm, critical", [(0.03, 0.0), (-0.03, 0.01), (np.nan, 0.01)])
def test_margin_needs_positive_numbers(gm, critical):
    with pytest.raises(ValueError):
        startup_bench.margin(gm, critical)


def test_margin_is_gm_over_critical():
    assert startup_bench.margin(0.03, 0.01) == pytest.approx(3.0)


# netlist and log

NETLIST = """
.subckt other tankp tankn vdd vss
xm9 vdd tankp s9 vss sg13_lv_nmos w=1u l=0.13u
.ends other
.subckt vco tankp tankn ctap vtune ib_vco vdd vss
xm1 vdd tankp sp vss sg13_lv_nmos w=360u
+ l=0.13u ng=36 $ core
xm2 vdd tankn sn vss sg13_lv_nmos w=360u l=0.13u ng=36
xccp0 tankp vgp0 cap_cmim w=20u l=20u
xccn0 vgn0 tankn cap_cmim w=20u l=20u
xc1p tankp sp cap_cmim w=9u l=9u
xvp0 vtune vgp0 vtune vss sg13_lv_nmos w=60u l=0.18u ng=30 rfmode=1
xvn0 vtune vgn0 vtune vss sg13_lv_nmos w=60u l=0.18u ng=30 rfmode=1
xt0p sp g0 vss vss sg13_lv_nmos w=8u l=0.5u
.ends vco
"""


def test_cores_are_found_by_their_gates():
    found, ports = startup_bench.cores(NETLIST)
    assert found == {"tankp": ("vdd", "sp", ["xm1"]), "tankn": ("vdd", "sn", ["xm2"])}
    assert ports[:2] == ["tankp", "tankn"]


def test_a_netlist_without_vco_fails():
    with pytest.raises(ValueError, match="no .subckt vco"):
        startup_bench.cores(NETLIST.replace("subckt vco", "subckt vcx"))


def test_a_missing_core_fails():
    with pytest.raises(ValueError, match="tankn"):
        startup_bench.cores(NETLIST.replace("xm2 vdd tankn", "xm2 vdd other"))


def startup_deck():
    netlist = NETLIST.replace("ib_vco", "tail0 tail1 tail2 tail3 tail4 ib_vco")
    found, ports = startup_bench.cores(netlist)
    return startup_bench.deck(found, ports, 1.2, startup_bench.varactor_blocks(netlist))


def test_the_deck_sets_the_reset_codes():
    text = startup_deck()
    assert "vband14 band14 0 1.2" in text
    assert "vtail4 tail4 0 1.2" in text
    assert f"alter vtuneset dc={startup_bench.VTUNE_V}" in text
    assert "gtrim0 xvco.sp vdd trim0 0 0" in text
    assert ".ic" not in text


def test_every_loss_group_gets_an_ammeter():
    text = startup_deck()
    assert "vmxcoilp tankp xcoil_p 0" in text
    assert "xvco xvco_p xvco_n ctap vtune" in text
    assert "wrdata loss.txt g_coil g_cores g_bank g_dividers g_peakdet g_varactor" in text


def test_a_missing_loss_group_fails():
    with pytest.raises(ValueError, match="xpeak"):
        startup_bench.with_ammeters(["xcoil tankp tankn ctap 0 coil", "xvco tankp tankn ctap vco",
                                     "xbank tankp tankn vco_bank", "xdiv2 tankp tankn a div2_cml",
                                     "xpost tankp tankn b postdiv"])


# varactor dc blocks

def test_varactor_blocks_are_found_in_either_orientation():
    assert startup_bench.varactor_blocks(NETLIST) == [("xccp0", "tankp", True), ("xccn0", "tankn", False)]


def test_a_vco_without_varactor_blocks_fails():
    with pytest.raises(ValueError, match="dc blocks"):
        startup_bench.varactor_blocks(NETLIST.replace("vgn0 tankn", "vgn0 other"))


# loss table

def loss_groups(frequency, scale=1.0):
    slope = frequency / 6.4e9
    return {"coil": 1.8e-3 * scale / slope, "cores": 0.6e-3 * slope, "bank": 0.1e-3 * slope,
            "dividers": 0.03e-3 * slope, "peakdet": 1e-6 * slope, "varactor": 0.2e-3 * slope}


def test_loss_table_takes_the_varactor_out_of_the_cores():
    frequency = np.linspace(5e9, 7e9, 201)
    groups = loss_groups(frequency)
    total = sum(groups.values()) - groups["varactor"]
    table = startup_bench.loss_table(frequency, groups, total, 6.4e9)
    assert list(table) == list(startup_bench.LOSS_NAMES)
    assert table["coil"] == pytest.approx(1.8e-3)
    assert table["cores"] == pytest.approx(0.4e-3)
    assert table["varactor"] == pytest.approx(0.2e-3)
    assert startup_bench.loss_table(frequency, groups, total, 5.6e9)["coil"] == pytest.approx(1.8e-3 * 6.4 / 5.6)


def test_loss_groups_that_miss_the_total_fail():
    frequency = np.linspace(5e9, 7e9, 201)
    groups = loss_groups(frequency)
    total = 2 * (sum(groups.values()) - groups["varactor"])
    with pytest.raises(ValueError, match="add to"):
        startup_bench.loss_table(frequency, groups, total, 6.4e9)


def test_a_missing_loss_group_or_frequency_fails():
    frequency = np.linspace(5e9, 7e9, 201)
    groups = loss_groups(frequency)
    total = sum(groups.values()) - groups["varactor"]
    with pytest.raises(ValueError, match="outside"):
        startup_bench.loss_table(frequency, groups, total, 8e9)
    del groups["bank"]
    with pytest.raises(ValueError, match="bank"):
        startup_bench.loss_table(frequency, groups, total, 6.4e9)


# swing, divider and hold ratio

def test_swing_at_reads_a_growing_tank():
    t = np.linspace(0, 10e-9, 50001)
    envelope = 0.02 * np.exp(t / 2e-9)
    difference = envelope * np.sin(2 * np.pi * 6e9 * t)
    assert startup_bench.swing_at(t, difference, 4e-9, 0.5e-9) == pytest.approx(0.02 * np.exp(2), rel=0.06)
    assert startup_bench.swing_at(t, difference, 8e-9, 0.5e-9) == pytest.approx(0.02 * np.exp(4), rel=0.06)
    with pytest.raises(ValueError):
        startup_bench.swing_at(t, difference, 12e-9, 0.5e-9)


def divider_output(input_hz, ratio, vdd=1.2, swing=1.0):
    t = np.linspace(0, 3e-9, 6001)
    return t, vdd / 2 + swing * vdd / 2 * np.sign(np.sin(2 * np.pi * input_hz * ratio * t + 0.1))


@pytest.mark.parametrize("ratio, swing, expected", [(0.5, 1.0, True), (1.0, 1.0, False), (0.25, 1.0, False),
                                                    (0.5, 0.3, False), (0.5 * 1.025, 1.0, False),
                                                    (0.5 * 0.975, 1.0, False)])
def test_a_divider_must_run_at_half_the_input(ratio, swing, expected):
    t, output = divider_output(7e9, ratio, swing=swing)
    assert startup_bench.divides(t, output, 7e9, 1.2) is expected


def test_a_flat_divider_output_does_not_divide():
    t = np.linspace(0, 3e-9, 601)
    assert startup_bench.divides(t, np.full(t.shape, 1.2), 7e9, 1.2) is False


def test_the_divider_drives_half_the_swing_a_side_in_antiphase():
    text = "\n".join(startup_bench.divider_circuit(1.2, 0.3, 7.5e9))
    assert "sin({0.8*vdd} 0.15000 7.500000e+09 0 0 0)" in text
    assert "sin({0.8*vdd} 0.15000 7.500000e+09 0 0 180)" in text
    assert "xdivt clk_div2" in text
    commands = startup_bench.divider_commands(1.2, 0.3, 7.5e9)
    assert commands[:3] == ["alter @vinp[sin] = [ 0.96 0.15000 7.500000e+09 0 0 0 ]",
                            "alter @vinn[sin] = [ 0.96 0.15000 7.500000e+09 0 0 180 ]",
                            "tran 2.666667e-12 2.000000e-09 0 2.666667e-12"]


def test_divider_swings_rise():
    assert np.all(np.diff(startup_bench.DIVIDER_SWINGS_V) > 0)


def test_hold_ratio_is_swing_over_the_divider_need():
    assert startup_bench.hold_ratio(0.6, 0.2) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        startup_bench.hold_ratio(0.6, 0.0)


@pytest.mark.parametrize("temp, other", [(-40.0, 105.0), (105.0, -40.0)])
def test_the_other_end_swaps_the_temperatures(temp, other):
    assert startup_bench.other_end(temp) == other


def test_a_temperature_between_the_ends_fails():
    with pytest.raises(ValueError):
        startup_bench.other_end(27.0)


def test_printed_values_are_read_from_the_log():
    log = "gmside0 = 3.142646e-02\ngmside1 = 3.142640e-02\n"
    assert startup_bench.printed_values(log, ["gmside0", "gmside1"]) == {"gmside0": 3.142646e-02,
                                                                         "gmside1": 3.142640e-02}


@pytest.mark.parametrize("log", ["gmside0 = 1e-2\n", "gmside0 = 1e-2\ngmside1 = nothing\n"])
def test_a_missing_or_garbled_print_fails(log):
    with pytest.raises(spicerun.SimulationError):
        startup_bench.printed_values(log, ["gmside0", "gmside1"])


# divider operating point

def test_node_voltages_skip_the_scale_branches_and_internal_nodes(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" vdd  vdd  tankp  n.xm1.nsg13_lv_nmos#GP  vsupply#branch\n"
                    " 1.14  1.14  0.912  0.45  -1.0e-3\n")
    assert startup_bench.node_voltages(path) == {"vdd": 1.14, "tankp": 0.912}


@pytest.mark.parametrize("text", ["", " vdd tankp\n 1.14\n", " vdd tankp\n 1.14 abc\n", " vdd tankp\n 1.14 nan\n",
                                  " vdd a#branch\n 1.14 0.1\n"])
def test_a_missing_or_garbled_operating_point_fails(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(spicerun.SimulationError):
        startup_bench.node_voltages(path)
    with pytest.raises(spicerun.SimulationError):
        startup_bench.node_voltages(tmp_path / "absent.txt")


def test_the_divider_deck_starts_from_the_given_operating_point():
    assert ".ic " not in startup_bench.divider_session_deck(1.14)
    text = startup_bench.divider_session_deck(1.14, {"tankp": 0.912073, "xdivt.qb1": 0.61336})
    assert ".ic v(tankp)=0.912073 v(xdivt.qb1)=0.61336" in text.splitlines()
    assert "tran " not in text and ".control" not in text


# amplitude search

def test_the_predicted_code_is_where_the_swing_reaches_the_trip():
    slope = startup_bench.TRIP_SWING_V / (25 - startup_bench.SWING_OFFSET_CODE)
    swing = slope * (18 - startup_bench.SWING_OFFSET_CODE)
    assert startup_bench.predicted_code(18, swing) == 25
    assert startup_bench.predicted_code(18, 2 * swing) == 15
    assert startup_bench.predicted_code(18, 0.01) == 31


@pytest.mark.parametrize("code, swing", [(18, 0.0), (18, -0.3), (18, float("nan")), (3, 0.3), (32, 0.3)])
def test_a_garbled_first_try_fails(code, swing):
    with pytest.raises(ValueError):
        startup_bench.predicted_code(code, swing)


def proportional_tank(least, slope=0.04):
    """Trial whose swing rises in proportion to the code less the offset, with amp_ok high from least up."""
    calls = []

    def trial(code):
        calls.append(code)
        return code >= least, slope * (code - startup_bench.SWING_OFFSET_CODE)
    return trial, calls


@pytest.mark.parametrize("least", [12, 17, 18, 22, 28])
def test_the_search_finds_the_least_code_from_either_side(least):
    slope = startup_bench.TRIP_SWING_V / (least - 0.5 - startup_bench.SWING_OFFSET_CODE)
    trial, calls = proportional_tank(least, slope)
    assert startup_bench.least_tail_code(trial) == least
    assert calls[0] == 18
    assert len(calls) == len(set(calls)) <= 3


@pytest.mark.parametrize("least", [0, 5, 19, 31])
def test_a_misleading_swing_still_gives_the_least_code(least):
    trial, calls = proportional_tank(least, slope=0.001)
    assert startup_bench.least_tail_code(trial) == least
    assert len(calls) == len(set(calls))


def test_no_code_with_amp_ok_gives_none():
    trial, _ = proportional_tank(32)
    assert startup_bench.least_tail_code(trial) is None


# oscillator session

class RecordingSession:
    def __init__(self):
        self.sent = []

    def command(self, *lines):
        self.sent.append(lines)
        return ""

    def table(self, name, probes):
        return {"time": np.array([0.0, 1e-9]), **{probe: np.zeros(2) for probe in probes}}


def test_an_oscillator_point_sets_its_temperature_and_codes_without_a_reset(monkeypatch):
    monkeypatch.setattr(startup_bench.spicerun, "corner", lambda: {"vdd": 1.14, "temp": 105.0})
    session = RecordingSession()
    startup_bench.oscillator_table(session, (8, 0.6, None, None, 20), -40.0, 6e-9)
    lines = session.sent[0]
    assert lines[0] == "option temp=-40.0"
    assert not any(line.startswith(("reset", "alterparam", "wrdata", "set ")) for line in lines)
    assert [line for line in lines if line.startswith("alter vtail")] == [
        "alter vtail0 dc=0", "alter vtail1 dc=0", "alter vtail2 dc=1.14", "alter vtail3 dc=0", "alter vtail4 dc=1.14"]
    assert "alter vband7 dc=1.14" in lines and "alter vband8 dc=0" in lines
    assert lines[-1] == "tran 3.125000e-12 6.000000e-09 0 3.125000e-12"



# transistors of the oscillator deck

LIBRARY_TEXT = """
.subckt pair in out vdd vss
xmn out in vss vss sg13_lv_nmos w=1u l=0.13u
+ ng=1 $ input
* a comment line
xmp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
xr out vss vss rppd w=1u l=2u b=0
.ends pair
.subckt chain in out vdd vss
xfirst in mid vdd vss pair
xsecond mid out vdd vss pair
xc mid vss cap_cmim w=2u l=2u
.ends chain
"""


def test_subcircuits_keep_their_ports_and_joined_lines():
    library = startup_bench.subcircuits(LIBRARY_TEXT)
    assert sorted(library) == ["chain", "pair"]
    ports, body = library["pair"]
    assert ports == ["in", "out", "vdd", "vss"]
    assert body[0] == ["xmn", "out", "in", "vss", "vss", "sg13_lv_nmos", "w=1u", "l=0.13u", "ng=1"]
    assert len(body) == 3


@pytest.mark.parametrize("text", [LIBRARY_TEXT + ".subckt pair a b\n.ends pair\n", ".subckt open a b\nr1 a b 1\n",
                                  ".ends stray\n", ".subckt outer a\n.subckt inner b\n.ends inner\n.ends outer\n"])
def test_a_garbled_library_fails(text):
    with pytest.raises(ValueError):
        startup_bench.subcircuits(text)


def test_transistors_take_flattened_names_and_their_parents_nodes():
    library = startup_bench.subcircuits(LIBRARY_TEXT)
    top = list(startup_bench.statements("xbuf tankp clk vdd 0 chain\nxmtop clk clk 0 0 sg13_lv_nmos w=1u\nv1 vdd 0 1.2"))
    assert startup_bench.transistors(top, library) == [
        ("xbuf.xfirst.xmn", ("xbuf.mid", "tankp", "0", "0")),
        ("xbuf.xfirst.xmp", ("xbuf.mid", "tankp", "vdd", "vdd")),
        ("xbuf.xsecond.xmn", ("clk", "xbuf.mid", "0", "0")),
        ("xbuf.xsecond.xmp", ("clk", "xbuf.mid", "vdd", "vdd")),
        ("xmtop", ("clk", "clk", "0", "0")),
    ]


@pytest.mark.parametrize("line", ["xunknown a b 0 sg13_hv_nmos w=1u", "mraw a b 0 0 nmos w=1u",
                                  "xshort a b 0 sg13_lv_nmos w=1u", "xbuf a b vdd chain", "xempty w=1u"])
def test_a_device_that_the_scan_can_not_place_fails(line):
    with pytest.raises(ValueError):
        startup_bench.transistors(list(startup_bench.statements(line)), startup_bench.subcircuits(LIBRARY_TEXT))


def test_the_circuit_reads_subcircuits_from_its_includes(tmp_path):
    included = tmp_path / "wires.spice"
    included.write_text(".subckt wires a vss\nxmw a a vss vss sg13_lv_nmos w=1u\n.ends wires\n")
    lines = [f'.include "{included}"', "xw tankp 0 wires", "xbuf tankp clk vdd 0 chain"]
    devices = startup_bench.circuit_transistors(lines, LIBRARY_TEXT)
    assert devices[0] == ("xw.xmw", ("tankp", "tankp", "0", "0"))
    assert len(devices) == 5
    assert startup_bench.stress_probes(devices) == ["v(clk)", "v(tankp)", "v(vdd)", "v(xbuf.mid)"]
    with pytest.raises(ValueError, match="twice"):
        startup_bench.circuit_transistors(lines, LIBRARY_TEXT + ".subckt wires a vss\n.ends wires\n")


def test_the_oscillator_deck_has_transistors_in_every_block():
    netlist = NETLIST.replace("ib_vco", "tail0 tail1 tail2 tail3 tail4 ib_vco")
    cells = {"coil": "tankp tankn ctap vss", "vco_bank": "tankp tankn " + " ".join(f"band{bit}" for bit in range(15))
             + " vdd vss", "peakdet": "tankp tankn amp_ok ib_peak vdd vss",
             "bias": "ib_vco ib_div ib_post ib_out ib_peak ib_cp vhold vdd vss",
             "div2_cml": "tankp tankn clk_div2 ib_div vdd vss",
             "postdiv": "tankp tankn div_sel0 div_sel1 div_req rst_n postp postn ib_post vdd vss"}
    for name, ports in cells.items():
        first, second = ports.split()[:2]
        netlist += f".subckt {name} {ports}\nxm{name} {first} {second} vss vss sg13_lv_nmos\n.ends {name}\n"
    devices = dict(startup_bench.circuit_transistors(startup_bench.oscillator.circuit(1.2), netlist))
    assert devices["xvco.xvn0"] == ("vtune", "xvco.vgn0", "vtune", "0")
    assert devices["xpost.xmpostdiv"] == ("tankp", "tankn", "0", "0")
    assert devices["xmout"] == ("ib_out", "ib_out", "0", "0")


# stress

STRESS_T = np.linspace(0, 2e-9, 401)


def stress_table(**waves):
    return {"time": STRESS_T, **{f"v({node})": wave for node, wave in waves.items()}}


def test_stress_of_a_known_gate_swing():
    tank = 0.9 + 0.6 * np.sin(2 * np.pi * 5e9 * STRESS_T)
    table = stress_table(tank=tank, drain=np.full_like(STRESS_T, 1.2))
    value, device, pair = startup_bench.stress(table, [("xm1", ("drain", "tank", "0", "0"))], 1e-9, 2e-9)
    assert value == pytest.approx(1.5, abs=1e-3)
    assert (device, pair) == ("xm1", "gs")


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_device_and_pair_are_taken_in_either_order(order):
    low = 0.3 + 0.2 * np.sin(2 * np.pi * 5e9 * STRESS_T)
    high = 1.0 + 0.5 * np.sin(2 * np.pi * 5e9 * STRESS_T)
    table = stress_table(low=low, high=high, minus=-0.4 + 0 * STRESS_T, vdd=np.full_like(STRESS_T, 1.2))
    devices = [("xa", ("vdd", "low", "vdd", "vdd")), ("xb", ("high", "vdd", "vdd", "minus"))][::order]
    value, device, pair = startup_bench.stress(table, devices, 0, 2e-9)
    assert value == pytest.approx(1.9, abs=1e-3)
    assert (device, pair) == ("xb", "db")


def test_stress_reads_only_inside_its_window():
    gate = np.where(STRESS_T < 1e-9, 3.0, 1.0)
    table = stress_table(gate=gate)
    assert startup_bench.stress(table, [("xm", ("0", "gate", "0", "0"))], 1.1e-9, 2e-9)[0] == pytest.approx(1.0)


@pytest.mark.parametrize("table, devices, window", [
    (stress_table(gate=np.ones(401)), [("xm", ("0", "other", "0", "0"))], (0, 2e-9)),
    (stress_table(gate=np.r_[np.ones(400), np.nan]), [("xm", ("0", "gate", "0", "0"))], (0, 2e-9)),
    (stress_table(gate=np.ones(300)), [("xm", ("0", "gate", "0", "0"))], (0, 2e-9)),
    (stress_table(gate=np.ones(401)), [("xm", ("0", "gate", "0"))], (0, 2e-9)),
    (stress_table(gate=np.ones(401)), [], (0, 2e-9)),
    (stress_table(gate=np.ones(401)), [("xm", ("0", "gate", "0", "0"))], (3e-9, 4e-9)),
])
def test_a_garbled_stress_run_fails(table, devices, window):
    with pytest.raises(ValueError):
        startup_bench.stress(table, devices, *window)


def test_device_stress_prints_each_end_and_the_worst_of_each_block(monkeypatch, capsys):
    netlist = ".subckt load tankp vss\nxmv tankp tankp vss vss sg13_lv_nmos\n.ends load\n"
    monkeypatch.setattr(startup_bench.oscillator, "circuit",
                        lambda vdd: ["xload tankp 0 load", "xtail d g 0 0 sg13_lv_pmos"])
    swings = {0.3: 1.3, 0.9: 1.6}
    asked = []

    def run_tables(points, tag, stop, klu, probes):
        asked.append((points, stop, probes))
        t = np.linspace(0, stop, 601)
        return [{"time": t, "v(tankp)": np.full_like(t, swings[point[1]]), "v(d)": 0.1 + 0 * t,
                 "v(g)": np.full_like(t, 1.4 if point[1] == 0.3 else 0.2)} for point in points]

    monkeypatch.setattr(startup_bench.oscillator, "run_tables", run_tables)
    startup_bench.device_stress(1.2, netlist)
    points, stop, probes = asked[0]
    assert points == [(0, 0.3, None, None, 31), (0, 0.9, None, None, 31)]
    assert stop == startup_bench.STRESS_SETTLE_S + startup_bench.STRESS_WINDOW_S
    assert probes == ["v(d)", "v(g)", "v(tankp)"]
    assert capsys.readouterr().out.splitlines() == [
        "stress_0v3_v = 1.4", "stress_0v9_v = 1.6", "stress_v = 1.6",
        "stress in xload: 1.600 V, xload.xmv between d and s at 0.9 V",
        "stress in xtail: 1.400 V, xtail between g and s at 0.3 V"]
