"""Noise sources of the loop from ngspice, and their rms jitter at the output through the loop model."""

import argparse
import os
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import measure  # noqa: E402
import oscillator  # noqa: E402
import pfdcp_bench  # noqa: E402
import spicerun  # noqa: E402
from model import noise  # noqa: E402
from model.loop import Loop, as_loop  # noqa: E402

CARRIER_HZ = 6.4e9

# injection and kick transient
# Against 400 steps a cycle at slow, 200 steps moved the tone gains and the kick harmonics by up to 6 % and
# 100 steps by up to 65 %, so no lower count holds. make noise-steps repeats the pair.
STEPS_PER_CYCLE = 200
CHECK_STEPS_PER_CYCLE = 400
SETTLE_S = 6.0e-9
KICKS = 24
KICK_SPACING_CYCLES = 6
KICK_WIDTH_S = 8e-12
KICK_CHARGE_C = 5e-15
MASK_CYCLES = 4

# a lower order leaves the amplitude's slow settling in the fit, and a higher one absorbs the 100 MHz tone
TREND_ORDER = 6

# (name, node, carrier side, offset in Hz, amplitude in A); side 0 is a tone at the offset itself
# The tones sit 100 to 300 MHz out so that a 25 ns record separates them. The phase they cause falls as
# 1 / offset, so each gain is kept as gain times offset and carried to the band at that slope.
TONES = [
    ("source_upper", "source", +1, 100e6, 5e-6),
    ("source_lower", "source", -1, 150e6, 5e-6),
    ("source_low", "source", 0, 200e6, 5e-6),
    ("tank_upper", "tank", +1, 250e6, 2e-6),
    ("tank_lower", "tank", -1, 300e6, 2e-6),
]

# the swing settles for several ns, and the frequency step between codes holds within 5 % after 4 ns
PUSH_STOP_S = 8e-9
PUSH_WINDOW_S = 2e-9

# operating points over one cycle for the core's noise
CYCLE_POINTS = 12
NOISE_FREQUENCIES = "dec 5 1e3 1e10"

# a feed inductor holds a node at its bias and leaves it open at every analysed frequency
FEED_HENRY = 1e3

SOURCE_NODE = "xvco.sp"


@dataclass
class PhaseFit:
    carrier_hz: float
    amplitude_v: float
    tones: dict
    kick_phases: np.ndarray
    kick_steps: np.ndarray
    residual_s: float


def kick_times(start, period):
    """Kick start times, each a 1/KICKS cycle later in phase than the one before."""
    spacing = (KICK_SPACING_CYCLES + 1 / KICKS) * period
    return start + spacing * np.arange(KICKS)


def kick_source(times, name="ikick", node=SOURCE_NODE):
    """Triangular charge kicks into a node, KICK_CHARGE_C each."""
    peak = 2 * KICK_CHARGE_C / KICK_WIDTH_S
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + KICK_WIDTH_S / 2:.6e} {peak:.6e}", f"{start + KICK_WIDTH_S:.6e} 0"]
    return f"{name} 0 {node} pwl({' '.join(points)})"


def tone_frequency(side, offset, carrier=CARRIER_HZ):
    return offset if side == 0 else carrier + side * offset


def tone_sources(tones=TONES, carrier=CARRIER_HZ):
    lines = []
    for name, node, side, offset, amplitude in tones:
        nodes = f"0 {SOURCE_NODE}" if node == "source" else "tankn tankp"
        lines.append(f"i{name} {nodes} sin(0 {amplitude:.6e} {tone_frequency(side, offset, carrier):.6e})")
    return lines


def phase_fit(t, v, start, stop, tones, kicks, mask_cycles=MASK_CYCLES, order=TREND_ORDER):
    """Phase modulation of v at each tone and the phase step after each kick, from its rising zero crossings.

    tones maps a name to (absolute frequency, side), where side is +1 above the carrier, -1 below
    and 0 for a low-frequency tone. kicks holds the kick centre times. Phases are in radians and
    positive when the oscillator is advanced.
    """
    edges = measure.crossings(t, v, 0.0, +1)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 4 * (order + 2):
        raise ValueError(f"{edges.size} rising crossings between {start} and {stop}, too few to fit")
    cycle = np.arange(edges.size, dtype=float)
    period = float(np.polyfit(cycle, edges, 1)[0])
    carrier = 1 / period
    kicks = np.asarray(kicks, dtype=float)

    # samples inside a kick's settling are left out
    keep = np.ones(edges.size, bool)
    for kick in kicks:
        keep &= ~((edges > kick) & (edges < kick + mask_cycles * period))

    scaled = (cycle - cycle.mean()) / (cycle.max() - cycle.min())

    # the carrier comes from the trend, and the offsets from the carrier, so fit twice
    for _ in range(2):
        columns = [scaled ** power for power in range(order + 1)]
        offsets = {}
        for name, (frequency, side) in tones.items():
            offset = abs(frequency - carrier) if side else frequency
            if offset <= 0:
                raise ValueError(f"tone {name} sits on the carrier")
            offsets[name] = offset
            columns += [np.cos(2 * np.pi * offset * edges), np.sin(2 * np.pi * offset * edges)]
        columns += [(edges > kick).astype(float) for kick in kicks]
        matrix = np.column_stack(columns)[keep]
        if matrix.shape[0] <= matrix.shape[1]:
            raise ValueError("more unknowns than crossings in the phase fit")
        solution, *_ = np.linalg.lstsq(matrix, edges[keep], rcond=None)
        period = solution[1] / (cycle.max() - cycle.min())
        carrier = 1 / period
    residual = edges[keep] - matrix @ solution

    # a later edge is a phase lag, so phase is -2 pi f0 times the timing deviation
    to_phase = -2 * np.pi * carrier
    found = {}
    base = order + 1
    for index, name in enumerate(tones):
        cosine, sine = solution[base + 2 * index: base + 2 * index + 2]
        found[name] = (offsets[name], to_phase * (cosine - 1j * sine))
    steps = to_phase * solution[base + 2 * len(tones):]

    # kick phase from the last rising crossing before it
    before = np.searchsorted(edges, kicks) - 1
    if np.any(before < 0):
        raise ValueError("a kick comes before the first crossing of the fit")
    phases = np.mod(2 * np.pi * (kicks - edges[before]) / period, 2 * np.pi)

    inside = (t >= start) & (t <= stop)
    amplitude = 0.5 * float(np.ptp(v[inside]))
    return PhaseFit(carrier, amplitude, found, phases, steps, float(np.std(residual)))


def subckt_body(text, subckt):
    """(ports, the element lines split into words) of one subcircuit of a netlist."""
    ports, body, inside = None, [], False
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
            if inside:
                ports = words[2:]
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            body.append(words)
    if ports is None:
        raise ValueError(f"the netlist has no subcircuit {subckt}")
    return ports, body


def subckt_device(text, subckt, name):
    """(nodes, model and parameters) of one four-terminal device of a subcircuit in a netlist."""
    for words in subckt_body(text, subckt)[1]:
        if words[0].lower() == name.lower():
            if len(words) < 6:
                raise ValueError(f"{name} of {subckt} is not a four-terminal device")
            return words[1:5], " ".join(words[5:])
    raise ValueError(f"{subckt} has no device {name}")


def noise_runs(runs, frequencies=NOISE_FREQUENCIES, first=0):
    """Control lines that run .noise once for each (output, input source, alter lines), writing noise_N.txt
    with N counted from first."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, (output, source, alters) in enumerate(runs, start=first):
        lines += list(alters)
        lines += [f"noise {output} {source} {frequencies}", "setplot noise1",
                  f"wrdata noise_{index}.txt inoise_spectrum onoise_spectrum", "destroy all"]
    lines.append(".endc")
    return lines


def read_noise(count, tag):
    """[(frequency, input-referred density, output density)] from noise_N.txt, densities squared."""
    where = spicerun.folder()
    results = []
    for index in range(count):
        table = spicerun.read_table(where / f"noise_{index}.txt", ["inoise_spectrum", "onoise_spectrum"])
        if np.any(table["inoise_spectrum"] <= 0):
            raise spicerun.SimulationError(f"{tag}: run {index} gives a density that is not positive")
        results.append((table["time"], table["inoise_spectrum"] ** 2, table["onoise_spectrum"] ** 2))
    return results


def clear_noise(count):
    for index in range(count):
        (spicerun.folder() / f"noise_{index}.txt").unlink(missing_ok=True)


def held_node(name, node, value):
    """A node held at its bias through a feed inductor, with a unit current source as the noise input."""
    return [f"v{name} {node}_held 0 {value:.6f}", f"l{name} {node}_held {node} {FEED_HENRY:g}",
            f"i{name} 0 {node} dc 0 ac 1"]


def oscillator_deck(band, vtune, vdd, tail=31, steps=STEPS_PER_CYCLE):
    """The oscillator at its 6.4 GHz setting with the tones and kicks, as one transient."""
    period = 1 / CARRIER_HZ
    kicks = kick_times(SETTLE_S + MASK_CYCLES * period, period)
    stop = kicks[-1] + (KICK_SPACING_CYCLES + 1) * period
    step = period / steps
    lines = oscillator.circuit(vdd)
    lines += tone_sources()
    lines.append(kick_source(kicks))
    lines.append(".save v(xvco.sp) v(xvco.g4)")
    # KLU, for CPU time: against the default solver it moved the tone gains by under 2 % at slow (doc/failures.md, Model)
    lines.append(".options klu")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += [f"alter vband{bit} dc={vdd if bit < band else 0}" for bit in range(oscillator.BANDS - 1)]
    lines += [f"alter vtail{bit} dc={vdd if tail >> bit & 1 else 0}" for bit in range(5)]
    lines += [f"alter vtuneset dc={vtune:.4f}",
              f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
              "wrdata transient.txt v(tankp) v(tankn) v(xvco.sp) v(xvco.g4)",
              ".endc"]
    return "\n".join(lines), kicks + KICK_WIDTH_S / 2, stop


def push_codes(tail):
    """The tail code and its lower neighbour, or the upper one at code 0."""
    if not 0 <= tail < oscillator.TAIL_CODES:
        raise ValueError(f"tail code {tail} is out of range")
    return (tail, tail - 1) if tail > 0 else (1, 0)


def pushing(band, vtune, vdd, tail):
    """Settled frequency change (Hz) between a tail code and its neighbour, at the 6.4 GHz setting."""
    step = 1 / (CARRIER_HZ * oscillator.STEPS_PER_CYCLE)
    codes = push_codes(tail)
    lines = list(oscillator.circuit(vdd))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += [f"alter vband{bit} dc={vdd if bit < band else 0}" for bit in range(oscillator.BANDS - 1)]
    lines.append(f"alter vtuneset dc={vtune:.4f}")
    for index, code in enumerate(codes):
        lines += [f"alter vtail{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(5)]
        lines += [f"tran {step:.6e} {PUSH_STOP_S:.6e} 0 {step:.6e}", f"wrdata push_{index}.txt v(tankp) v(tankn)"]
    lines.append(".endc")
    where = spicerun.folder()
    for index in range(len(codes)):
        (where / f"push_{index}.txt").unlink(missing_ok=True)
    spicerun.run("pushing", "\n".join(lines), title="oscillator pushing by one tail code")
    found = []
    for index in range(len(codes)):
        table = spicerun.read_table(where / f"push_{index}.txt", ["v(tankp)", "v(tankn)"])
        difference = table["v(tankp)"] - table["v(tankn)"]
        found.append(oscillator.swing_and_frequency(table["time"], difference, PUSH_STOP_S - PUSH_WINDOW_S,
                                                    PUSH_STOP_S)[1])
    return abs(found[0] - found[1])


def cycle_points(t, difference, values, edges, before, count=CYCLE_POINTS):
    """Each named waveform at count points spread over the last whole cycle before a time.

    Points start at a rising crossing of difference, so point k sits at phase 2 pi k / count.
    """
    earlier = edges[edges < before]
    if earlier.size < 2:
        raise ValueError("no whole cycle before the first kick")
    start, stop = earlier[-2], earlier[-1]
    times = start + (stop - start) * np.arange(count) / count
    return {name: np.interp(times, t, wave) for name, wave in values.items()}


def device_noise_decks(netlist_text, vdd, points, tail_gate, tail_drain, band, vtune):
    """[(name, deck, runs)] for the core device at each point of the cycle and the tail dac, then the tank.

    The core and tail fixtures are copies of the oscillator's own devices, read from the netlist,
    with every terminal but the source held by a source. The tank is the whole oscillator with its
    tail off, so that the tank's own losses alone remain. The fixtures get a deck of their own,
    because beside the oscillator every .noise run repeats the oscillator's operating point.
    """
    nodes, core = subckt_device(netlist_text, "vco", "xm1")
    if nodes[0] != "vdd" or nodes[1] != "tankp":
        raise ValueError(f"the core device is connected as {nodes}, not as a drain at vdd and a gate at tankp")
    lines = [f"vcored cored 0 {vdd}", "vcoreg coreg 0 0", *held_node("cores", "cores", 0.0),
             f"xcore cored coreg cores 0 {core}", "",
             f"vtailg tailg 0 dc {tail_gate:.6f} ac 1", *held_node("tails", "tails", tail_drain)]
    for bit in range(5):
        _, tail = subckt_device(netlist_text, "vco", f"xt{bit}p")
        lines.append(f"xtail{bit} tails tailg 0 0 {tail}")

    # core over the cycle, tail, and the tail's gain from its gate
    runs = []
    for gate, source in zip(points["gate"], points["source"]):
        runs.append(("v(cores)", "icores", [f"alter vcoreg dc={gate:.6f}", f"alter vcores dc={source:.6f}"]))
    runs.append(("v(tails)", "itails", []))
    runs.append(("v(tails)", "vtailg", []))
    control = noise_runs(runs)
    control[4:4] = ["op", "let unit = @n.xtail0.nsg13_lv_nmos[ids]", "echo tail_unit_current = $&unit"]
    fixtures = ("device_noise", "\n".join(lines + control), len(runs))

    # the tank, and the gate line's own noise with the tail on; a .save list would leave .noise with nothing to write
    lines = [*[line for line in oscillator.circuit(vdd) if not line.startswith(".save")], "itank tankn tankp dc 0 ac 1"]
    codes = [f"alter vband{bit} dc={vdd if bit < band else 0}" for bit in range(oscillator.BANDS - 1)]
    codes += [f"alter vtail{bit} dc=0" for bit in range(5)]
    tank_runs = [("v(tankp,tankn)", "itank", codes + [f"alter vtuneset dc={vtune:.4f}"]),
                 ("v(xvco.g4)", "itank", [f"alter vtail{bit} dc={vdd}" for bit in range(5)])]
    tank = ("tank_noise", "\n".join(lines + noise_runs(tank_runs, first=len(runs))), len(tank_runs))
    return [fixtures, tank]


def density_at(frequency, spectrum, at):
    """Density at one frequency, interpolated on log scales."""
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(spectrum))))


def tone_gains(fit, tones=TONES):
    """|phase| / injected current * offset (rad Hz/A) of each tone of a phase fit."""
    return {name: abs(fit.tones[name][1]) / amplitude * fit.tones[name][0] for name, _, _, _, amplitude in tones}


def injection(band, vtune, vdd, steps=STEPS_PER_CYCLE, tag="injection"):
    """(waveforms, phase fit, kick centre times) of the injection and kick transient."""
    deck, kicks, stop = oscillator_deck(band, vtune, vdd, steps=steps)
    where = spicerun.folder()
    (where / "transient.txt").unlink(missing_ok=True)
    spicerun.run(tag, deck, title="oscillator injection and kicks")
    table = spicerun.read_table(where / "transient.txt", ["v(tankp)", "v(tankn)", "v(xvco.sp)", "v(xvco.g4)"])
    difference = table["v(tankp)"] - table["v(tankn)"]
    tones = {name: (tone_frequency(side, offset), side) for name, _, side, offset, _ in TONES}
    return table, phase_fit(table["time"], difference, SETTLE_S, stop, tones, kicks), kicks


def oscillator_parts(f, gains, push, core_white, core_low, tail_white, tail_low, tank_white):
    """Free-running phase density of the cores, the tails and the tank at the offsets f.

    Beside the carrier each core's noise reaches the phase through the source node's tones, and both
    cores add, each with its own uncorrelated noise. Near the offset itself it acts through one side's
    share of the settled pushing, which push gives for both sides at once (Hz/A).
    """
    sides = [gains["source_upper"], gains["source_lower"]]
    one_side = push / 2
    return {
        "core": 2 * noise.injection_psd(f, sides, core_white, core_low, one_side),
        "tail": 2 * noise.injection_psd(f, sides, tail_white, tail_low, one_side),
        "tank": noise.injection_psd(f, [gains["tank_upper"], gains["tank_lower"]], tank_white),
    }


def oscillator_noise(f, setting=None, tail_code=None):
    """Oscillator phase density at the offsets f, from the injection transient and the device noise.

    setting is the (band, vtune) for 6.4 GHz, searched for here when not given, and tail_code the calibrated
    tail code at which the pushing is measured, also found here when not given.
    """
    vdd = spicerun.corner()["vdd"]
    band, vtune = setting or oscillator.setting_for(CARRIER_HZ, start=oscillator.TOP_CODE_START_BAND)
    if tail_code is None:
        tail_code = calibrated_tail()

    # injection and kick transient
    table, fit, kicks = injection(band, vtune, vdd)
    t = table["time"]
    difference = table["v(tankp)"] - table["v(tankn)"]
    gains = tone_gains(fit)
    sensitivity = fit.kick_steps / KICK_CHARGE_C

    # bias of the core over one cycle, and of the tail
    edges = measure.crossings(t, difference, 0.0, +1)
    points = cycle_points(t, difference, {"gate": table["v(tankp)"], "source": table["v(xvco.sp)"]},
                          edges, kicks[0] - KICK_WIDTH_S)
    settled = (t >= SETTLE_S) & (t < kicks[0])
    tail_gate = float(np.mean(table["v(xvco.g4)"][settled]))
    tail_drain = float(np.mean(table["v(xvco.sp)"][settled]))

    # device noise at those points
    netlist = spicerun.environment_path("SIGNOFF_NETLIST").read_text()
    decks = device_noise_decks(netlist, vdd, points, tail_gate, tail_drain, band, vtune)
    count = sum(runs for _, _, runs in decks)
    clear_noise(count)
    log = "\n".join(spicerun.run(name, deck, title="oscillator device noise") for name, deck, _ in decks)
    found = re.search(r"^tail_unit_current = (\S+)", log, re.M)
    if not found:
        raise spicerun.SimulationError("the device noise deck printed no tail unit current")
    unit_current = float(found.group(1))
    push = pushing(band, vtune, vdd, tail_code) / unit_current
    spectra = read_noise(count, "oscillator device noise")
    core, tail, tail_gain, tank, gate_line = spectra[:-4], spectra[-4], spectra[-3], spectra[-2], spectra[-1]

    carrier = fit.carrier_hz
    core_white = np.array([density_at(frequency, density, carrier) for frequency, density, _ in core])
    core_low = np.array([np.exp(np.interp(np.log(f), np.log(frequency), np.log(density)))
                         for frequency, density, _ in core])
    tail_white = density_at(tail[0], tail[1], carrier)
    tail_low = np.exp(np.interp(np.log(f), np.log(tail[0]), np.log(tail[1])))
    tank_white = density_at(tank[0], tank[1], carrier)

    # Flicker reaches the phase through the settled pushing, because the 200 MHz tone and the kicks see
    # only the first nanoseconds of the swing's settling and gave 2.7 to 4.8 and 0.24 to 2 times the
    # settled figure over the corners.
    by_part = oscillator_parts(f, gains, push, core_white.mean(), core_low.mean(axis=0), tail_white, tail_low,
                               tank_white)

    # the reference mirror's noise reaches both tails alike, so its components beside the carrier cancel
    transconductance = np.sqrt(density_at(tail_gain[0], tail_gain[2] / tail_gain[1], 1e6)
                               / density_at(tail[0], tail[2] / tail[1], 1e6))
    mirror = transconductance ** 2 * np.exp(np.interp(np.log(f), np.log(gate_line[0]), np.log(gate_line[2])))
    by_part["mirror"] = noise.injection_psd(f, [], 0.0, mirror, push)

    # impulse sensitivity at the same phases as the device points
    phases = 2 * np.pi * np.arange(CYCLE_POINTS) / CYCLE_POINTS
    order = np.argsort(fit.kick_phases)
    at_points = np.interp(phases, fit.kick_phases[order], sensitivity[order], period=2 * np.pi)
    flicker = np.clip(core_low - core_white[:, None], 0, None)
    tail_flicker = np.clip(tail_low - tail_white, 0, None)
    isf = {
        "core": 2 * noise.isf_psd(f, at_points, core_white, flicker),
        "tail": 2 * noise.isf_psd(f, at_points, np.full(CYCLE_POINTS, tail_white),
                                  np.broadcast_to(tail_flicker, (CYCLE_POINTS, f.size))),
    }
    c0_half, c1 = noise.isf_harmonics(sensitivity, fit.kick_phases)
    isf["mirror"] = (2 * c0_half) ** 2 * mirror / (2 * np.pi * f) ** 2
    return {
        "band": band, "vtune": vtune, "carrier_hz": carrier, "amplitude_v": fit.amplitude_v,
        "tail_code": tail_code, "gains": gains, "tones": fit.tones, "isf_c0_half": c0_half, "isf_c1": c1,
        "pushing": push,
        "sensitivity": sensitivity, "kick_phases": fit.kick_phases, "residual_s": fit.residual_s,
        "core_white": core_white, "tail_white": tail_white, "tank_white": tank_white,
        "by_part": by_part, "isf": isf,
    }


# detector, pump and dividers

EDGE_STEPS_PER_CYCLE = 50
EDGE_STOP_S = 12e-9
EDGE_FREQUENCIES = "dec 2 1e8 1e10"
WHITE_HZ = 1e9
HOLD_FARAD = 1.0
OPEN_FARAD = 1e-18

# each path in signal order, as (instance, cell, nodes); the last node's last rising edge anchors it
UP_PATH = [("xpfd", "pfd", ["upn", "upq", "upi", "up"])]
DOWN_PATH = [("xpfd", "pfd", ["dnn", "dnq", "dni", "dn"])]
DIVIDER_PATH = [
    ("xdiv", "div2_cml", ["gn", "bn", "cn", "clk_div2"]),
    ("xtspc", "div_tspc", ["qb1", "q1", "qb2", "q2", "qb3", "q3", "qb4", "fb4", "fbn", "fb"]),
]

EDGE_BLOCKS = {
    "xpfd": ("pfd", "ref_in fb_in cp_en up upb dn dnb ref_buf vdd 0"),
    "xdiv": ("div2_cml", "tankp tankn clk_div2 ib_div vdd 0"),
    "xtspc": ("div_tspc", "clk_div2 ref_buf fb fb_half clk_logic vdd 0"),
    "xpfdl": ("pfd", "ref_in fb 0 upl upbl dnl dnbl ref_bufl vdd 0"),
}


def subckt_nets(text, subckt):
    """(ports, every net) of a subcircuit in a netlist; a device's nets are the words before its model."""
    ports, body = subckt_body(text, subckt)
    nets = list(ports)
    for words in body:
        model = next((index for index, word in enumerate(words) if "=" in word), len(words)) - 1
        for net in words[1:model]:
            if net not in nets:
                nets.append(net)
    return ports, nets


def block_nets(text):
    """{top-level net: (instance, local net)} for every net of the edge blocks but the supplies."""
    found = {}
    for instance, (cell, connections) in EDGE_BLOCKS.items():
        ports, nets = subckt_nets(text, cell)
        outside = dict(zip(ports, connections.split()))
        for net in nets:
            top = outside.get(net, f"{instance}.{net}")
            if top not in ("vdd", "0"):
                found.setdefault(top, (instance, net))
    return found


def top_net(instance, net):
    cell, connections = EDGE_BLOCKS[instance]
    return net if net in connections.split() else f"{instance}.{net}"


def bias_lines(vdd, consumed=("ib_div", "ib_cp")):
    """Supply and bias, with diode stand-ins on the outputs that have no consumer in the deck."""
    stand_ins = {
        "ib_vco": "w=4u l=0.5u ng=2", "ib_div": "w=4u l=0.3u ng=2", "ib_post": "w=4u l=0.3u ng=2",
        "ib_out": "w=2u l=0.2u ng=1", "ib_peak": "w=1u l=0.5u ng=1", "ib_cp": "w=1u l=0.5u ng=1",
    }
    lines = [f"vsupply vdd 0 {vdd}", "xbias ib_vco ib_div ib_post ib_out ib_peak ib_cp vhold vdd 0 bias"]
    lines += [f"xml{index} {net} {net} 0 0 sg13_lv_nmos {size}"
              for index, (net, size) in enumerate(stand_ins.items()) if net not in consumed]
    return lines


def edge_circuit(vdd, amplitude):
    """Detector with its pump and filter, and the feedback dividers on a tank-like drive, with real loads."""
    pulse = f"pulse(0 {vdd} 0.3n 30p 30p 2.47n 5n)"
    lines = [
        *bias_lines(vdd),
        "",
        "* reference and feedback in phase, so that only the reset overlap drives the pump",
        f"vref refs 0 {pulse}",
        "xrref refs ref_in 0 rppd w=1u l=1u b=0",
        f"vfb fbs 0 {pulse}",
        "xrfb fbs fb_in 0 rppd w=1u l=1u b=0",
        pfdcp_bench.pump_enable(vdd, ramp=30e-12),
        f"xpfd {EDGE_BLOCKS['xpfd'][1]} pfd",
        f"vholdon hold 0 {vdd}",
        "xcp up upb dn dnb hold vctrl vhold ib_cp vdd 0 cp",
        "xlpf vctrl vtune 0 lpf",
        "",
        "* tank drive at the oscillator's swing and common mode",
        f"vtp tankps 0 sin({0.75 * vdd:.4f} {amplitude:.4f} {CARRIER_HZ:.6e} 0 0 0)",
        f"vtn tankns 0 sin({0.75 * vdd:.4f} {amplitude:.4f} {CARRIER_HZ:.6e} 0 0 180)",
        "xrtp tankps tankp 0 rppd w=4u l=0.5u b=0",
        "xrtn tankns tankn 0 rppd w=4u l=0.5u b=0",
        f".ic v(xdiv.mp)={vdd} v(xdiv.mn)={vdd - 0.3:.3f}",
        f"xdiv {EDGE_BLOCKS['xdiv'][1]} div2_cml",
        f"xtspc {EDGE_BLOCKS['xtspc'][1]} div_tspc",
        "",
        "* feedback into a second detector, held in reset, and the logic clock loads",
        f"xpfdl {EDGE_BLOCKS['xpfdl'][1]} pfd",
        "xcul upl 0 cap_cmim w=2u l=2u",
        "xcdl dnl 0 cap_cmim w=2u l=2u",
        "xlph fhl fb_half vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1",
        "xlnh fhl fb_half 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1",
        "xlpl cll clk_logic vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1",
        "xlnl cll clk_logic 0 0 sg13_lv_nmos w=1u l=0.13u ng=1",
        "cwfb fb 0 10f",
        "cwlogic clk_logic 0 20f",
    ]
    return lines


def edge_deck(vdd, amplitude, nets):
    step = 1 / (CARRIER_HZ * EDGE_STEPS_PER_CYCLE)
    probes = " ".join(f"v({net})" for net in sorted(nets))
    lines = edge_circuit(vdd, amplitude)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.6e} {EDGE_STOP_S:.6e} 0 {step:.6e}",
              f"wrdata edges.txt {probes}", ".endc"]
    return "\n".join(lines)


def path_crossings(t, waves, path):
    """(net, time, slope, swing) at each net's switching point on the way to the path's last rising edge.

    Each net switches at the middle of its own swing, and the edge taken is the last one before
    the next net's edge.
    """
    chain = [top_net(instance, net) for instance, _, nets in path for net in nets]
    found = []
    later = None
    for net in reversed(chain):
        v = waves[net]
        low, high = float(np.min(v)), float(np.max(v))
        if high - low < 0.1:
            raise ValueError(f"{net} does not switch")
        level = 0.5 * (low + high)
        times = measure.crossings(t, v, level, +1) if later is None else np.sort(np.concatenate(
            [measure.crossings(t, v, level, +1), measure.crossings(t, v, level, -1)]))
        if later is not None:
            times = times[times < later]
        if times.size == 0:
            raise ValueError(f"{net} has no edge before the next stage's")
        when = float(times[-1])
        index = np.searchsorted(t, when)
        slope = (v[index] - v[index - 1]) / (t[index] - t[index - 1])
        found.append((net, when, float(slope), high - low))
        later = when
    return found[::-1]


def hold_lines(nets):
    """Every net held at its bias through a feed inductor and shorted by a large capacitor."""
    lines = []
    for index, net in enumerate(sorted(nets)):
        lines += [f"vh{index} hold{index} 0 0", f"lh{index} hold{index} {net} {FEED_HENRY:g}",
                  f"ch{index} {net} 0 {HOLD_FARAD:g}", f"ih{index} 0 {net} dc 0 ac 1"]
    return lines


def switching_noise_deck(vdd, nets, crossings, t, waves):
    """The edge blocks alone, every net held at its value at each crossing, the crossing's own net left free."""
    index_of = {net: index for index, net in enumerate(sorted(nets))}
    lines = [f"vsupply vdd 0 {vdd}"]
    lines += [f"{instance} {connections} {cell}" for instance, (cell, connections) in EDGE_BLOCKS.items()]
    lines += hold_lines(nets)
    runs = []
    freed = None
    for net, when, _, _ in crossings:
        alters = [f"alter vh{index_of[other]} dc={np.interp(when, t, waves[other]):.6f}" for other in sorted(nets)]
        if freed is not None:
            alters.append(f"alter ch{freed} {HOLD_FARAD:g}")
        freed = index_of[net]
        alters.append(f"alter ch{freed} {OPEN_FARAD:g}")
        runs.append((f"v({net})", f"ih{freed}", alters))
    return "\n".join(lines + noise_runs(runs, EDGE_FREQUENCIES)), len(runs)


def stage_jitter(frequency, current_density, output_density, slope, swing):
    """rms timing noise of one switching node (s).

    The node's white noise current is integrated onto its capacitance for the time the edge takes
    to reach the middle of its swing, and divided by the slope there.
    """
    white = density_at(frequency, current_density, WHITE_HZ)
    impedance = np.sqrt(output_density[-1] / current_density[-1])
    capacitance = 1 / (2 * np.pi * frequency[-1] * impedance)
    duration = 0.5 * swing / abs(slope)
    return float(np.sqrt(white * duration / 2) / (capacitance * abs(slope)))


def pulse_widths(t, v, start):
    """Widths of the high pulses of v after start, at half its swing."""
    level = 0.5 * (float(np.min(v)) + float(np.max(v)))
    rising = measure.crossings(t, v, level, +1)
    falling = measure.crossings(t, v, level, -1)
    rising = rising[rising > start]
    widths = [falling[falling > edge][0] - edge for edge in rising if np.any(falling > edge)]
    if not widths:
        raise ValueError(f"no whole pulse after {start}")
    return np.array(widths)


def pump_deck(vdd, vctrl):
    """The pump with both currents flowing into a held vctrl, and the filter alone with its input open."""
    lines = [*bias_lines(vdd, consumed=("ib_cp",)),
             f"vup up 0 {vdd}", "vupb upb 0 0", f"vdn dn 0 {vdd}", "vdnb dnb 0 0", "vholdoff hold 0 0",
             "xcp up upb dn dnb hold vctrl vhold ib_cp vdd 0 cp", *held_node("ctrl", "vctrl", vctrl), "",
             "xlpf fctrl ftune 0 lpf", *held_node("fctrl", "fctrl", vctrl)]
    runs = [("v(vctrl)", "ictrl", []), ("v(ftune)", "ifctrl", [])]
    return "\n".join(lines + noise_runs(runs)), len(runs)


def edge_noise(amplitude):
    """Timing noise per edge of the detector and the feedback path, and the pump's on time."""
    vdd = spicerun.corner()["vdd"]
    netlist = spicerun.environment_path("SIGNOFF_NETLIST").read_text()
    nets = block_nets(netlist)
    where = spicerun.folder()
    (where / "edges.txt").unlink(missing_ok=True)
    spicerun.run("edges", edge_deck(vdd, amplitude, nets), title="detector and dividers")
    table = spicerun.read_table(where / "edges.txt", [f"v({net})" for net in sorted(nets)])
    t = table["time"]
    waves = {net: table[f"v({net})"] for net in nets}

    # the detector's share is the leading edges of its two pulses, whose difference sets the pump charge
    paths = {"dividers": path_crossings(t, waves, DIVIDER_PATH),
             "detector": path_crossings(t, waves, UP_PATH) + path_crossings(t, waves, DOWN_PATH)}
    crossings = [crossing for found in paths.values() for crossing in found]
    deck, count = switching_noise_deck(vdd, nets, crossings, t, waves)
    clear_noise(count)
    spicerun.run("switching", deck, title="noise at the switching points")
    spectra = read_noise(count, "switching points")
    by_net = {net: stage_jitter(frequency, current, output, slope, swing)
              for (net, _, slope, swing), (frequency, current, output) in zip(crossings, spectra)}

    # the pump's currents flow for the pulse widths of a loop in lock
    start = EDGE_STOP_S / 2
    on_time = 0.5 * (pulse_widths(t, waves["up"], start).mean() + pulse_widths(t, waves["dn"], start).mean())
    sigma = {name: float(np.sqrt(sum(by_net[net] ** 2 for net, *_ in found))) for name, found in paths.items()}
    return sigma, by_net, float(on_time)


def pump_noise(vctrl, f):
    """(pump current density at the offsets f in A^2/Hz before gating, its white part, filter output density)."""
    vdd = spicerun.corner()["vdd"]
    deck, count = pump_deck(vdd, vctrl)
    clear_noise(count)
    spicerun.run("pump_noise", deck, title="pump and filter noise")
    (frequency, current, _), (filter_frequency, _, filter_output) = read_noise(count, "pump and filter noise")
    low = np.exp(np.interp(np.log(f), np.log(frequency), np.log(current)))
    white = density_at(frequency, current, WHITE_HZ)
    tune = np.exp(np.interp(np.log(f), np.log(filter_frequency), np.log(filter_output)))
    return low, white, tune


def pump_density(white, low, on_time, f_ref):
    """Pump current density into the filter (A^2/Hz) from its density with both currents on.

    White noise folds into the pulses, so it scales by the duty, and flicker by the duty squared.
    """
    duty = on_time * f_ref
    return noise.gated_density(white, on_time, f_ref) + duty ** 2 * np.clip(np.asarray(low) - white, 0, None)


def calibrated_tail():
    """The tail code that the amplitude calibration picks at the corner, as the loop bench finds it."""
    return oscillator.calibrated_tail(oscillator.CALIBRATION_BAND, oscillator.MID_V,
                                      start=oscillator.CALIBRATION_START_CODE)


@dataclass
class Budget:
    offsets: np.ndarray
    densities: dict
    jitters: dict
    total: float
    oscillator: dict
    details: dict


def budget(loop, setting=None, tail_code=None):
    """Output phase density and rms jitter of every source at the signoff corner."""
    loop = as_loop(loop)
    corner = spicerun.corner()
    f = noise.offsets()

    oscillator_part = oscillator_noise(f, setting, tail_code)
    sigma, by_net, on_time = edge_noise(oscillator_part["amplitude_v"] / 2)
    pump_low, pump_white, tune_density = pump_noise(oscillator_part["vtune"], f)

    pump_current = pump_density(pump_white, pump_low, on_time, loop.f_ref)
    from_r1, from_r3 = noise.filter_voltages(loop, f)
    tune = noise.vtune_transfer(loop, f)
    reference = noise.reference_transfer(loop, f)
    free_running = sum(oscillator_part["by_part"].values())

    densities = {
        "oscillator": noise.shaped(free_running, noise.oscillator_transfer(loop, f)),
        "pump": noise.shaped(pump_current, noise.pump_transfer(loop, f)),
        "r1": noise.shaped(noise.resistor_density(loop.r1, corner["temp"]), from_r1 * tune),
        "r3": noise.shaped(noise.resistor_density(loop.r3, corner["temp"]), from_r3 * tune),
        "dividers": noise.shaped(noise.edge_phase_density(sigma["dividers"], loop.f_ref, f), reference),
        "detector": noise.shaped(noise.edge_phase_density(sigma["detector"], loop.f_ref, f), reference),
    }
    jitters = {name: noise.rms_jitter(density, f, loop.n * loop.f_ref) for name, density in densities.items()}

    # cross-checks: the impulse sensitivity in place of the source node's tones, and the filter's own .noise
    source_parts = ("core", "tail", "mirror")
    source_tones = sum(oscillator_part["by_part"][part] for part in source_parts)
    source_isf = sum(oscillator_part["isf"][part] for part in source_parts)
    isf_free = source_isf + oscillator_part["by_part"]["tank"]
    at_1mhz = np.searchsorted(f, 1e6)
    filter_model = (noise.resistor_density(loop.r1, corner["temp"]) * np.abs(from_r1) ** 2
                    + noise.resistor_density(loop.r3, corner["temp"]) * np.abs(from_r3) ** 2)
    predicted = oscillator_part["isf_c1"] / (4 * np.pi)
    measured = np.sqrt(0.5 * (oscillator_part["gains"]["source_upper"] ** 2
                              + oscillator_part["gains"]["source_lower"] ** 2))
    details = {
        "oscillator_isf_ps": noise.rms_jitter(noise.shaped(isf_free, noise.oscillator_transfer(loop, f)), f,
                                              loop.n * loop.f_ref) * 1e12,
        "isf_agreement_db": 10 * np.log10(source_isf[at_1mhz] / source_tones[at_1mhz]),
        "tone_isf_ratio": predicted / measured,
        "low_tone_isf_ratio": (abs(oscillator_part["isf_c0_half"]) / (2 * np.pi)
                               / oscillator_part["gains"]["source_low"]),
        "pushing_mhz_per_ma": oscillator_part["pushing"] * 1e-9,
        "low_tone_pushing_ratio": 2 * oscillator_part["gains"]["source_low"] / oscillator_part["pushing"],
        "free_running_1mhz_dbc": float(noise.ssb_dbc(free_running[at_1mhz])),
        "filter_check_db": 10 * np.log10(tune_density[at_1mhz] / filter_model[at_1mhz]),
        "reset_overlap_ps": on_time * 1e12,
        "divider_edge_fs": sigma["dividers"] * 1e15,
        "detector_edge_fs": sigma["detector"] * 1e15,
        "kick_fit_residual_fs": oscillator_part["residual_s"] * 1e15,
        "by_net_fs": {net: value * 1e15 for net, value in by_net.items()},
        "free_running": free_running, "isf_free_running": isf_free,
    }
    for part, density in oscillator_part["by_part"].items():
        shaped_part = noise.shaped(density, noise.oscillator_transfer(loop, f))
        details[f"oscillator_{part}_ps"] = noise.rms_jitter(shaped_part, f, loop.n * loop.f_ref) * 1e12
    total = noise.combine(jitters.values())
    return Budget(f, densities, jitters, total, oscillator_part, details)


def jitter_by_source(loop):
    """(total rms jitter in s, {source: rms jitter in s}) at 6.4 GHz from 10 kHz to 100 MHz, at the signoff corner.

    An estimate from simulated sensitivities and device noise: ngspice's transient is noiseless.
    """
    found = budget(loop)
    return found.total, dict(found.jitters)


def save(found, path):
    arrays = {f"density_{name}": density for name, density in found.densities.items()}
    np.savez(path, offsets=found.offsets, free_running=found.details["free_running"],
             isf_free_running=found.details["isf_free_running"],
             **{f"part_{name}": density for name, density in found.oscillator["by_part"].items()}, **arrays)


def step_figures(fit):
    """The figures that the step count may move: each tone's gain and the sensitivity's two harmonics."""
    c0_half, c1 = noise.isf_harmonics(fit.kick_steps / KICK_CHARGE_C, fit.kick_phases)
    return {**tone_gains(fit), "isf_c0_half": c0_half, "isf_c1": c1}


def step_changes(figures, reference):
    """Relative change (%) of each figure from its value in the reference run."""
    if set(figures) != set(reference):
        raise ValueError("the two runs give different figures")
    return {name: 100 * (figures[name] / reference[name] - 1) for name in reference}


def corner_environment(run, out):
    """The environment of a jitter bench run folder, its setting read from its figures, writing into out."""
    log = (run / "command.log").read_text()

    # ngspice loads the kit's OSDI models from a start-up file beside the deck, which signoff provides for its own runs
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", out / ".spiceinit")
    os.environ.update({"PDK": kit.name, "SIGNOFF_HEADER": str(run / "header.spice"), "SIGNOFF_NETLIST": str(run / "cells.spice"),
                       "SIGNOFF_DIR": str(out), "SIGNOFF_CORNER": run.name})
    return int(spicerun.printed(log, "nominal_band", run)), spicerun.printed(log, "nominal_vtune_v", run)


def main():
    parser = argparse.ArgumentParser(description="gains of the injection transient at two step counts")
    parser.add_argument("run", type=Path, help="a jitter bench run folder, build/.../spec/jitter/slow")
    parser.add_argument("out", type=Path)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--steps", type=int, nargs="+", default=[STEPS_PER_CYCLE, CHECK_STEPS_PER_CYCLE],
                        help="step counts a cycle, each compared with the last")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    band, vtune = corner_environment(arguments.run, arguments.out)
    os.environ.update({"SIGNOFF_VDD": str(arguments.vdd), "SIGNOFF_TEMP": str(arguments.temp)})

    found = []
    for steps in arguments.steps:
        start = spicerun.cpu_seconds()
        found.append(step_figures(injection(band, vtune, arguments.vdd, steps, tag=f"injection_{steps}")[1]))
        print(f"steps_{steps}_cpu_s = {spicerun.cpu_seconds() - start:.1f}")
        for name, value in found[-1].items():
            print(f"steps_{steps}_{name} = {value:.6g}")
    for steps, figures in zip(arguments.steps[:-1], found):
        changes = step_changes(figures, found[-1])
        for name, value in changes.items():
            print(f"steps_{steps}_change_{name}_pct = {value:+.3f}")
        print(f"steps_{steps}_change_worst_pct = {max(abs(value) for value in changes.values()):.3f}")


if __name__ == "__main__":
    main()
