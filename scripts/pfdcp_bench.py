"""Static phase error and reference spur of the detector, pump and filter at one control voltage."""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import oscillator  # noqa: E402
import spicerun  # noqa: E402

REFERENCE_HZ = 200e6
EDGE_S = 50e-12
TARGET_HZ = 6.4e9
SEARCH_STOP_S = 1.0e-9
SEARCH_WINDOW_S = 0.4e-9
GAIN_SPAN_V = 0.05
PROBE_HZ = 800e6
PROBE_V = 0.01
PROBE_CYCLES = 2
STEP_S = 10e-12
ENABLE_S = 0.1e-9
FIRST_EDGE_S = 0.6e-9
PUMP_A = 125e-6
RANGE_S = 150e-12
SEARCH_RUNS = 6
TOLERANCE_S = 0.5e-12
# Started from the idle operating point, the servo rings for about 300 cycles, and the zero of the net
# charge swings by 0.6 ps before it settles about 0.2 ps from its reading at the counted cycle, so every
# run after the first starts from the servo's settled state and the four cycles settle the fast nodes only.
SETTLE_CYCLES = 4
COUNTED_CYCLES = 1
SERVO_TOLERANCE_C = 0.03e-15
SERVO_LIMIT_V = 0.5e-3
RIPPLE_CYCLES = 4
FOURIER_POINTS = 2000

SERVO_NODES = ["v(xcp.pgate)", "v(xcp.vrep)", "v(xcp.nzero)"]
PROBES = ["v(ref_in)", "v(fb)", "i(vpump)", "v(vtune)", *SERVO_NODES]
SERVO_VALUES = {
    "source_gm": "@n.xcp.xmp2.nsg13_lv_pmos[gm]",
    "source_gds": "@n.xcp.xmp2.nsg13_lv_pmos[gds]",
    "replica_cap": "@c.xcp.xcd.c1[capacitance]",
    "zero_cap": "@c.xcp.xcz.c1[capacitance]",
}
PROBE_VECTORS = ["v(vtune)", "i(vtuneset)", "v(replica)", "i(vreplica)"]

# div_tspc's fb output stage, from qb4 through fb4 and fbn to fb
DRIVER_DEVICES = ("xm4j", "xm4k", "xm4l", "xm4m", "xm4n", "xm4o")
DRIVER_NODES = ("qb4", "fb4", "fbn", "fb", "vdd", "vss")


# run settings

def control_voltage(environment=None):
    """The control voltage of this run, from $SIGNOFF_VCTRL, inside the oscillator's window."""
    environment = os.environ if environment is None else environment
    text = environment.get("SIGNOFF_VCTRL", "").strip()
    if not text:
        raise ValueError("$SIGNOFF_VCTRL is not set; the rows of this bench run one control voltage each")
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"$SIGNOFF_VCTRL is not a voltage: {text!r}") from None
    low, high = oscillator.WINDOW_V
    if not (np.isfinite(value) and low <= value <= high):
        raise ValueError(f"$SIGNOFF_VCTRL of {text} lies outside the control window {low} to {high} V")
    return value


def is_sample(environment=None):
    """True in a mismatch sample, which signoff marks with a non-empty $SIGNOFF_SEED."""
    environment = os.environ if environment is None else environment
    return bool(environment.get("SIGNOFF_SEED", "").strip())


# measurement

def _table(x, y, x_name, y_name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise ValueError(f"{x_name} and {y_name} must be two equal one-dimensional tables of 2 or more entries")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"the table of {y_name} against {x_name} holds values that are not finite")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{x_name} repeats a value")
    return x, y


def zero_charge_offset(offsets, charges):
    """(offset, inside) where the net pump charge per cycle is zero, by linear interpolation.

    Charge must rise with the offset (a later feedback edge means more up charge). When the table
    crosses zero more than once, the crossing nearest zero offset is taken. When it does not cross
    at all, the end of the table toward the crossing is returned with inside False.
    """
    x, q = _table(offsets, charges, "offsets", "charges")
    if q[-1] - q[0] <= 0:
        raise ValueError("net charge falls as the feedback edge moves later, so up and down are swapped")
    if np.all(q > 0):
        return float(x[0]), False
    if np.all(q < 0):
        return float(x[-1]), False
    roots = []
    for index in range(x.size - 1):
        if q[index] == 0:
            roots.append(x[index])
        elif q[index] * q[index + 1] < 0:
            roots.append(x[index] - q[index] * (x[index + 1] - x[index]) / (q[index + 1] - q[index]))
    if q[-1] == 0:
        roots.append(x[-1])
    return float(min(roots, key=abs)), True


def next_offset(offsets, charges, slope, limit, resolution=0.0):
    """Next offset to run: the zero of the line through the last two rows, or of the last row with
    the given slope where there is one row or the last two lie closer than resolution, held within +-limit.

    Two runs closer than the search's tolerance differ in charge by little more than the servo's
    settling between them, so their own slope says nothing of the pump's.
    """
    if not (slope > 0 and limit > 0):
        raise ValueError("slope and limit must be positive")
    x = np.asarray(offsets, dtype=float)
    q = np.asarray(charges, dtype=float)
    if x.ndim != 1 or x.shape != q.shape or x.size == 0 or not np.all(np.isfinite(np.concatenate([x, q]))):
        raise ValueError("offsets and charges must be equal non-empty tables of finite values")
    if not resolution >= 0:
        raise ValueError(f"resolution must not be negative, not {resolution}")
    if x.size >= 2 and x[-1] != x[-2] and abs(x[-1] - x[-2]) >= resolution:
        slope_used = (q[-1] - q[-2]) / (x[-1] - x[-2])
        if not slope_used > 0:
            raise ValueError("net charge falls as the feedback edge moves later, so up and down are swapped")
    else:
        slope_used = slope
    return float(np.clip(x[-1] - q[-1] / slope_used, -limit, limit))


def cycle_charges(t, current, starts, period):
    """Charge of the current over each window [start, start + period]."""
    if not period > 0:
        raise ValueError(f"period must be positive, not {period}")
    return np.array([measure.integral(t, current, start, start + period)
                     for start in np.atleast_1d(np.asarray(starts, dtype=float))])


def replica_charge(t, replica, zero, start, stop, capacitances, conductance, idle):
    """Charge that the pump leaves on the servo's replica side over [start, stop], as it would with vrep at idle.

    The replica side is the hold capacitor on vrep and the zero capacitor on nzero, capacitances in that
    order. While vrep drifts from its idle level, the source's output conductance changes the current
    that the side receives, and that share is added back, because the settled servo holds vrep there.
    """
    capacitances = np.asarray(capacitances, dtype=float)
    if capacitances.shape != (2,) or not np.all(np.isfinite(capacitances) & (capacitances > 0)):
        raise ValueError(f"need two positive capacitances, not {capacitances}")
    if not (np.isfinite(conductance) and conductance >= 0 and np.isfinite(idle)):
        raise ValueError(f"conductance {conductance} and idle level {idle} must be finite, the first not negative")
    drift = measure.integral(t, replica, start, stop) - idle * (stop - start)
    measure.integral(t, zero, start, stop)  # same checks on the zero node

    def step(v):
        return np.interp(stop, t, v) - np.interp(start, t, v)

    return float(capacitances[0] * step(replica) + capacitances[1] * step(zero) + conductance * drift)


def gate_shift(shift, residual, source_gm, period):
    """Source gate shift for the next run, which makes the source also supply residual each cycle.

    residual is the charge per cycle that the pump leaves on the replica side, so a positive residual
    raises the gate of the PMOS source. The shift is held within SERVO_LIMIT_V of the idle gate.
    """
    if not (np.isfinite(source_gm) and source_gm > 0 and period > 0):
        raise ValueError(f"source gm {source_gm} and period {period} must be positive")
    if not (np.isfinite(shift) and np.isfinite(residual)):
        raise ValueError(f"shift {shift} and residual {residual} must be finite")
    wanted = shift + residual / (source_gm * period)
    held = float(np.clip(wanted, -SERVO_LIMIT_V, SERVO_LIMIT_V))
    if held != wanted:
        print(f"pfdcp: source gate shift of {wanted * 1e3:+.2f} mV held at {held * 1e3:+.2f} mV", file=sys.stderr)
    return held


def phasor_at(t, v, frequency, start, cycles):
    """Complex amplitude X of the component at frequency over whole cycles from start, v ~ Re(X exp(jwt)).

    The component is fitted together with a straight line, so that a slow drift does not leak into it.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time and signal must be equal non-empty one-dimensional arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise ValueError("time must increase and every value be finite")
    if not (frequency > 0 and np.isfinite(frequency)):
        raise ValueError(f"frequency must be positive, not {frequency}")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a whole number of 1 or more, not {cycles}")
    stop = start + cycles / frequency
    if not (t[0] <= start and stop <= t[-1] * (1 + 1e-12)):
        raise ValueError(f"window {start:.6g} to {stop:.6g} s lies outside the record")
    inside = np.count_nonzero((t >= start) & (t <= stop))
    if inside < 8 * cycles:
        raise ValueError(f"only {inside} samples in {cycles} cycles")

    points = int(cycles) * FOURIER_POINTS
    grid = start + np.arange(points) / points * cycles / frequency
    angle = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.ones(points), (grid - start) * frequency, np.cos(angle), np.sin(angle)])
    fit = np.linalg.lstsq(basis, np.interp(grid, t, v), rcond=None)[0]
    return complex(fit[2], -fit[3])


def amplitude_at(t, v, frequency, start, cycles):
    """Peak amplitude of the component at frequency over whole cycles from start."""
    return abs(phasor_at(t, v, frequency, start, cycles))


def capacitance(voltage, current, frequency):
    """Capacitance from the phasors of the voltage across it and the current into it."""
    if not (frequency > 0 and np.isfinite(frequency)):
        raise ValueError(f"frequency must be positive, not {frequency}")
    if not (np.isfinite(voltage) and np.isfinite(current)) or abs(voltage) == 0:
        raise ValueError("voltage and current phasors must be finite, with a voltage that is not zero")
    value = (current / voltage).imag / (2 * np.pi * frequency)
    if not value > 0:
        raise ValueError(f"current does not lead the voltage ({value:.3g} F), so this is no capacitance")
    return float(value)


def spur_dbc(kvco, ripple_v, reference_hz):
    """Reference spur of narrow-band FM by a ripple of peak amplitude ripple_v on the control voltage."""
    for name, value in (("oscillator gain", kvco), ("ripple", ripple_v), ("reference", reference_hz)):
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, not {value}")
    return 20 * math.log10(kvco * ripple_v / (2 * reference_hz))


# pump decks

def clock_edges(offsets, period):
    """Rising mid-crossing times of reference and feedback, one feedback offset for each cycle."""
    reference = FIRST_EDGE_S + period * np.arange(len(offsets))
    return reference, reference + np.asarray(offsets, dtype=float)


def feedback_source(edges, period, vdd, digits=6):
    """PWL source of the feedback driver's input, its times printed with digits after the point.

    The driver inverts, so the source falls half an edge before each feedback edge that it stands for.
    """
    points = [f"0 {vdd}"]
    for edge in edges:
        fall = edge - EDGE_S / 2
        rise = fall + period / 2
        points += [f"{time:.{digits}e} {level}" for time, level in
                   ((fall, vdd), (fall + EDGE_S, 0), (rise, 0), (rise + EDGE_S, vdd))]
    return f"vfb fb_source 0 pwl({' '.join(points)})"


def feedback_driver(netlist):
    """Lines of subcircuit fb_driver (qb4 fb vdd vss): a copy of div_tspc's fb output stage from the cells' netlist."""
    found = re.findall(r"^\.subckt\s+div_tspc\b.*?^\.ends\b", netlist, re.M | re.S | re.I)
    if len(found) != 1:
        raise ValueError(f"the netlist holds {len(found)} div_tspc subcircuits, not one")
    devices = {}
    for line in re.sub(r"\n\+", " ", found[0]).splitlines():
        words = line.split()
        if words and words[0].lower() in DRIVER_DEVICES:
            devices.setdefault(words[0].lower(), []).append(" ".join(words))
    lines = []
    for name in DRIVER_DEVICES:
        if len(devices.get(name, [])) != 1:
            raise ValueError(f"div_tspc has {len(devices.get(name, []))} devices named {name}, not one")
        line = devices[name][0]
        strange = set(word.lower() for word in line.split()[1:5]) - set(DRIVER_NODES)
        if strange:
            raise ValueError(f"{name} of div_tspc reaches {', '.join(sorted(strange))}, outside the fb output stage")
        lines.append(line)
    return [f".subckt fb_driver {' '.join(DRIVER_NODES[:1] + DRIVER_NODES[3:])}", *lines, ".ends fb_driver"]


def pump_enable(vdd, ramp=EDGE_S):
    """Line of the cp_en source: low through the operating point, which can leave a detector flop set, then
    high from ENABLE_S, as the control logic enables the pump after the band search."""
    return f"vcpen cp_en 0 pwl(0 0 {ENABLE_S:.6e} 0 {ENABLE_S + ramp:.6e} {vdd})"


def varactor_line(capacitance_f, density_f_per_m2):
    side = math.sqrt(capacitance_f / density_f_per_m2)
    return f"xcvar vtune 0 cap_cmim w={side * 1e6:.2f}u l={side * 1e6:.2f}u"


@dataclass(frozen=True)
class Servo:
    """Source gate, replica node and zero node voltages of the pump's servo, in the order of SERVO_NODES."""

    gate: float
    replica: float
    zero: float

    def conditions(self):
        return [f"{node}={value:.9f}" for node, value in zip(SERVO_NODES, (self.gate, self.replica, self.zero))]


@dataclass(frozen=True)
class Reading:
    """What a steady run tells of the servo: its voltages at the start, the charge per cycle left on the
    replica side (replica_charge plus the net pump charge) and the source's gm."""

    start: Servo
    residual: float
    source_gm: float


def deck(vctrl, offsets, vdd, name, driver, varactor=None, start=None, digits=6):
    """Pump deck text and its reference edges. driver holds the lines of feedback_driver, varactor is
    (capacitance, cap_cmim density) or None, and start the Servo that the run starts from, or None for
    the idle operating point. offsets are taken at the sources, and the feedback driver's delay comes on top.

    The feedback edges are printed with digits after the point. Six place an edge within 0.5 ps at
    1 us, so runs of more than a few hundred cycles need more.

    cp_en stays low through the operating point, because a detector flop left set there would park
    the replica node at a rail and the servo would take microseconds to recover. The run stops one
    step after the last cycle's window.
    """
    period = 1 / REFERENCE_HZ
    reference, feedback = clock_edges(offsets, period)
    stop = reference[-1] + period / 2 + STEP_S
    nodes = ["pump", "vctrl", "xlpf.nzero", "vtune"]
    lines = [
        f"vsupply vdd 0 {vdd}",
        "",
        "* bias, with diode stand-ins for the outputs that have no consumer here",
        "xbias ib_vco ib_div ib_post ib_out ib_peak ib_cp vhold vdd 0 bias",
        "xmvco ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=1u",
        "xmdiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=1u",
        "xmpost ib_post ib_post 0 0 sg13_lv_nmos w=2u l=1u",
        "xmout ib_out ib_out 0 0 sg13_lv_nmos w=2u l=1u",
        "xmpeak ib_peak ib_peak 0 0 sg13_lv_nmos w=1u l=1u",
        "",
        "* clocks through their source impedance",
        f"vref ref_source 0 pulse(0 {vdd} {reference[0] - EDGE_S / 2:.6e} {EDGE_S:.3e} {EDGE_S:.3e} "
        f"{period / 2 - EDGE_S:.6e} {period:.6e})",
        "xrref ref_source ref_in 0 rppd w=2u l=0.8u b=0",
        feedback_source(feedback, period, vdd, digits),
        "xrfb fb_source qb4 0 rppd w=2u l=0.8u b=0",
        "",
        "* feedback as div_tspc drives it, into the fb wire",
        *driver,
        "xfbdrv qb4 fb vdd 0 fb_driver",
        "cwfb fb 0 10f",
        "",
        "* detector, pump and filter, with the pump enabled after the operating point",
        pump_enable(vdd),
        "vhold hold 0 0",
        "xpfd ref_in fb cp_en up upb dn dnb ref_buf vdd 0 pfd",
        "xcp up upb dn dnb hold pump vhold ib_cp vdd 0 cp",
        "vpump pump vctrl 0",
        "xlpf vctrl vtune 0 lpf",
        "",
        "* div_tspc input",
        "xcbuf ref_buf 0 cap_cmim w=2.6u l=2.6u",
    ]
    if varactor is not None:
        lines += ["", "* varactor stand-in, sized from its capacitance measured at this corner",
                  varactor_line(*varactor)]
    lines += [
        "",
        ".ic " + " ".join([f"v({node})={vctrl}" for node in nodes] + (start.conditions() if start else [])),
        f".save {' '.join(PROBES)}",
        ".options klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP_S:.3e} {stop:.6e} 0 {STEP_S:.3e}",
        f"wrdata {name}.txt {' '.join(PROBES)}",
    ]
    for label, vector in SERVO_VALUES.items():
        lines += [f"let {label} = {vector}", f"echo {label} = $&{label}"]
    lines.append(".endc")
    return "\n".join(lines), reference


def echoed(log, names):
    """{name: value} of the lines 'name = number' that an ngspice log prints once each."""
    return {name: spicerun.printed(log, name, "the ngspice log") for name in names}


def run_pump(vctrl, offsets, vdd, name, varactor=None, start=None, digits=6):
    """Reference edges, the table read back from one pump run and the servo values it printed."""
    driver = feedback_driver(spicerun.environment_path("SIGNOFF_NETLIST").read_text())
    text, reference = deck(vctrl, offsets, vdd, name, driver, varactor, start, digits)
    where = spicerun.folder()
    (where / f"{name}.txt").unlink(missing_ok=True)
    log = spicerun.run(name, text, title=f"detector and pump {name}")
    return reference, spicerun.read_table(where / f"{name}.txt", PROBES), echoed(log, SERVO_VALUES)


def pin_offsets(table, vdd, reference):
    """Feedback minus reference at the detector's pins, paired with each scheduled reference edge."""
    time = table["time"]
    at_reference = measure.crossings(time, table["v(ref_in)"], vdd / 2, +1)
    at_feedback = measure.crossings(time, table["v(fb)"], vdd / 2, +1)
    if at_reference.size != reference.size:
        raise spicerun.SimulationError(f"{at_reference.size} reference edges at the pin, {reference.size} sent")
    return measure.phase_errors(at_reference, at_feedback)


def steady_charge(vctrl, offset, vdd, name, start=None):
    """(offset at the pins, net charge per cycle, Reading) once the pump has settled at a steady offset,
    from start (a Servo) or from the idle operating point."""
    period = 1 / REFERENCE_HZ
    reference, table, values = run_pump(vctrl, [offset] * (SETTLE_CYCLES + COUNTED_CYCLES), vdd, name,
                                        start=start)
    counted = slice(SETTLE_CYCLES, None)
    measured = pin_offsets(table, vdd, reference)[counted]
    windows = reference[counted] - period / 2
    charges = cycle_charges(table["time"], table["i(vpump)"], windows, period)

    # charge that misses vctrl lands on the replica side, so the residual is what is left at zero net charge
    beginning = Servo(*(float(table[node][0]) for node in SERVO_NODES))
    capacitances = (values["replica_cap"], values["zero_cap"])
    residuals = [replica_charge(table["time"], table["v(xcp.vrep)"], table["v(xcp.nzero)"], window,
                                window + period, capacitances, values["source_gds"], beginning.replica) + charge
                 for window, charge in zip(windows, charges)]
    reading = Reading(beginning, float(np.mean(residuals)), values["source_gm"])
    return float(np.mean(measured)), float(np.mean(charges)), reading


def ripple(vctrl, offset, vdd, varactor, start=None):
    """Ripple amplitude on vtune at the reference frequency, with a steady offset at the sources."""
    period = 1 / REFERENCE_HZ
    reference, table, _ = run_pump(vctrl, [offset] * (SETTLE_CYCLES + RIPPLE_CYCLES), vdd, "ripple", varactor,
                                   start)
    window = reference[SETTLE_CYCLES] - period / 2
    return amplitude_at(table["time"], table["v(vtune)"], REFERENCE_HZ, window, RIPPLE_CYCLES)


def phase_error(vctrl, vdd):
    """(zero-charge offset at the pins in s, whether the net charge crosses zero, Servo of the settled state,
    lag of the feedback pin behind its source offset in s), by secant steps over steady runs within +-RANGE_S.

    The replica node and the servo take several cycles to settle after each change of offset, so
    every row is a run of its own. The first run starts from the idle operating point, and each later
    one from the settled state that the runs before it give: vrep and nzero at their idle level and the
    source gate moved to supply what the pump leaves on the replica side. The search ends only on a run
    that started settled. An offset beyond the range is given as the range's end, with a note on
    stderr, and False. Each run's source offset is its aim at the pins less the lag that the run before
    it read, since the feedback driver's delay moves with corner and sample.
    """
    period = 1 / REFERENCE_HZ
    offsets, charges = [], []
    steps = ([], [])
    target = lag = 0.0
    idle = start = None
    for attempt in range(SEARCH_RUNS):
        measured, charge, reading = steady_charge(vctrl, target - lag, vdd, f"steady_{attempt}", start)
        lag = measured - (target - lag)
        offsets.append(measured)
        charges.append(charge)
        if abs(target) == RANGE_S and len(offsets) >= 2 and not zero_charge_offset(offsets, charges)[1]:
            print(f"pfdcp: net charge keeps its sign out to {target * 1e12:+.0f} ps at {vctrl} V, "
                  "so the phase error is given as that end of the range", file=sys.stderr)
            return target, False, start, lag

        # the idle run only aims the first settled one, because its zero lies up to the creep away
        settled = start is not None and abs(reading.residual) < SERVO_TOLERANCE_C
        if start is not None:
            steps[0].append(measured)
            steps[1].append(charge)
        if idle is None:
            idle = reading.start
        shift = gate_shift(reading.start.gate - idle.gate, reading.residual, reading.source_gm, period)
        start = Servo(idle.gate + shift, idle.replica, idle.zero)
        following = next_offset(*(steps if steps[0] else ([measured], [charge])), PUMP_A, RANGE_S, TOLERANCE_S)
        if settled and abs(following - measured) < TOLERANCE_S:
            return following, True, start, lag
        target = following
    error, inside = zero_charge_offset(*(steps if len(steps[0]) >= 2 else (offsets, charges)))
    if not inside:
        raise spicerun.SimulationError(f"no zero of the net charge found in {SEARCH_RUNS} runs at {vctrl} V")
    return error, True, start, lag


# oscillator at the corner

def cap_area(line):
    """Area in m2 of a cap_cmim instance line with w= and l= in microns."""
    sizes = {}
    for word in line.split():
        key, _, value = word.partition("=")
        if key in ("w", "l") and value.endswith("u"):
            sizes[key] = float(value[:-1]) * 1e-6
    if len(sizes) != 2:
        raise ValueError(f"no w and l in microns on {line!r}")
    return sizes["w"] * sizes["l"]


def probe_deck(band, vctrl, vdd):
    """(deck, area of the copied cap): the oscillator at one band and control voltage, with a small sine
    on vtune and on a copy of the cap that circuit() hangs on vtune."""
    sine = f"sin({vctrl:.4f} {PROBE_V} {PROBE_HZ:.6e})"
    lines = oscillator.circuit(vdd)
    tune = [index for index, line in enumerate(lines) if line.startswith("vtuneset ")]
    caps = [line for line in lines if line.startswith("xctune ")]
    if len(tune) != 1 or len(caps) != 1:
        raise spicerun.SimulationError("oscillator.circuit() no longer has one vtuneset source and one xctune cap")
    lines[tune[0]] = f"vtuneset tune_source 0 {sine}"
    lines = [line for line in lines if not line.startswith(".save")]
    lines += ["", "* copy of the vtune cap, so that its share can be taken off",
              f"vreplica replica 0 {sine}", " ".join(["xcreplica", "replica", *caps[0].split()[2:]])]

    step = 1 / (oscillator.NOMINAL_HZ * oscillator.STEPS_PER_CYCLE)
    stop = oscillator.SETTLE_S + PROBE_CYCLES / PROBE_HZ
    lines += [f".save {' '.join(PROBE_VECTORS)}", ".options klu", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames"]
    lines += [f"alter vband{bit} dc={vdd if bit < band else 0}" for bit in range(oscillator.BANDS - 1)]
    lines += [f"alter vtail{bit} dc={vdd}" for bit in range(5)]
    lines += [f"tran {step:.6e} {stop:.6e} 0 {step:.6e}", f"wrdata probe.txt {' '.join(PROBE_VECTORS)}", ".endc"]
    return "\n".join(lines), cap_area(caps[0])


def varactor_capacitance(band, vctrl, vdd):
    """(varactor capacitance on vtune, cap_cmim density) with the oscillator running, at this corner."""
    text, area = probe_deck(band, vctrl, vdd)
    where = spicerun.folder()
    (where / "probe.txt").unlink(missing_ok=True)
    spicerun.run("probe", text, title="varactor capacitance on vtune")
    table = spicerun.read_table(where / "probe.txt", PROBE_VECTORS)
    start = table["time"][-1] - PROBE_CYCLES / PROBE_HZ

    def phasor(name):
        return phasor_at(table["time"], table[name], PROBE_HZ, start, PROBE_CYCLES)

    # ngspice gives a source's current as flowing into its positive node from the circuit
    total = capacitance(phasor("v(vtune)"), -phasor("i(vtuneset)"), PROBE_HZ)
    own = capacitance(phasor("v(replica)"), -phasor("i(vreplica)"), PROBE_HZ)
    if not total > own:
        raise spicerun.SimulationError(f"vtune shows {total * 1e15:.1f} fF, no more than its own cap")
    return total - own, own / area


def tank_frequency(table, window=oscillator.MEASURE_S):
    """Mean tank frequency over the last window of an oscillator run."""
    time = table["time"]
    _, frequency = oscillator.swing_and_frequency(time, table["v(tankp)"] - table["v(tankn)"], time[-1] - window,
                                                  time[-1])
    return frequency


def search_frequency(band):
    """Tank frequency of one band at mid window, from a run only long enough to rank the bands.

    The oscillator is still growing when it is read, so this reads some MHz low against the full
    run, far less than the 40 MHz or more between neighbouring bands.
    """
    table = oscillator.run_tables([(band, oscillator.MID_V)], tag=f"search_{band}", stop=SEARCH_STOP_S, klu=True)[0]
    return tank_frequency(table, SEARCH_WINDOW_S)


def oscillator_at(vctrl):
    """(band, Hz/V, varactor capacitance, cap_cmim density) in the band that holds 6.4 GHz, at vctrl."""
    vdd = spicerun.corner()["vdd"]
    band, _ = oscillator.band_search(TARGET_HZ, search_frequency, start=oscillator.TOP_CODE_START_BAND)
    low, high = oscillator.WINDOW_V
    centre = float(np.clip(vctrl, low + GAIN_SPAN_V, high - GAIN_SPAN_V))
    points = [(band, centre - GAIN_SPAN_V), (band, centre + GAIN_SPAN_V)]
    below, above = (tank_frequency(table) for table in oscillator.run_tables(points, tag="gain", klu=True))
    kvco = (above - below) / (2 * GAIN_SPAN_V)
    if not kvco > 0:
        raise spicerun.SimulationError(f"oscillator gain of {kvco / 1e6:.1f} MHz/V in band {band} is not positive")
    return (band, kvco, *varactor_capacitance(band, vctrl, vdd))


def main():
    vdd = spicerun.corner()["vdd"]
    vctrl = control_voltage()
    error, balanced, servo, lag = phase_error(vctrl, vdd)
    spicerun.figure("phase_error_ps", error * 1e12)
    if is_sample():
        return
    if not balanced:
        # With net charge every cycle the loop has no steady state here, so there is no reference spur to
        # read; spur_dbc is left out and its row fails for want of a figure.
        print(f"pfdcp: no steady lock at {vctrl} V, so the spur is not measured", file=sys.stderr)
        return

    # the varactor sits behind R3 and shapes only the ripple, so only the spur run carries it
    band, kvco, varactor_f, density = oscillator_at(vctrl)
    ripple_v = ripple(vctrl, error - lag, vdd, (varactor_f, density), servo)
    spicerun.figure("spur_dbc", spur_dbc(kvco, ripple_v, REFERENCE_HZ))
    spicerun.figure("ripple_uv", ripple_v * 1e6)
    spicerun.figure("kvco_mhz_per_v", kvco / 1e6)
    spicerun.figure("varactor_ff", varactor_f * 1e15)
    spicerun.figure("band_code", band)


if __name__ == "__main__":
    spicerun.bench_main(main, "pfdcp")
