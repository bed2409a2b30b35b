"""Block measurements at the corner, then the phase-domain model: bandwidth, phase margin, lock time, amplitude."""

import itertools
import os
import sys
from dataclasses import dataclass, replace
from pathlib import Path

# OpenBLAS otherwise spins a thread on every core through each fit, which costs CPU time and gains nothing
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
import oscillator  # noqa: E402
import pfdcp_bench  # noqa: E402
import spicerun  # noqa: E402
import startup_bench  # noqa: E402
from model.amplitude import tank_amplitude  # noqa: E402
from model.acquisition import worst_settling_time  # noqa: E402
from model.filterfit import fit_error, fit_filter  # noqa: E402
from model.loop import Loop, bandwidth_3db, phase_margin  # noqa: E402
from model.sequence import read_package, sequence_time  # noqa: E402

PACKAGE = ROOT / "rtl" / "pll_ctrl_pkg.sv"
DIVIDE = 32
LOCK_LOW_HZ = 6.24e9
LOCK_HIGH_HZ = 6.40e9
NOMINAL_HZ = 6.4e9
PROFILE_POINTS_V = (0.45, 0.6, 0.75)
# the first band tried: the locking range lies in the fast half of the bank, and another start costs only runs
START_BAND = 4
PUMP_POINTS_V = (0.3, 0.45, 0.6, 0.75, 0.9)
PUMP_PROBES = ["v(upb)", "v(dn)", "i(vpump)"]
PUMP_SETTLE_CYCLES = 3
PUMP_COUNTED_CYCLES = 2
EDGE_S = 50e-12
DETECTOR_STEP_S = 5e-12
# the second cycle already reads the overlap and the delay within 0.002 ps of the third
DETECTOR_CYCLES = 2
FILTER_SWEEP_HZ = (1e3, 1e9)
FILTER_POINTS_PER_DECADE = 20
FILTER_FIT_LIMIT = 0.05

# lock time at the slowest logic clock, from the worst search residual
SLOW_REFERENCE_HZ = 195e6
LOGIC_DIVIDE = 2
PHASE_LIMIT_S = 50e-12
START_PHASES = 8
ACQUISITION_CYCLES = 3000
HOLD_CYCLES = 200

VARACTOR_POINTS_V = (0.3, 0.6, 0.9)

# The pump is read from detector pulses rather than from switches held on, because a switch held
# on leaves the replica node with only the other current and the servo drives the source to its
# limit. Lone pulses of 300 ps still move the servo a little from cycle to cycle.
PUMP_OFFSET_S = 300e-12
# the fb driver's delay at tt, taken off both offsets so that fb lands near 300 ps from ref on each side
PUMP_DRIVER_S = 100e-12


@dataclass(frozen=True)
class LoopBlocks:
    """What a loop at one setting takes from the block runs at one corner."""

    curves: dict
    pump_v: np.ndarray
    up_a: np.ndarray
    down_a: np.ndarray
    detector_delay_s: float
    filter: tuple
    varactor_v: tuple
    varactor_f: tuple


@dataclass(frozen=True)
class Blocks(LoopBlocks):
    """What the model takes from the block runs at one corner."""

    profile: int
    profile_swings: np.ndarray
    shape_check_pct: float
    overlap_s: float
    band_step: float


# oscillator

def band_walk(measure, start=START_BAND, low_hz=LOCK_LOW_HZ, high_hz=LOCK_HIGH_HZ):
    """(first, last) code whose range over the control window holds some of low_hz to high_hz.

    measure([(band, vtune)]) returns each point's frequency, and is called once a round with every
    point that round needs. Frequency falls as the code rises and rises with vtune, so a band below
    a holding one holds when its bottom lies at or below high_hz, and a band above when its top
    reaches low_hz. A holding band is found by bisection from start, and the walk then steps out
    on both sides at once, asking for the other end of each band found to hold in the next round.
    Past the bisection, every point asked for is an end of a holding band or the one point that
    shows the next band out does not hold.
    """
    low_v, high_v = oscillator.WINDOW_V
    low, high = 0, oscillator.BANDS - 1
    band = start
    while True:
        bottom, top = measure([(band, low_v), (band, high_v)])
        if bottom > high_hz:
            low = band + 1
        elif top < low_hz:
            high = band - 1
        else:
            break
        if low > high:
            raise spicerun.SimulationError(f"no band holds any of {low_hz / 1e9:.2f} to {high_hz / 1e9:.2f} GHz "
                                           "over the control window")
        band = (low + high) // 2

    first = last = band
    downward, upward = band > 0, band < oscillator.BANDS - 1
    pending = []
    while downward or upward or pending:
        points = list(pending)
        if downward:
            points.append((first - 1, low_v))
        if upward:
            points.append((last + 1, high_v))
        found = dict(zip(points, measure(points), strict=True))
        pending = []
        if downward:
            downward = found[(first - 1, low_v)] <= high_hz
            if downward:
                first -= 1
                pending.append((first, high_v))
                downward = first > 0
        if upward:
            upward = found[(last + 1, high_v)] >= low_hz
            if upward:
                last += 1
                pending.append((last, low_v))
                upward = last < oscillator.BANDS - 1
    return first, last


def holding_bands(start=START_BAND, low_hz=LOCK_LOW_HZ, high_hz=LOCK_HIGH_HZ):
    """Codes whose range over the control window holds some of low_hz to high_hz, and the runs made."""
    known = {}
    rounds = itertools.count(1)

    def measure(points):
        run_missing(points, known, f"find_{next(rounds)}")
        return [known[point][0] for point in points]

    first, last = band_walk(measure, start, low_hz, high_hz)
    return list(range(first, last + 1)), known


def run_missing(points, known, tag):
    """Run the points not yet known, with KLU, whose solver noise is about that of the default solver
    (doc/failures.md, Model)."""
    missing = [point for point in points if point not in known]
    if missing:
        known.update(zip(missing, oscillator.run_points(missing, tag=tag, klu=True)))


def crossing_voltage(voltages, frequencies, target_hz):
    """Control voltage where a rising tuning curve reaches the target, by linear interpolation."""
    return float(np.interp(target_hz, frequencies, voltages))


def profile_band(ends):
    """The band whose 6.4 GHz point, judged from its window ends, lies nearest mid window."""
    low_v, high_v = oscillator.WINDOW_V
    holding = [band for band, (low, high) in ends.items() if low <= NOMINAL_HZ <= high]
    if not holding:
        raise ValueError("no band reaches 6.4 GHz inside the control window")
    return min(holding, key=lambda band: abs(
        crossing_voltage([low_v, high_v], ends[band], NOMINAL_HZ) - oscillator.MID_V))


def borrowed_curve(low_hz, high_hz, profile_v, profile_hz):
    """A band's tuning curve from its own window ends and the shape of the profile band's curve.

    Every band tunes the same varactor, so the share of the window's frequency span that falls in
    each stretch is taken from the profile band, and the span itself is the band's own.
    """
    profile_v = np.asarray(profile_v, dtype=float)
    profile_hz = np.asarray(profile_hz, dtype=float)
    span = profile_hz[-1] - profile_hz[0]
    if profile_v.size < 3 or not span > 0:
        raise ValueError("the profile band needs three or more points and a rising curve")
    share = (profile_hz - profile_hz[0]) / span
    return low_hz + share * (high_hz - low_hz)


def tuning_curves(bands, known, checked=True):
    """{band: (control voltages, frequencies)}, the profile band, its swings and the check of the
    borrowed shape (% of the band's span, None when not checked).

    The window ends of every band and the inner points of one profile band are simulated. One more
    run at mid window, on the slowest band or on the fastest when the slowest is the profile band,
    checks the borrowed shape.
    """
    low_v, high_v = oscillator.WINDOW_V
    run_missing([(band, vtune) for band in bands for vtune in (low_v, high_v)], known, "ends")
    ends = {band: (known[(band, low_v)][0], known[(band, high_v)][0]) for band in bands}
    profile = profile_band(ends)
    check = max(bands) if max(bands) != profile else min(bands)
    extra = [(check, oscillator.MID_V)] if checked else []
    run_missing([(profile, vtune) for vtune in PROFILE_POINTS_V] + extra, known, "profile")

    profile_v = np.array(sorted({low_v, high_v, *PROFILE_POINTS_V}))
    profile_hz = np.array([known[(profile, vtune)][0] for vtune in profile_v])
    curves = {}
    for band in bands:
        frequencies = borrowed_curve(*ends[band], profile_v, profile_hz)
        if band == profile:
            frequencies = profile_hz
        curves[band] = (profile_v, frequencies)
    swings = np.array([known[(profile, vtune)][1] for vtune in profile_v])
    if not checked:
        return curves, profile, swings, None
    measured = known[(check, oscillator.MID_V)][0]
    borrowed = np.interp(oscillator.MID_V, profile_v, curves[check][1])
    miss = 100 * abs(borrowed - measured) / (ends[check][1] - ends[check][0])
    return curves, profile, swings, miss


def band_step(curves):
    """Largest relative step between adjacent codes at mid window."""
    bands = sorted(curves)
    if len(bands) < 2:
        raise ValueError("the band step needs two adjacent holding bands")
    middle = {band: np.interp(oscillator.MID_V, curves[band][0], curves[band][1]) for band in bands}
    steps = [middle[band] / middle[band + 1] - 1 for band in bands[:-1] if band + 1 in middle]
    if not steps or min(steps) <= 0:
        raise ValueError("the band frequencies do not fall as the code rises")
    return float(max(steps))


def locking_segments(voltages, frequencies, low_hz=LOCK_LOW_HZ, high_hz=LOCK_HIGH_HZ):
    """(gain in Hz/V, control voltages) for each stretch of a tuning curve that holds low_hz to high_hz.

    The gain is the slope of the stretch, and the voltages are the ends of the part that locks.
    """
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if voltages.ndim != 1 or voltages.shape != frequencies.shape or voltages.size < 2:
        raise ValueError("a tuning curve needs two or more points")
    if np.any(np.diff(voltages) <= 0) or not np.all(np.isfinite(frequencies)):
        raise ValueError("a tuning curve needs rising control voltages and finite frequencies")
    segments = []
    for index in range(voltages.size - 1):
        v0, v1 = voltages[index:index + 2]
        f0, f1 = frequencies[index:index + 2]
        gain = (f1 - f0) / (v1 - v0)
        if gain <= 0:
            raise ValueError(f"frequency does not rise with the control voltage between {v0} and {v1} V")
        lowest, highest = max(f0, low_hz), min(f1, high_hz)
        if lowest > highest:
            continue
        ends = (v0 + (lowest - f0) / gain, v0 + (highest - f0) / gain)
        segments.append((float(gain), ends))
    return segments


# charge pump

def bias_lines():
    return [
        "vsupply vdd 0 {vdd}",
        "",
        "* bias, with diode stand-ins for the outputs that have no consumer here",
        "xbias ib_vco ib_div ib_post ib_out ib_peak ib_cp vhold vdd 0 bias",
        "xmvco ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=1u",
        "xmdiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=1u",
        "xmpost ib_post ib_post 0 0 sg13_lv_nmos w=2u l=1u",
        "xmout ib_out ib_out 0 0 sg13_lv_nmos w=2u l=1u",
        "xmpeak ib_peak ib_peak 0 0 sg13_lv_nmos w=1u l=1u",
    ]


def pump_deck(vctrl, vdd, name, driver):
    """(deck, counted cycle starts while leading, the same while lagging) for the pfdcp bench's detector
    and pump deck with vctrl held by a source. driver holds the lines of pfdcp_bench.feedback_driver."""
    per_side = PUMP_SETTLE_CYCLES + PUMP_COUNTED_CYCLES
    offsets = [PUMP_OFFSET_S - PUMP_DRIVER_S] * per_side + [-PUMP_OFFSET_S - PUMP_DRIVER_S] * per_side
    text, reference = pfdcp_bench.deck(vctrl, offsets, vdd, name, driver)
    save = f".save {' '.join(pfdcp_bench.PROBES)}"
    write = f"wrdata {name}.txt {' '.join(pfdcp_bench.PROBES)}"
    for line in (save, write):
        if text.count(line) != 1:
            raise ValueError(f"the pfdcp deck no longer holds {line!r} once")
    text = text.replace(save, "\n".join(["* control voltage held", f"vforce vctrl 0 {vctrl}",
                                         f".save {' '.join(PUMP_PROBES)}"]))
    text = text.replace(write, f"wrdata {name}.txt {' '.join(PUMP_PROBES)}")

    period = 1 / pfdcp_bench.REFERENCE_HZ
    leading = reference[PUMP_SETTLE_CYCLES:per_side] - period / 2
    lagging = reference[per_side + PUMP_SETTLE_CYCLES:] - period / 2
    return text, leading, lagging


def pump_cycles(t, up_bar, down, current, starts, vdd):
    """(mean up width, mean down width, mean charge into vctrl) over whole reference cycles from starts.

    Each counted cycle must hold exactly one up and one down pulse at the pump's inputs.
    """
    period = 1 / pfdcp_bench.REFERENCE_HZ
    up_starts, up_widths = pulse_widths(t, up_bar, vdd / 2, rising_first=False)
    down_starts, down_widths = pulse_widths(t, down, vdd / 2, rising_first=True)
    up_starts, down_starts = up_starts[:up_widths.size], down_starts[:down_widths.size]
    ups, downs = [], []
    for start in starts:
        up = up_widths[(up_starts >= start) & (up_starts < start + period)]
        dn = down_widths[(down_starts >= start) & (down_starts < start + period)]
        if up.size != 1 or dn.size != 1:
            raise ValueError(f"the cycle from {start:.4g} s holds {up.size} up and {dn.size} down pulses, not one each")
        ups.append(up[0])
        downs.append(dn[0])
    charge = pfdcp_bench.cycle_charges(t, current, starts, period)
    return float(np.mean(ups)), float(np.mean(downs)), float(np.mean(charge))


def pump_solution(leading, lagging):
    """Up and down currents that give the charge of both runs over their measured pulse widths.

    leading and lagging are pump_cycles results. The acquisition model drives each current over its
    own pulse, reset overlap included, so the pair is solved from both charges at once rather than
    each charge being divided by its excess width.
    """
    (lead_up, lead_down, lead_charge), (lag_up, lag_down, lag_charge) = leading, lagging
    if not (lead_up - lead_down > 0.5 * PUMP_OFFSET_S and lag_down - lag_up > 0.5 * PUMP_OFFSET_S):
        raise ValueError("the up pulse is not the wider one while leading and the down pulse while lagging, "
                         "so up and down are swapped")
    widths = np.array([[lead_up, -lead_down], [lag_up, -lag_down]])
    up_a, down_a = np.linalg.solve(widths, [lead_charge, lag_charge])
    if not (up_a > 0 and down_a > 0):
        raise ValueError(f"pump currents of {up_a * 1e6:.1f} and {down_a * 1e6:.1f} uA flow the wrong way, "
                         "so the pump's up and down are swapped or off")
    return float(up_a), float(down_a)


def pump_currents(vdd, points=PUMP_POINTS_V):
    """Control voltages and the up and down currents (A), each positive for a working pump."""
    where = spicerun.folder()
    driver = pfdcp_bench.feedback_driver(spicerun.environment_path("SIGNOFF_NETLIST").read_text())
    up_a, down_a = [], []
    for index, vctrl in enumerate(points):
        name = f"pump_{index}"
        (where / f"{name}.txt").unlink(missing_ok=True)
        text, lead_starts, lag_starts = pump_deck(vctrl, vdd, name, driver)
        spicerun.run(name, text, title=f"pump leading and lagging at {vctrl} V")
        table = spicerun.read_table(where / f"{name}.txt", PUMP_PROBES)
        signals = (table["time"], table["v(upb)"], table["v(dn)"], table["i(vpump)"])
        up, down = pump_solution(pump_cycles(*signals, lead_starts, vdd), pump_cycles(*signals, lag_starts, vdd))
        up_a.append(up)
        down_a.append(down)
    return pump_values(points, up_a, down_a)


def pump_values(voltages, up_a, down_a):
    voltages = np.asarray(voltages, dtype=float)
    up_a = np.asarray(up_a, dtype=float)
    down_a = np.asarray(down_a, dtype=float)
    if voltages.ndim != 1 or voltages.size < 2 or up_a.shape != voltages.shape or down_a.shape != voltages.shape:
        raise ValueError("the pump table needs equal up and down currents at two or more control voltages")
    if not np.all(np.isfinite(np.concatenate([voltages, up_a, down_a]))) or np.any(np.diff(voltages) <= 0):
        raise ValueError("the pump table needs rising control voltages and finite currents")
    if np.any(up_a <= 0) or np.any(down_a <= 0):
        raise ValueError("a pump current is not positive, so up and down are swapped or off")
    return voltages, up_a, down_a


# detector

def detector_deck(vdd):
    period = 1 / SLOW_REFERENCE_HZ
    clock = (f"pulse(0 {{vdd}} {period / 2:.6e} {EDGE_S:.3e} {EDGE_S:.3e} "
             f"{period / 2 - EDGE_S:.6e} {period:.6e})")
    lines = bias_lines() + [
        "",
        "* reference and feedback in phase, through their source impedance",
        f"vref ref_source 0 {clock}",
        "xrref ref_source ref_in 0 rppd w=2u l=0.8u b=0",
        f"vfb fb_source 0 {clock}",
        "xrfb fb_source fb 0 rppd w=2u l=0.8u b=0",
        "",
        "* detector loaded by the pump and filter",
        pfdcp_bench.pump_enable("{vdd}", EDGE_S),
        "vhold hold 0 0",
        "xpfd ref_in fb cp_en up upb dn dnb ref_buf vdd 0 pfd",
        "xcp up upb dn dnb hold vctrl vhold ib_cp vdd 0 cp",
        "xlpf vctrl vtune 0 lpf",
        "xcbuf ref_buf 0 cap_cmim w=2.6u l=2.6u",
        f".ic v(vctrl)={oscillator.MID_V} v(vtune)={oscillator.MID_V}",
        ".save v(ref_in) v(upb) v(dn)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {DETECTOR_STEP_S:.3e} {(DETECTOR_CYCLES + 0.5) * period:.6e} 0 {DETECTOR_STEP_S:.3e}",
        "wrdata detector.txt v(ref_in) v(upb) v(dn)",
        ".endc",
    ]
    return "\n".join(lines)


def pulse_widths(t, signal, level, rising_first):
    """Widths of the pulses that start with a crossing of level in the given sense."""
    starts = measure.crossings(t, signal, level, +1 if rising_first else -1)
    ends = measure.crossings(t, signal, level, -1 if rising_first else +1)
    widths = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            widths.append(later[0] - start)
    return starts, np.array(widths)


def detector_timing(t, reference, up_bar, down, vdd):
    """(reset overlap, delay from the reference pin to the up switch) from the last whole cycle.

    With reference and feedback in phase, up and down are both pulses as wide as the reset overlap.
    """
    edges = measure.crossings(t, reference, vdd / 2, +1)
    up_starts, up_widths = pulse_widths(t, up_bar, vdd / 2, rising_first=False)
    _, down_widths = pulse_widths(t, down, vdd / 2, rising_first=True)
    if edges.size < 2 or up_widths.size < 2 or down_widths.size < 2:
        raise ValueError("the detector gave fewer than two up and down pulses")
    edge = edges[-1]
    start = up_starts[up_starts >= edge]
    if start.size == 0:
        raise ValueError("no up pulse follows the last reference edge")
    overlap = 0.5 * (up_widths[-1] + down_widths[-1])
    delay = start[0] - edge
    if not (0 < overlap < 0.5 / SLOW_REFERENCE_HZ and 0 < delay < 0.5 / SLOW_REFERENCE_HZ):
        raise ValueError(f"reset overlap {overlap * 1e12:.1f} ps or delay {delay * 1e12:.1f} ps is out of range")
    return float(overlap), float(delay)


def detector(vdd):
    (spicerun.folder() / "detector.txt").unlink(missing_ok=True)
    spicerun.run("detector", detector_deck(vdd), title="detector reset overlap and delay")
    table = spicerun.read_table(spicerun.folder() / "detector.txt", ["v(ref_in)", "v(upb)", "v(dn)"])
    return detector_timing(table["time"], table["v(ref_in)"], table["v(upb)"], table["v(dn)"], vdd)


# filter

def filter_deck():
    start, stop = FILTER_SWEEP_HZ
    return "\n".join([
        "* test current into vctrl",
        "idrive 0 vctrl dc 0 ac 1",
        "xlpf vctrl vtune 0 lpf",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        # the filter has no dc path of its own, so a 1 Tohm shunt on every node sets the operating point
        "option rshunt=1e12",
        f"ac dec {FILTER_POINTS_PER_DECADE} {start:.3e} {stop:.3e}",
        "let zre = real(v(vctrl))",
        "let zim = imag(v(vctrl))",
        "let hre = real(v(vtune) / v(vctrl))",
        "let him = imag(v(vtune) / v(vctrl))",
        "wrdata filter.txt zre zim hre him",
        ".endc",
    ])


def filter_values():
    (spicerun.folder() / "filter.txt").unlink(missing_ok=True)
    spicerun.run("filter", filter_deck(), title="loop filter ac")
    table = spicerun.read_table(spicerun.folder() / "filter.txt", ["zre", "zim", "hre", "him"])
    frequency = table["time"]
    impedance = table["zre"] + 1j * table["zim"]
    transfer = table["hre"] + 1j * table["him"]
    values = fit_filter(frequency, impedance, transfer)
    miss = fit_error(values, frequency, impedance, transfer)
    if miss > FILTER_FIT_LIMIT:
        raise ValueError(f"the fitted filter misses the ac response by {miss:.1%}")
    return values


# oscillator core for the amplitude

def core_deck(band, vtune, vdd, sides, ports, blocks):
    """The start-up bench's AC deck at this band and control voltage, also printing each core's current
    and writing the source over gate voltage of the C1 C2 divider."""
    saved = startup_bench.BAND, startup_bench.VTUNE_V
    startup_bench.BAND, startup_bench.VTUNE_V = band, vtune
    try:
        text = startup_bench.deck(sides, ports, vdd, blocks)
    finally:
        startup_bench.BAND, startup_bench.VTUNE_V = saved

    gate = sorted(sides)[0]
    source = sides[gate][1]
    currents = [" + ".join(f"@n.xvco.{device}.{startup_bench.KIT_DEVICE}[ids]" for device in sides[port][2])
                for port in sorted(sides)]
    extra = [f"let idside{index} = {expression}" for index, expression in enumerate(currents)]
    extra.append("print " + " ".join(f"idside{index}" for index in range(len(currents))))
    anchor = "print gmside0 gmside1"
    if text.count(anchor) != 1:
        raise ValueError("the start-up deck no longer prints gmside0 and gmside1 once")
    text = text.replace(anchor, "\n".join([anchor, *extra]))
    divider = f"v(xvco.{source}) / v({gate})"
    for run in range(len(startup_bench.SCALES)):
        line = f"wrdata startup_{run}.txt vre vim"
        if text.count(line) != 1:
            raise ValueError(f"the start-up deck no longer writes startup_{run}.txt once")
        text = text.replace(line, "\n".join([f"let kre = real({divider})", f"let kim = imag({divider})",
                                             f"wrdata startup_{run}.txt vre vim kre kim"]))
    return text


def core_parameters(band, vtune, vdd):
    """Small-signal gm, drain current and critical gm of one core, and the divider, at the tail code 31."""
    netlist = spicerun.environment_path("SIGNOFF_NETLIST")
    text = netlist.read_text(errors="replace")
    sides, ports = startup_bench.cores(text)
    where = spicerun.folder()
    for run in range(len(startup_bench.SCALES)):
        (where / f"startup_{run}.txt").unlink(missing_ok=True)
    deck = core_deck(band, vtune, vdd, sides, ports, startup_bench.varactor_blocks(text))
    log = spicerun.run("core", deck, title="oscillator core")
    printed = startup_bench.printed_values(log, ["gmside0", "gmside1", "idside0", "idside1"])
    sweeps = {}
    for run, scale in enumerate(startup_bench.SCALES):
        table = spicerun.read_table(where / f"startup_{run}.txt", ["vre", "vim", "kre", "kim"])
        sweeps[scale] = startup_bench.admittance(startup_bench.DRIVE_A, table["vre"] + 1j * table["vim"])
        if scale == 0.0:
            frequency, divider = table["time"], table["kre"] + 1j * table["kim"]
    gm = 0.5 * (printed["gmside0"] + printed["gmside1"])
    figures = startup_bench.startup_figures(frequency, sweeps, gm)
    return {
        "gm": gm,
        "current": 0.5 * (printed["idside0"] + printed["idside1"]),
        "gm_critical": figures["gm_critical"],
        "divider": float(np.abs(np.interp(figures["resonance"], frequency, divider.real)
                                + 1j * np.interp(figures["resonance"], frequency, divider.imag))),
    }


def amplitude_error(core, swing):
    """(class-C tank amplitude, its error against the simulated swing in %)."""
    beta = core["gm"] ** 2 / (2 * core["current"])
    predicted = tank_amplitude(beta, core["current"], core["gm_critical"], core["divider"])
    if not swing > 0:
        raise ValueError(f"simulated swing {swing!r} is not positive")
    return predicted, 100 * abs(predicted / swing - 1)


# model

def varactor_table(band, vdd, points=VARACTOR_POINTS_V):
    """Varactor capacitance on vtune with the oscillator running in one band, at each control voltage."""
    return tuple(pfdcp_bench.varactor_capacitance(band, vtune, vdd)[0] for vtune in points)


def neighbours(grid, value):
    """The two adjacent points of a rising grid that hold value between them.

    Interpolating between them gives what interpolating over the whole grid gives.
    """
    grid = np.asarray(grid, dtype=float)
    if grid.ndim != 1 or grid.size < 2 or np.any(np.diff(grid) <= 0):
        raise ValueError("a grid needs two or more rising points")
    if not grid[0] <= value <= grid[-1]:
        raise ValueError(f"{value!r} lies outside the grid from {grid[0]} to {grid[-1]}")
    index = int(np.clip(np.searchsorted(grid, value, side="right"), 1, grid.size - 1))
    return float(grid[index - 1]), float(grid[index])


def varactor(blocks, vtune):
    return float(np.interp(vtune, blocks.varactor_v, blocks.varactor_f))


def pump_at(blocks, vtune):
    up = np.interp(vtune, blocks.pump_v, blocks.up_a)
    down = np.interp(vtune, blocks.pump_v, blocks.down_a)
    return float(up), float(down)


def loop_delay(f_ref, detector_delay_s):
    """Half a reference period of sampling plus the detector's own delay to the pump's switches (s)."""
    if not (np.isfinite(f_ref) and f_ref > 0):
        raise ValueError(f"reference frequency {f_ref!r} is not positive")
    if not (np.isfinite(detector_delay_s) and 0 <= detector_delay_s < 0.5 / f_ref):
        raise ValueError(f"detector delay {detector_delay_s!r} s is not within half a reference period")
    return 0.5 / f_ref + detector_delay_s


def loop_at(blocks, kvco, vtune, f_ref):
    """The loop at one gain, control voltage and reference, with the mean of the up and down currents."""
    up, down = pump_at(blocks, vtune)
    r1, c1, c2, r3, c3 = blocks.filter
    return Loop(icp=0.5 * (up + down), kvco=kvco, n=DIVIDE, f_ref=f_ref, r1=r1, c1=c1, c2=c2, r3=r3,
                c3=c3 + varactor(blocks, vtune), delay=loop_delay(f_ref, blocks.detector_delay_s))


def nominal_setting(curves):
    """(band, gain in Hz/V, control voltage) at 6.4 GHz in the band whose locking voltage lies nearest mid window."""
    choices = []
    for band, (voltages, frequencies) in curves.items():
        for gain, ends in locking_segments(voltages, frequencies, NOMINAL_HZ, NOMINAL_HZ):
            choices.append((abs(ends[0] - oscillator.MID_V), band, gain, ends[0]))
    if not choices:
        raise ValueError("no band reaches 6.4 GHz inside the control window")
    _, band, gain, vtune = min(choices)
    return band, gain, vtune


def nominal_loop(blocks):
    """The corner's loop at 6.4 GHz in the band whose locking voltage lies nearest mid window."""
    band, gain, vtune = nominal_setting(blocks.curves)
    return band, vtune, loop_at(blocks, gain, vtune, NOMINAL_HZ / DIVIDE)


def loops_where_locked(blocks):
    """[(band, vtune, Loop)] at both ends of every stretch of every band that locks."""
    cases = []
    for band, (voltages, frequencies) in sorted(blocks.curves.items()):
        for gain, ends in locking_segments(voltages, frequencies):
            for vtune in ends:
                frequency = np.interp(vtune, voltages, frequencies)
                cases.append((band, vtune, loop_at(blocks, gain, vtune, frequency / DIVIDE)))
    if not cases:
        raise ValueError("the loop locks nowhere in 6.24 to 6.40 GHz")
    return cases


def loop_figures(cases):
    """Least and greatest bandwidth and least phase margin, with the case that gives each."""
    bandwidths = [(bandwidth_3db(loop), band, vtune) for band, vtune, loop in cases]
    margins = [(phase_margin(loop), band, vtune) for band, vtune, loop in cases]
    return min(bandwidths), max(bandwidths), min(margins)


def acquisition_time(loop, frequency_error, blocks):
    """Worst time over START_PHASES starting phases for the phase error to settle within 50 ps."""
    up, down = pump_at(blocks, oscillator.MID_V)
    return worst_settling_time(loop, frequency_error, blocks.overlap_s, up, down, START_PHASES, ACQUISITION_CYCLES,
                               PHASE_LIMIT_S, HOLD_CYCLES)


def lock_time(blocks, loop, recount):
    """Sequencing at the slowest logic clock, then acquisition from the worst search residual.

    The search leaves the band between 1/W below and S above the target, so the loop starts
    S + 1/W fast.
    """
    counts = read_package(PACKAGE)
    sequencing = sequence_time(counts, SLOW_REFERENCE_HZ / LOGIC_DIVIDE, recount)
    slow = replace(loop, f_ref=SLOW_REFERENCE_HZ, delay=loop_delay(SLOW_REFERENCE_HZ, blocks.detector_delay_s))
    residual = blocks.band_step + 1 / counts["WINDOW_CYCLES"]
    acquisition = acquisition_time(slow, residual * DIVIDE * SLOW_REFERENCE_HZ, blocks)
    return sequencing, acquisition


def measure_blocks():
    vdd = spicerun.corner()["vdd"]
    curves, profile, swings, check = tuning_curves(*holding_bands())
    pump_v, up_a, down_a = pump_currents(vdd)
    overlap, delay = detector(vdd)
    return Blocks(curves=curves, profile=profile, profile_swings=swings, shape_check_pct=check, pump_v=pump_v,
                  up_a=up_a, down_a=down_a, overlap_s=overlap, detector_delay_s=delay,
                  filter=tuple(filter_values()), band_step=band_step(curves), varactor_v=VARACTOR_POINTS_V,
                  varactor_f=varactor_table(profile, vdd))


def main():
    blocks = measure_blocks()
    band, vtune, loop = nominal_loop(blocks)
    cases = loops_where_locked(blocks)
    (low, low_band, low_v), (high, high_band, high_v), (margin, margin_band, margin_v) = loop_figures(cases)
    # The recount of code 0 is always counted, because the reference and the die decide where the
    # search ends, and the acquisition runs on the locking case of least bandwidth.
    slowest = min(cases, key=lambda case: bandwidth_3db(case[2]))[2]
    sequencing, acquisition = lock_time(blocks, slowest, recount=True)

    voltages, frequencies = blocks.curves[blocks.profile]
    point = int(np.argmin(np.abs(voltages - crossing_voltage(voltages, frequencies, NOMINAL_HZ))))
    core = core_parameters(blocks.profile, float(voltages[point]), spicerun.corner()["vdd"])
    amplitude, amplitude_miss = amplitude_error(core, float(blocks.profile_swings[point]))

    r1, c1, c2, r3, c3 = blocks.filter
    spicerun.figure("r1_kohm", r1 / 1e3)
    spicerun.figure("c1_pf", c1 * 1e12)
    spicerun.figure("c2_pf", c2 * 1e12)
    spicerun.figure("r3_kohm", r3 / 1e3)
    spicerun.figure("c3_pf", c3 * 1e12)
    spicerun.figure("icp_up_min_ua", blocks.up_a.min() * 1e6)
    spicerun.figure("icp_up_max_ua", blocks.up_a.max() * 1e6)
    spicerun.figure("icp_down_min_ua", blocks.down_a.min() * 1e6)
    spicerun.figure("icp_down_max_ua", blocks.down_a.max() * 1e6)
    spicerun.figure("reset_overlap_ps", blocks.overlap_s * 1e12)
    spicerun.figure("detector_delay_ps", blocks.detector_delay_s * 1e12)
    spicerun.figure("band_first", min(blocks.curves))
    spicerun.figure("band_last", max(blocks.curves))
    spicerun.figure("band_step_pct", blocks.band_step * 100)
    spicerun.figure("profile_band", blocks.profile)
    spicerun.figure("profile_check_pct", blocks.shape_check_pct)
    spicerun.figure("nominal_band", band)
    spicerun.figure("nominal_vtune_v", vtune)
    spicerun.figure("nominal_kvco_mhz_per_v", loop.kvco / 1e6)
    spicerun.figure("nominal_bandwidth_mhz", bandwidth_3db(loop) / 1e6)
    spicerun.figure("nominal_phase_margin_deg", phase_margin(loop))
    spicerun.figure("kvco_min_mhz_per_v", min(case.kvco for _, _, case in cases) / 1e6)
    spicerun.figure("kvco_max_mhz_per_v", max(case.kvco for _, _, case in cases) / 1e6)
    spicerun.figure("bandwidth_min_mhz", low / 1e6)
    spicerun.figure("bandwidth_min_band", low_band)
    spicerun.figure("bandwidth_min_vtune_v", low_v)
    spicerun.figure("bandwidth_max_mhz", high / 1e6)
    spicerun.figure("bandwidth_max_band", high_band)
    spicerun.figure("bandwidth_max_vtune_v", high_v)
    spicerun.figure("phase_margin_deg", margin)
    spicerun.figure("phase_margin_band", margin_band)
    spicerun.figure("phase_margin_vtune_v", margin_v)
    spicerun.figure("sequence_us", sequencing * 1e6)
    spicerun.figure("acquisition_us", acquisition * 1e6)
    spicerun.figure("lock_time_us", (sequencing + acquisition) * 1e6)

    # the acquisition's loop, which the behavioural view's comparison runs through the model again
    up, down = pump_at(blocks, oscillator.MID_V)
    spicerun.figure("acquisition_kvco_mhz_per_v", slowest.kvco / 1e6)
    spicerun.figure("acquisition_icp_ua", slowest.icp * 1e6)
    spicerun.figure("acquisition_c3_pf", slowest.c3 * 1e12)
    spicerun.figure("acquisition_up_ua", up * 1e6)
    spicerun.figure("acquisition_down_ua", down * 1e6)
    spicerun.figure("core_gm_ms", core["gm"] * 1e3)
    spicerun.figure("core_current_ma", core["current"] * 1e3)
    spicerun.figure("core_gm_critical_ms", core["gm_critical"] * 1e3)
    spicerun.figure("core_divider", core["divider"])
    spicerun.figure("swing_model_v", amplitude)
    spicerun.figure("swing_large_signal_v", 4 * core["current"] / core["gm_critical"] / (1 - core["divider"]))
    spicerun.figure("swing_simulated_v", blocks.profile_swings[point])
    spicerun.figure("amplitude_error_pct", amplitude_miss)


if __name__ == "__main__":
    spicerun.bench_main(main, "model")
