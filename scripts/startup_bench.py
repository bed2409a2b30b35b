"""Start-up margin of the oscillator at the reset codes, from an operating point and an AC analysis."""

import itertools
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import oscillator  # noqa: E402
import spicerun  # noqa: E402

BAND = oscillator.BANDS - 1
VTUNE_V = oscillator.WINDOW_V[0]
TAIL_CODE = 31
DRIVE_A = 1e-6
SWEEP_HZ = (4e9, 9e9)
SWEEP_POINTS = 2501
SCALES = (1.0, 0.5, 0.0)
CORE_MODEL = "sg13_lv_nmos"

# psp instance inside the kit's device subcircuit
KIT_DEVICE = "nsg13_lv_nmos"
TANK_PORTS = ("tankp", "tankn")

# series resistor inside the kit's cap_cmim, used as an ammeter on the varactor's dc blocks
CMIM_SERIES = "r1"
CMIM_INNER = "1"

# top-level instances on the tank, grouped for the loss table
LOSS_GROUPS = {
    "coil": ("xcoil",),
    "cores": ("xvco",),
    "bank": ("xbank",),
    "dividers": ("xdiv2", "xpost"),
    "peakdet": ("xpeak",),
}
LOSS_NAMES = ("coil", "cores", "varactor", "bank", "dividers", "peakdet")
REPORT_HZ = 6.4e9

# start-up transient, run at the slow corner and -40 C only
TRANSIENT_CORNER = ("slow", -40.0)
TRANSIENT_S = 12e-9
TRANSIENT_KICK_V = 0.003
SWING_TIMES_S = (2e-9, 5e-9, 8e-9)
SWING_WINDOW_S = 0.5e-9

# swing hold and divider sensitivity
TEMP_ENDS = (-40.0, 105.0)
HOLD_SETTLE_S = 6e-9
SWEEP_CORNER = "slow"
DIVIDER_HZ = (5.8e9, 6.8e9, 7.5e9)
DIVIDER_SWINGS_V = tuple(round(0.03 * 1.25 ** step, 4) for step in range(16))
DIVIDER_SETTLE_S = 1e-9
DIVIDER_MEASURE_S = 1e-9
# a divider running free near half the input reads within a few percent, so only a locked one passes
DIVIDER_TOLERANCE = 0.01
DIVIDER_FULL_SWING = 0.6
DIVIDER_PROBES = ["v(clk_div2)", "v(tankp)", "v(tankn)"]

# device stress at both ends of the control window, in band 0, where the swing is largest. The swing stops
# growing about 2 ns after the kick. The varactor gates' bias then drifts over some 20 ns through their dc
# blocks, and the figure drifts with it by a few percent, so it is read at the start of the settled swing.
STRESS_BAND = 0
STRESS_ENDS_V = oscillator.WINDOW_V
STRESS_SETTLE_S = 2e-9
STRESS_WINDOW_S = 0.5e-9
STRESS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = "dgsb"
# kit devices without a transistor in them; any other model outside the netlist's subcircuits stops the scan
PASSIVE_MODELS = ("cap_cmim", "rppd", "rsil", "rhigh")

# the amplitude search goes on from the code where the first try's swing, taken as rising in proportion to the
# tail code less an offset, reaches the detector's trip. Runs at both temperature ends of the typical and slow
# corners put the trip between 0.477 and 0.488 V and the offset at 4 to 6 codes. They set only the order of the tries.
TRIP_SWING_V = 0.48
SWING_OFFSET_CODE = 5


def statements(text):
    """Word lists of a netlist's lines, lower case, continuation lines joined and comments dropped."""
    joined = re.sub(r"\n[ \t]*\+", " ", text)
    for line in joined.splitlines():
        words = line.split("$")[0].lower().split()
        if words and not words[0].startswith("*"):
            yield words


def subcircuits(text):
    """{name: (ports, [instance words])} of every .subckt in a netlist."""
    found = {}
    current = None
    for words in statements(text):
        if words[0] == ".subckt":
            if current is not None:
                raise ValueError(f"a .subckt line inside .subckt {current[0]}")
            if len(words) < 2:
                raise ValueError("a .subckt line without a name")
            current = (words[1], [word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            if current[0] in found:
                raise ValueError(f".subckt {current[0]} is defined twice")
            found[current[0]] = current[1:]
            current = None
        elif current is not None:
            current[2].append(words)
    if current is not None:
        raise ValueError(f".subckt {current[0]} has no .ends")
    return found


def subcircuit(text, name):
    """(ports, [instance words]) of one .subckt in a netlist."""
    found = subcircuits(text)
    if name not in found:
        raise ValueError(f"the netlist has no .subckt {name}")
    return found[name]


def cores(text):
    """{tank port: (drain, source, [device names])} for the core transistors of vco.

    A core is an NMOS of the kit whose gate is a tank port. Every device on one side must share
    its drain and source, so that one scale on their gm moves the side as a single transconductor.
    """
    ports, instances = subcircuit(text, "vco")
    missing = [port for port in (*TANK_PORTS, "vdd") if port not in ports]
    if missing:
        raise ValueError(f".subckt vco lacks the ports {', '.join(missing)}")
    found = {}
    for words in instances:
        if not words[0].startswith("x") or len(words) < 6 or words[5] != CORE_MODEL:
            continue
        if any(word == "rfmode=1" for word in words[6:]):
            continue
        drain, gate, source = words[1:4]
        if gate not in TANK_PORTS:
            continue
        side = found.setdefault(gate, (drain, source, []))
        if (drain, source) != side[:2]:
            raise ValueError(f"core devices on {gate} do not share drain and source ({words[0]})")
        side[2].append(words[0])
    for port in TANK_PORTS:
        if port not in found:
            raise ValueError(f"vco has no core transistor with its gate on {port}")
    if len(found[TANK_PORTS[0]][2]) != len(found[TANK_PORTS[1]][2]):
        raise ValueError("the two cores have different device counts")
    return found, ports


def varactor_blocks(text):
    """[(cap instance, tank port, port is its plus pin)] for each dc block between a tank port and a varactor gate."""
    _, instances = subcircuit(text, "vco")
    gates = {words[2] for words in instances
             if words[0].startswith("x") and len(words) >= 6 and "rfmode=1" in words[6:]}
    blocks = []
    for words in instances:
        if len(words) < 4 or words[3] != "cap_cmim":
            continue
        plus, minus = words[1:3]
        if plus in TANK_PORTS and minus in gates:
            blocks.append((words[0], plus, True))
        elif minus in TANK_PORTS and plus in gates:
            blocks.append((words[0], minus, False))
    if not blocks or {port for _, port, _ in blocks} != set(TANK_PORTS):
        raise ValueError("vco has no varactor dc blocks on both tank ports")
    return blocks


def admittance(current, voltage):
    """Admittance (S) from a driving current and the complex voltage across it."""
    voltage = np.asarray(voltage, dtype=complex)
    if voltage.ndim != 1 or voltage.size < 2:
        raise ValueError("admittance needs a voltage array of two or more points")
    if not np.all(np.isfinite(voltage)) or np.any(voltage == 0):
        raise ValueError("admittance needs finite, non-zero voltages")
    if not np.isfinite(current) or current == 0:
        raise ValueError(f"drive current {current!r} is not a finite, non-zero number")
    return current / voltage


def checked_sweep(frequency, *arrays):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the sweep needs three or more rising frequencies")
    for array in arrays:
        if np.shape(array) != frequency.shape or not np.all(np.isfinite(array)):
            raise ValueError("a sweep array does not match its frequencies or is not finite")
    return frequency


def zero_crossings(frequency, values, rising=None):
    """Frequencies where the real array values crosses zero, by linear interpolation."""
    values = np.asarray(values, dtype=float)
    before, after = values[:-1], values[1:]
    found = (np.sign(before) != np.sign(after)) & (after != before)
    if rising is True:
        found &= after > before
    elif rising is False:
        found &= after < before
    index = np.flatnonzero(found)
    share = -before[index] / (after[index] - before[index])
    return frequency[index] + share * (frequency[index + 1] - frequency[index])


def resonance(frequency, values):
    """Parallel resonance of an admittance, where its susceptance rises through zero.

    When the sweep holds several, the one with the least admittance magnitude is taken.
    """
    frequency = checked_sweep(frequency, values)
    values = np.asarray(values, dtype=complex)
    crossings = zero_crossings(frequency, values.imag, rising=True)
    if crossings.size == 0:
        raise ValueError("the admittance has no parallel resonance inside the sweep")
    magnitude = np.abs(values)
    return float(min(crossings, key=lambda f: np.interp(f, frequency, magnitude)))


def critical_scale(scales, admittances):
    """Scale on the cores' gm that puts a zero of the admittance on the frequency axis, at each frequency.

    This is the start-up condition Za + Zp = 0 of the negative-resistance model (Doctoral thesis on
    the analysis and design of CMOS LC and crystal oscillators for communication systems, section 2.4.1,
    eq. 2.41 and 2.42) applied to the whole simulated network, so the (gm C3)^2 term that eq. 2.47
    drops is kept. The network is linear in one transconductance g, so its admittance is bilinear,
    Y(g) = (a + b g) / (1 + c g), like eq. 2.44, and three runs at distinct scales fix a, b and c.
    The admittance vanishes, and a natural frequency sits on the jw axis, at g = -a / b.
    """
    scales = np.asarray(scales, dtype=float)
    values = np.asarray(admittances, dtype=complex)
    if scales.shape != (3,) or len(set(scales.tolist())) != 3:
        raise ValueError("critical_scale needs exactly three distinct scales")
    if values.ndim != 2 or values.shape[0] != 3 or values.shape[1] < 3 or not np.all(np.isfinite(values)):
        raise ValueError("critical_scale needs three finite admittance sweeps of equal length")
    matrix = np.empty((values.shape[1], 3, 3), dtype=complex)
    matrix[:, :, 0] = 1
    matrix[:, :, 1] = scales
    matrix[:, :, 2] = -(scales * values.T)
    try:
        a, b, _ = np.linalg.solve(matrix, values.T[:, :, None])[:, :, 0].T
    except np.linalg.LinAlgError:
        raise ValueError("the admittance sweeps do not change with the scale on gm") from None
    if np.any(b == 0):
        raise ValueError("the admittance does not depend on the cores' gm")
    return -a / b


def critical_point(frequency, scale, near_hz):
    """(frequency, scale) where the critical scale is real, taking the crossing nearest near_hz."""
    frequency = checked_sweep(frequency, scale)
    scale = np.asarray(scale, dtype=complex)
    crossings = zero_crossings(frequency, scale.imag)
    if crossings.size == 0:
        raise ValueError("no frequency in the sweep sustains oscillation at any real gm")
    where = float(min(crossings, key=lambda f: abs(f - near_hz)))
    value = float(np.interp(where, frequency, scale.real))
    if value <= 0:
        raise ValueError(f"critical scale {value:.4g} is not positive, so the tank loss sign is wrong")
    return where, value


def margin(gm, gm_critical):
    if not (np.isfinite(gm) and np.isfinite(gm_critical)) or gm <= 0 or gm_critical <= 0:
        raise ValueError(f"gm {gm!r} and critical gm {gm_critical!r} must be positive numbers")
    return gm / gm_critical


def startup_figures(frequency, sweeps, gm):
    """Figures from the admittance sweeps {scale: Y} at SCALES and the gm of one core (S)."""
    missing = [scale for scale in SCALES if scale not in sweeps]
    if missing:
        raise ValueError(f"admittance sweeps lack the scales {missing}")
    frequency = checked_sweep(frequency, *(sweeps[scale] for scale in SCALES))
    running = np.asarray(sweeps[1.0], dtype=complex)
    passive = np.asarray(sweeps[0.0], dtype=complex)
    f0 = resonance(frequency, running)
    scale = critical_scale(SCALES, [sweeps[scale] for scale in SCALES])
    _, scale_critical = critical_point(frequency, scale, f0)
    tank_loss = float(np.interp(f0, frequency, passive.real))
    if tank_loss <= 0:
        raise ValueError(f"tank loss conductance {tank_loss:.4g} S is not positive")
    return {
        "resonance": f0,
        "gm": gm,
        "gm_critical": scale_critical * gm,
        "tank_loss": tank_loss,
        "core_conductance": float(np.interp(f0, frequency, running.real)) - tank_loss,
        "gm_margin": margin(gm, scale_critical * gm),
    }


def loss_table(frequency, groups, total, at_hz):
    """{name: conductance (S)} of each loss group at at_hz, checked against the whole tank's loss.

    The cores' group holds the whole vco instance, so the varactor is taken out of it here.
    """
    frequency = checked_sweep(frequency, total, *groups.values())
    missing = [name for name in (*LOSS_GROUPS, "varactor") if name not in groups]
    if missing:
        raise ValueError(f"loss table lacks {', '.join(missing)}")
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise ValueError(f"{at_hz / 1e9:.3f} GHz is outside the sweep")
    table = {name: float(np.interp(at_hz, frequency, values)) for name, values in groups.items()}
    table["cores"] -= table["varactor"]
    whole = float(np.interp(at_hz, frequency, total))
    if abs(sum(table.values()) - whole) > 0.02 * abs(whole):
        raise ValueError(f"the loss groups add to {sum(table.values()) * 1e3:.3f} mS, "
                         f"not the tank's {whole * 1e3:.3f} mS")
    return {name: table[name] for name in LOSS_NAMES}


def swing_at(t, difference, time, window):
    """Differential peak swing over the window that ends at time."""
    t = np.asarray(t, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if t.shape != difference.shape or t.size < 2 or not np.all(np.isfinite(difference)):
        raise ValueError("a swing needs matching, finite time and voltage arrays")
    if not t[0] <= time - window or time > t[-1]:
        raise ValueError(f"{time} s is outside the run")
    inside = (t >= time - window) & (t <= time)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples in the window before {time} s")
    return 0.5 * float(np.ptp(difference[inside]))


def divides(t, output, input_hz, vdd):
    """Whether a divider output runs at half the input frequency with a near rail-to-rail swing."""
    stop = float(t[-1])
    start = stop - DIVIDER_MEASURE_S
    inside = np.asarray(t) >= start
    if np.ptp(np.asarray(output)[inside]) < DIVIDER_FULL_SWING * vdd:
        return False
    try:
        found = measure.mean_frequency(t, output, 0.5 * vdd, start, stop)
    except ValueError:
        return False
    return bool(abs(found / (0.5 * input_hz) - 1) < DIVIDER_TOLERANCE)


def sine_terms(swing, frequency):
    """Amplitude a side and frequency of the divider's input sines, as the deck and the session write them."""
    return f"{0.5 * swing:.5f}", f"{frequency:.6e}"


def divider_circuit(vdd, swing, frequency):
    amplitude, hertz = sine_terms(swing, frequency)
    return [
        "vsupply vdd 0 {vdd}",
        "xbias ib_vco ib_div ib_post ib_out ib_peak ib_cp vhold vdd 0 bias",
        *[f"xm{name} {name} {name} 0 0 sg13_lv_nmos w=4u l=1u" for name in ("ib_vco", "ib_post", "ib_out", "ib_peak", "ib_cp")],
        "",
        "* tank stand-in through a few hundred ohm of rppd a side, divider loaded by div_tspc",
        f"vinp sourcep 0 dc {{0.8*vdd}} sin({{0.8*vdd}} {amplitude} {hertz} 0 0 0)",
        f"vinn sourcen 0 dc {{0.8*vdd}} sin({{0.8*vdd}} {amplitude} {hertz} 0 0 180)",
        "xrinp sourcep tankp 0 rppd w=2u l=1u b=0",
        "xrinn sourcen tankn 0 rppd w=2u l=1u b=0",
        "xdiv2 tankp tankn clk_div2 ib_div vdd 0 div2_cml",
        "xdivt clk_div2 0 fb fb_half clk_logic vdd 0 div_tspc",
    ]


def divider_session_deck(vdd, start=None):
    """The divider deck that a session keeps loaded, started from the operating point start {node: V} when given."""
    lines = divider_circuit(vdd, DIVIDER_SWINGS_V[0], DIVIDER_HZ[0])
    if start:
        lines.append(".ic " + " ".join(f"v({node})={value:.15g}" for node, value in start.items()))
    return "\n".join([*lines, f".save {' '.join(DIVIDER_PROBES)}"])


def divider_commands(vdd, swing, frequency):
    """Session commands for one divider transient at the swing and frequency."""
    amplitude, hertz = sine_terms(swing, frequency)
    level = repr(0.8 * vdd)
    step = 1 / (frequency * oscillator.STEPS_PER_CYCLE)
    stop = DIVIDER_SETTLE_S + DIVIDER_MEASURE_S
    return [
        f"alter @vinp[sin] = [ {level} {amplitude} {hertz} 0 0 0 ]",
        f"alter @vinn[sin] = [ {level} {amplitude} {hertz} 0 0 180 ]",
        f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
    ]


def node_voltages(path):
    """{node: V} from a wrdata of every vector after an op, leaving out branch currents and device-internal nodes."""
    path = Path(path)
    if not path.is_file():
        raise spicerun.SimulationError(f"{path} was not written")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]) or len(lines[0]) < 2:
        raise spicerun.SimulationError(f"{path} is not one row of named values")
    try:
        values = [float(word) for word in lines[1]]
    except ValueError as error:
        raise spicerun.SimulationError(f"{path} has a value that is not a number: {error}") from None
    if not np.all(np.isfinite(values)):
        raise spicerun.SimulationError(f"{path} holds values that are not finite")

    # the first column is the scale
    nodes = {name.lower(): value for name, value in zip(lines[0][1:], values[1:]) if "#" not in name}
    if not nodes:
        raise spicerun.SimulationError(f"{path} holds no node voltage")
    return nodes


def divider_operating_point(vdd):
    """Operating point {node: V} of the divider deck.

    With its clock held, div_tspc leaves dynamic nodes near mid rail, where gmin stepping takes some 5000
    iterations. Every search run starts from this one instead, which is the same point because the sources
    sit at their dc level at t = 0 for any swing and frequency.
    """
    where = spicerun.folder()
    (where / "divider_op.txt").unlink(missing_ok=True)
    lines = divider_circuit(vdd, DIVIDER_SWINGS_V[0], DIVIDER_HZ[0])
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15", "op",
              "wrdata divider_op.txt all", ".endc"]
    spicerun.run("divider_op", "\n".join(lines), title="div2_cml operating point")
    return node_voltages(where / "divider_op.txt")


def divider_least_swing(session, vdd, frequency, first=None):
    """(index into DIVIDER_SWINGS_V, least differential peak swing in V on the div2_cml inputs) at which it divides.

    The search tries the index first, when it is given, and binary-searches otherwise. (None, None) when it does
    not divide at the largest swing of the sweep.
    """
    at_inputs = {}

    def divides_at(index):
        session.command(*divider_commands(vdd, DIVIDER_SWINGS_V[index], frequency))
        table = session.table("divider.txt", DIVIDER_PROBES)
        t = table["time"]
        at_inputs[index] = swing_at(t, table["v(tankp)"] - table["v(tankn)"], t[-1], DIVIDER_MEASURE_S)
        return divides(t, table["v(clk_div2)"], frequency, vdd)

    index = oscillator.least_code(divides_at, len(DIVIDER_SWINGS_V), start=first)
    return (None, None) if index is None else (index, at_inputs[index])


def predicted_code(code, swing):
    """Tail code nearest the one whose swing reaches TRIP_SWING_V, from the swing at one code.

    The search costs two tries from the answer or the code below it, so the nearest code is taken rather than
    the next one up.
    """
    if not np.isfinite(swing) or swing <= 0:
        raise ValueError(f"swing {swing!r} is not a positive number")
    if not SWING_OFFSET_CODE < code < oscillator.TAIL_CODES:
        raise ValueError(f"tail code {code} is outside {SWING_OFFSET_CODE + 1} to {oscillator.TAIL_CODES - 1}")
    estimate = SWING_OFFSET_CODE + (code - SWING_OFFSET_CODE) * TRIP_SWING_V / swing
    return int(np.clip(np.rint(estimate), 0, oscillator.TAIL_CODES - 1))


def least_tail_code(trial):
    """Least tail code with amp_ok high, where trial(code) gives (amp_ok high, swing in V).

    The first try is at the calibration start code, and the search goes on from the code that its swing
    predicts. Any start gives the same answer, because the search brackets it from there.
    """
    results = {}

    def high(code):
        if code not in results:
            results[code] = trial(code)
        return results[code][0]

    first = oscillator.CALIBRATION_START_CODE
    high(first)
    return oscillator.least_code(high, start=predicted_code(first, results[first][1]))


def oscillator_session(vdd, temp):
    """A session on the oscillator deck with the usual kick and KLU, for runs at any temperature and code."""
    return spicerun.Session("oscillator", oscillator.deck([], TAIL_CODE, vdd, temp, klu=True),
                            title="oscillator amplitude search and hold")


def oscillator_table(session, point, temp, stop):
    """Probe table of one oscillator point run at temp in the session.

    The commands are those that oscillator.deck writes for the point. Only the temperature changes between
    the runs, and it needs no reset, so the deck is never read again.
    """
    band, vtune, _, _, code = point
    commands = oscillator.point_commands(band, vtune, code, spicerun.corner()["vdd"], stop)
    session.command(f"option temp={temp}", *commands)
    return session.table("osc_0.txt", oscillator.PROBES)


def calibrated_tail(session, temp):
    """The code that the amplitude calibration picks at mid code and mid control voltage at temp.

    Each try is the run of oscillator.calibrated_tail, read the same way, and also gives its swing.
    """
    vdd = spicerun.corner()["vdd"]

    def trial(code):
        point = (oscillator.CALIBRATION_BAND, oscillator.MID_V, None, None, code)
        table = oscillator_table(session, point, temp, oscillator.AMPLITUDE_SETTLE_S)
        t = table["time"]
        swing = swing_at(t, table["v(tankp)"] - table["v(tankn)"], t[-1], oscillator.AMPLITUDE_READ_S)
        return oscillator.amp_ok_high(table, vdd), swing

    return oscillator.with_margin(least_tail_code(trial), oscillator.CALIBRATION_BAND, oscillator.MID_V)


def hold_ratio(swing, divider_least):
    if not (np.isfinite(swing) and np.isfinite(divider_least)) or swing < 0 or divider_least <= 0:
        raise ValueError(f"swing {swing!r} and divider least swing {divider_least!r} must be positive numbers")
    return swing / divider_least


def other_end(temp):
    if temp not in TEMP_ENDS:
        raise ValueError(f"{temp} C is not a temperature end {TEMP_ENDS}")
    return TEMP_ENDS[1 - TEMP_ENDS.index(temp)]


def printed_values(log, names):
    """Values that an ngspice print left in the log as name = value."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
        if not found:
            raise spicerun.SimulationError(f"the log does not print {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise spicerun.SimulationError(f"{name} is printed as {found[-1]!r}, not a number") from None
    return values


def with_ammeters(lines):
    """The circuit with a zero-volt source between each tank net and each loss group's instance."""
    instances = {name for names in LOSS_GROUPS.values() for name in names}
    found = set()
    result = []
    for line in lines:
        words = line.split()
        if words and words[0] in instances:
            if words[1:3] != list(TANK_PORTS):
                raise ValueError(f"{words[0]} does not start with the tank ports")
            name = words[0]
            result += [f"vm{name}p tankp {name}_p 0", f"vm{name}n tankn {name}_n 0",
                       " ".join([name, f"{name}_p", f"{name}_n", *words[3:]])]
            found.add(name)
        else:
            result.append(line)
    if found != instances:
        raise ValueError(f"the circuit lacks {', '.join(sorted(instances - found))}")
    return result


def loss_lines(blocks):
    """Control lines that write loss.txt, the conductance of each group over the last AC sweep."""
    lines = ["let vd = v(tankp) - v(tankn)", "let den = mag(vd) * mag(vd)"]

    def power(node, current):
        return f"(real(v({node})) * real({current}) + imag(v({node})) * imag({current}))"

    names = []
    for group, instances in LOSS_GROUPS.items():
        terms = [power(port, f"i(vm{name}{port[-1]})") for name in instances for port in TANK_PORTS]
        lines.append(f"let g_{group} = ({' + '.join(terms)}) / den")
        names.append(f"g_{group}")
    terms = []
    for index, (cap, port, plus) in enumerate(blocks):
        inner = f"v(xvco.{cap}.{CMIM_INNER})"
        outer = f"v(xvco_{port[-1]})"
        lines.append(f"let rblock{index} = @r.xvco.{cap}.{CMIM_SERIES}[resistance]")
        flow = f"({outer} - {inner})" if plus else f"({inner} - {outer})"
        lines.append(f"let iblock{index} = {flow} / rblock{index}")
        terms.append(power(port, f"iblock{index}"))
    lines.append(f"let g_varactor = ({' + '.join(terms)}) / den")
    names.append("g_varactor")
    lines.append(f"wrdata loss.txt {' '.join(names)}")
    return lines


def deck(core_sides, ports, vdd, blocks):
    base = oscillator.circuit(vdd)
    reset_codes = set(oscillator.code_sources(0, 0, vdd))

    # the transient kick and probe list would only disturb the operating point
    lines = [line for line in base if line not in reset_codes and not line.startswith((".ic", ".save"))]
    lines = with_ammeters(lines)
    lines += oscillator.code_sources(BAND, TAIL_CODE, vdd)

    instance = next(line.split() for line in base if line.startswith("xvco "))
    top = dict(zip(ports, instance[1:-1]))
    if len(top) != len(ports) or instance[-1] != "vco":
        raise ValueError("the oscillator instance does not match .subckt vco")

    def node(name):
        return top.get(name, f"xvco.{name}")

    lines += [
        "",
        "* differential test current into the tank",
        f"idrivep 0 {node('tankp')} dc 0 ac {DRIVE_A}",
        f"idriven {node('tankn')} 0 dc 0 ac {DRIVE_A}",
    ]

    # each side gets a gm trim driven by its own vgs through a dc block, so the operating point is untouched
    controls = []
    for index, port in enumerate(TANK_PORTS):
        drain, source, devices = core_sides[port]
        lines += [
            f"esense{index} sense{index} 0 {node(port)} {node(source)} 1",
            f"cblock{index} sense{index} trim{index} 1",
            f"rblock{index} trim{index} 0 1meg",
            f"gtrim{index} {node(source)} {node(drain)} trim{index} 0 0",
        ]
        controls.append(" + ".join(f"@n.xvco.{device}.{KIT_DEVICE}[gm]" for device in devices))

    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"alter vtuneset dc={VTUNE_V}", "op"]
    lines += [f"let gmside{index} = {expression}" for index, expression in enumerate(controls)]
    lines += ["print gmside0 gmside1"]
    lines += [f"set gmvalue{index} = $&gmside{index}" for index in range(len(TANK_PORTS))]
    difference = f"v({node('tankp')}) - v({node('tankn')})"
    for run, scale in enumerate(SCALES):
        lines += [f"alter gtrim{index} gain = $gmvalue{index} * {1 - scale}" for index in range(len(TANK_PORTS))]
        lines += [f"ac lin {SWEEP_POINTS} {SWEEP_HZ[0]:.6e} {SWEEP_HZ[1]:.6e}",
                  f"let vre = real({difference})",
                  f"let vim = imag({difference})",
                  f"wrdata startup_{run}.txt vre vim"]
    lines += loss_lines(blocks)
    lines.append(".endc")
    return "\n".join(lines)


def main():
    corner = spicerun.corner()
    netlist = spicerun.environment_path("SIGNOFF_NETLIST")
    text = netlist.read_text(errors="replace")
    core_sides, ports = cores(text)
    blocks = varactor_blocks(text)
    where = spicerun.folder()
    for name in [f"startup_{run}.txt" for run in range(len(SCALES))] + ["loss.txt"]:
        (where / name).unlink(missing_ok=True)

    log = spicerun.run("startup", deck(core_sides, ports, corner["vdd"], blocks), title="oscillator start-up")
    gm = printed_values(log, ["gmside0", "gmside1"])
    sweeps = {}
    frequency = None
    for run, scale in enumerate(SCALES):
        table = spicerun.read_table(where / f"startup_{run}.txt", ["vre", "vim"])
        if frequency is not None and not np.array_equal(frequency, table["time"]):
            raise spicerun.SimulationError("the AC sweeps do not share their frequencies")
        frequency = table["time"]
        sweeps[scale] = admittance(DRIVE_A, table["vre"] + 1j * table["vim"])

    figures = startup_figures(frequency, sweeps, 0.5 * (gm["gmside0"] + gm["gmside1"]))
    names = [f"g_{name}" for name in (*LOSS_GROUPS, "varactor")]
    table = spicerun.read_table(where / "loss.txt", names)
    if not np.array_equal(frequency, table["time"]):
        raise spicerun.SimulationError("the loss sweep does not share the start-up sweep's frequencies")
    groups = {name[2:]: table[name] for name in names}
    passive = sweeps[0.0].real
    spicerun.figure("band", BAND)
    spicerun.figure("vtune_v", VTUNE_V)
    spicerun.figure("tail_code", TAIL_CODE)
    spicerun.figure("resonance_ghz", figures["resonance"] / 1e9)
    spicerun.figure("gm_ms", figures["gm"] * 1e3)
    spicerun.figure("gm_critical_ms", figures["gm_critical"] * 1e3)
    spicerun.figure("tank_loss_ms", figures["tank_loss"] * 1e3)
    spicerun.figure("core_conductance_ms", figures["core_conductance"] * 1e3)
    spicerun.figure("conductance_ratio", -figures["core_conductance"] / figures["tank_loss"])
    for suffix, at_hz in (("", figures["resonance"]), ("_6g4", REPORT_HZ)):
        for name, value in loss_table(frequency, groups, passive, at_hz).items():
            spicerun.figure(f"loss_{name}{suffix}_ms", value * 1e3)
    spicerun.figure("tank_loss_6g4_ms", float(np.interp(REPORT_HZ, frequency, passive)) * 1e3)
    spicerun.figure("gm_margin", figures["gm_margin"])

    device_stress(corner["vdd"], text)

    if (corner["corner"], corner["temp"]) == TRANSIENT_CORNER:
        transient()

    # divider sensitivity, swept over frequency at the slow corner
    start = divider_operating_point(corner["vdd"])
    frequencies = DIVIDER_HZ if corner["corner"] == SWEEP_CORNER else ()
    found = {}
    divider_text = divider_session_deck(corner["vdd"], start)
    with spicerun.Session("divider", divider_text, title="div2_cml sensitivity") as session:
        for frequency in frequencies:
            index, least = divider_least_swing(session, corner["vdd"], frequency)
            if least is None:
                print(f"div2_cml does not divide {frequency / 1e9:.2f} GHz at any swing of the sweep", file=sys.stderr)
            else:
                found[frequency] = index
                spicerun.figure(f"div2_least_swing_{frequency / 1e9:.1f}".replace(".", "g") + "_v", least)

        # the band's search starts from the answer at the nearest swept frequency
        nearest = min(found, key=lambda frequency: abs(frequency - figures["resonance"]), default=None)
        _, divider_least = divider_least_swing(session, corner["vdd"], figures["resonance"], found.get(nearest))
    if divider_least is None:
        # no swing is enough, so the ratio is zero and the row fails while the start-up figures stand
        print(f"div2_cml does not divide band {BAND} at any swing of the sweep", file=sys.stderr)
        spicerun.figure("hold_ratio", 0)
        return
    spicerun.figure("div2_least_swing_v", divider_least)

    # tail calibrated at the other temperature end, swing in band 15 here
    with oscillator_session(corner["vdd"], corner["temp"]) as session:
        code = calibrated_tail(session, other_end(corner["temp"]))
        table = oscillator_table(session, (BAND, VTUNE_V, None, None, code), corner["temp"], HOLD_SETTLE_S)
    difference = table["v(tankp)"] - table["v(tankn)"]
    swing = swing_at(table["time"], difference, table["time"][-1], SWING_WINDOW_S)
    spicerun.figure("calibrated_tail_code", code)
    spicerun.figure("hold_swing_v", swing)
    spicerun.figure("hold_ratio", hold_ratio(swing, divider_least))


def transient():
    """Swing growing from a small kick at the start-up codes.

    The kick is a tenth of the usual one, because the coil carries the kick's dc current out of the operating
    point and the usual kick already rings the tank near its final swing.
    """
    table = oscillator.run_tables([(BAND, VTUNE_V, None, None, TAIL_CODE)], tag="transient", stop=TRANSIENT_S,
                                  kick_v=TRANSIENT_KICK_V, klu=True)[0]
    difference = table["v(tankp)"] - table["v(tankn)"]
    for time in SWING_TIMES_S:
        name = f"swing_{time * 1e9:g}ns_v"
        spicerun.figure(name, swing_at(table["time"], difference, time, SWING_WINDOW_S))
    spicerun.figure("swing_final_v", swing_at(table["time"], difference, table["time"][-1], SWING_WINDOW_S))


def transistors(instances, library, path="", nets=None):
    """[(device, (d, g, s, b))] of every kit transistor under the instances, in ngspice's flattened names.

    A node inside an instance is named after the instance path (xpost.n1), and a port takes its parent's node.
    """
    nets = nets or {}

    def node(name):
        return "0" if name == "0" else nets.get(name, path + name)

    found = []
    for words in instances:
        name = path + words[0]
        if words[0].startswith("m"):
            raise ValueError(f"{name} is a bare MOS element, not a kit device")
        if not words[0].startswith("x"):
            continue
        pins = [word for word in words[1:] if "=" not in word]
        if len(pins) < 2:
            raise ValueError(f"{name} has no model")
        model, pins = pins[-1], [node(pin) for pin in pins[:-1]]
        if model in STRESS_MODELS:
            if len(pins) != len(TERMINALS):
                raise ValueError(f"{name} has {len(pins)} terminals, not {len(TERMINALS)}")
            found.append((name, tuple(pins)))
        elif model in library:
            ports, body = library[model]
            if len(ports) != len(pins):
                raise ValueError(f"{name} gives {len(pins)} nodes to .subckt {model} of {len(ports)} ports")
            found += transistors(body, library, name + ".", dict(zip(ports, pins)))
        elif model not in PASSIVE_MODELS:
            raise ValueError(f"{name} is a {model}, neither a subcircuit of the netlist nor a known kit device")
    return found


def circuit_transistors(lines, netlist):
    """Every kit transistor of a circuit, in the subcircuits of the netlist text and of the circuit's .include files."""
    text = "\n".join(lines)
    library = subcircuits(netlist)
    for words in statements(text):
        if words[0] == ".include":
            for name, body in subcircuits(Path(words[1].strip("\"'")).read_text()).items():
                if name in library:
                    raise ValueError(f".subckt {name} is defined twice")
                library[name] = body
    devices = transistors(statements(text), library)
    if not devices:
        raise ValueError("the circuit has no transistor")
    return devices


def stress_probes(devices):
    return [f"v({node})" for node in sorted({pin for _, pins in devices for pin in pins} - {"0"})]


def stress(table, devices, start, stop):
    """(largest voltage between two terminals of any device inside [start, stop], device, terminal pair).

    table holds the time and v(node) of every node that the devices name, except ground (0).
    """
    t = np.asarray(table.get("time", []), dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples between {start} and {stop} s")
    if not devices:
        raise ValueError("no transistor to measure")
    worst = (-1.0, None, None)
    for name, pins in devices:
        if len(pins) != len(TERMINALS):
            raise ValueError(f"{name} has {len(pins)} terminals, not {len(TERMINALS)}")
        waves = []
        for pin in pins:
            if pin == "0":
                waves.append(np.zeros(np.count_nonzero(inside)))
                continue
            if f"v({pin})" not in table:
                raise ValueError(f"the run has no voltage of {pin}, which {name} needs")
            wave = np.asarray(table[f"v({pin})"], dtype=float)
            if wave.shape != t.shape or not np.all(np.isfinite(wave)):
                raise ValueError(f"the voltage of {pin} does not match the time or is not finite")
            waves.append(wave[inside])
        for (one, first), (other, second) in itertools.combinations(zip(TERMINALS, waves), 2):
            value = float(np.max(np.abs(first - second)))
            if value > worst[0]:
                worst = (value, name, one + other)
    return worst


def device_stress(vdd, netlist):
    """Stress figures at each end of the control window, and the worst device of each top-level instance."""
    devices = circuit_transistors(oscillator.circuit(vdd), netlist)
    points = [(STRESS_BAND, vtune, None, None, TAIL_CODE) for vtune in STRESS_ENDS_V]
    tables = oscillator.run_tables(points, tag="stress", stop=STRESS_SETTLE_S + STRESS_WINDOW_S, klu=True,
                                   probes=stress_probes(devices))
    blocks = {}
    for name, pins in devices:
        blocks.setdefault(name.split(".")[0], []).append((name, pins))
    found = {}
    for vtune, table in zip(STRESS_ENDS_V, tables):
        for block, members in blocks.items():
            value, device, pair = stress(table, members, STRESS_SETTLE_S, STRESS_SETTLE_S + STRESS_WINDOW_S)
            found[vtune, block] = (value, device, pair, vtune)
    for vtune in STRESS_ENDS_V:
        worst = max((found[vtune, block] for block in blocks), key=lambda item: item[0])
        spicerun.figure(f"stress_{vtune:g}".replace(".", "v") + "_v", worst[0])
    spicerun.figure("stress_v", max(found.values(), key=lambda item: item[0])[0])
    for block in sorted(blocks, key=lambda block: -max(found[vtune, block][0] for vtune in STRESS_ENDS_V)):
        value, device, pair, vtune = max((found[vtune, block] for vtune in STRESS_ENDS_V), key=lambda item: item[0])
        print(f"stress in {block}: {value:.3f} V, {device} between {pair[0]} and {pair[1]} at {vtune:g} V", flush=True)


if __name__ == "__main__":
    spicerun.bench_main(main, "startup")
