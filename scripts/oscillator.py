"""Short transient runs of the oscillator with its bank, coil, varactor and real loads."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

BANDS = 16
WINDOW_V = (0.3, 0.9)
MID_V = 0.6
# mid code, where the amplitude calibration runs before the band search
CALIBRATION_BAND = 8
NOMINAL_HZ = 6.4e9
STEPS_PER_CYCLE = 50
SETTLE_S = 1.4e-9
MEASURE_S = 0.8e-9
MIN_SWING_V = 0.05
GAIN_GUESS = 350e6
SECANT_TOLERANCE = 2e-4
SECANT_STEPS = 6
TAIL_CODES = 32
MARGIN_CODE = 2
# where the amplitude search at mid code and mid control voltage starts: the least code with amp_ok was
# 18 at every corner of the CI run of commit 26b2601. It sets only the order of the tries, not the answer.
CALIBRATION_START_CODE = 18
# where a search for 6.4 GHz at mid window and tail code 31 starts: that band was 2 at tt, 1 at slow and 3
# at fast in the same run
TOP_CODE_START_BAND = 2
AMPLITUDE_SETTLE_S = 6e-9
AMPLITUDE_READ_S = 0.5e-9

# the tank common mode is the gate bias, 0.8 vdd, made inside vco
KICK = "v({prefix}tankp)={{0.8*vdd+0.03}} v({prefix}tankn)={{0.8*vdd-0.03}}"

PROBES = ["v(tankp)", "v(tankn)", "v(amp_ok)", "v(vhold)"]

# post-divider flops as circuit()'s tied inputs (div_sel 0, div_req low) leave them, divide by one selected
DIVIDE_BY_ONE = {
    **{f"xpost.fs{stage}m1": "0" for stage in (1, 2, 3)},
    **{f"xpost.fs{stage}s1": "{vdd}" for stage in (1, 2, 3)},
    **{f"xpost.req{stage}": "0" for stage in (1, 2, 3)},
    **{f"xpost.fq{bit}m1": "0" for bit in (0, 1)},
    **{f"xpost.fq{bit}s1": "{vdd}" for bit in (0, 1)},
    **{f"xpost.sel{bit}": "0" for bit in (0, 1)},
}


def code_sources(band, tail, vdd):
    lines = [f"vband{bit} band{bit} 0 {vdd if bit < band else 0}" for bit in range(BANDS - 1)]
    lines += [f"vtail{bit} tail{bit} 0 {vdd if tail >> bit & 1 else 0}" for bit in range(5)]
    return lines


def circuit(vdd, probes=PROBES):
    """The oscillator and its neighbours, with every code at 0 until a run sets it."""
    bands = " ".join(f"band{bit}" for bit in range(BANDS - 1))
    tails = " ".join(f"tail{bit}" for bit in range(5))
    return [
        f'.include "{ROOT / "spice" / "pll_analog.spice"}"',
        "vsupply vdd 0 {vdd}",
        "",
        "* bias, with diode stand-ins for the outputs that have no consumer here",
        "xbias ib_vco ib_div ib_post ib_out ib_peak ib_cp vhold vdd 0 bias",
        "xmout ib_out ib_out 0 0 sg13_lv_nmos w=4u l=1u",
        "xmcp ib_cp ib_cp 0 0 sg13_lv_nmos w=4u l=1u",
        "",
        "* oscillator",
        "xcoil tankp tankn ctap 0 coil",
        f"xvco tankp tankn ctap vtune {tails} ib_vco vdd 0 vco",
        f"xbank tankp tankn {bands} vdd 0 vco_bank",
        "xpeak tankp tankn amp_ok ib_peak vdd 0 peakdet",
        "",
        "* real tank loads, with stand-ins for their own next stages",
        "xdiv2 tankp tankn clk_div2 ib_div vdd 0 div2_cml",
        "xpost tankp tankn 0 0 0 vdd postp postn ib_post vdd 0 postdiv",
        "xcdiv clk_div2 0 cap_cmim w=2u l=2u",
        "xcpostp postp 0 cap_cmim w=4u l=4u",
        "xcpostn postn 0 cap_cmim w=4u l=4u",
        "xcamp amp_ok 0 cap_cmim w=2u l=2u",
        "xwtank tankp tankn 0 tank_wires",
        "",
        "* control voltage through a filter-like source impedance",
        f"vtuneset tune_source 0 {MID_V}",
        "xrtune tune_source vtune 0 rppd w=2u l=2u b=0",
        "xctune vtune 0 cap_cmim w=20u l=20u",
        "",
        *code_sources(0, 0, vdd),
        f".ic {KICK.format(prefix='')}",
        f".save {' '.join(probes)}",
    ]


def deck(points, tail, vdd, temp, stop=SETTLE_S + MEASURE_S, kick_v=None, klu=False, divide_by_one=False,
         probes=PROBES):
    """One deck that runs every point in turn, writing osc_N.txt for the Nth.

    A point is (band, vtune), (band, vtune, temp, supply) or (band, vtune, temp, supply, tail), where None
    keeps the corner's or the deck's value. divide_by_one starts the post-divider's select flops in the
    state that their tied inputs reach after a few clocks.
    """
    lines = circuit(vdd, probes)
    if kick_v is not None:
        lines = [line for line in lines if not line.startswith(".ic")]
        lines.append(f".ic v(tankp)={{0.8*vdd+{kick_v}}} v(tankn)={{0.8*vdd-{kick_v}}}")
    if divide_by_one:
        lines.append(".ic " + " ".join(f"v({node})={value}" for node, value in DIVIDE_BY_ONE.items()))
    if klu:
        lines.append(".options klu")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    condition = (temp, vdd)
    for index, point in enumerate(points):
        band, vtune, *rest = point
        point_temp, supply, point_tail = (list(rest) + [None, None, None])[:3]
        wanted = (temp if point_temp is None else point_temp, vdd if supply is None else supply)
        code = tail if point_tail is None else point_tail

        # supply and temperature changes must follow reset, which would undo them
        if wanted != condition:
            lines += [f"alterparam vdd={wanted[1]}", "reset", f"option temp={wanted[0]}"]
            condition = wanted
        lines += point_commands(band, vtune, code, wanted[1], stop)
        lines.append(f"wrdata osc_{index}.txt {' '.join(probes)}")
    lines.append(".endc")
    return "\n".join(lines)


def point_commands(band, vtune, code, level, stop):
    """Control commands that set the codes and control voltage of one point and run its transient."""
    step = 1 / (NOMINAL_HZ * STEPS_PER_CYCLE)
    return [*(f"alter vband{bit} dc={level if bit < band else 0}" for bit in range(BANDS - 1)),
            *(f"alter vtail{bit} dc={level if code >> bit & 1 else 0}" for bit in range(5)),
            f"alter vtuneset dc={vtune:.4f}",
            f"tran {step:.6e} {stop:.6e} 0 {step:.6e}"]


def swing_and_frequency(t, difference, start, stop):
    """Differential peak swing and mean frequency of the tank inside [start, stop]."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples between {start} and {stop}")
    swing = 0.5 * float(np.ptp(difference[inside]))
    if swing < MIN_SWING_V:
        raise ValueError(f"tank swing {swing:.3f} V is below {MIN_SWING_V} V, so the oscillator did not run")
    return swing, measure.mean_frequency(t, difference, 0.0, start, stop)


def run_tables(points, tail=31, tag="osc", stop=SETTLE_S + MEASURE_S, kick_v=None, klu=False, divide_by_one=False,
               probes=PROBES):
    """The probe table of each point, from one ngspice run."""
    corner = spicerun.corner()
    points = list(points)
    if not points:
        raise ValueError("no oscillator points to run")
    where = spicerun.folder()
    for index in range(len(points)):
        (where / f"osc_{index}.txt").unlink(missing_ok=True)
    log = spicerun.run(tag, deck(points, tail, corner["vdd"], corner["temp"], stop, kick_v, klu, divide_by_one, probes),
                       title=f"oscillator {tag}")
    spicerun.check_initial_conditions(log, tag)
    return [spicerun.read_table(where / f"osc_{index}.txt", probes) for index in range(len(points))]


def run_points(points, tail=31, tag="osc", kick_v=None, klu=False):
    """[(frequency in Hz, differential swing in V)] for each point, from one ngspice run."""
    points = list(points)
    results = []
    for point, table in zip(points, run_tables(points, tail, tag, kick_v=kick_v, klu=klu)):
        stop = table["time"][-1]
        try:
            results.append(swing_and_frequency(table["time"], table["v(tankp)"] - table["v(tankn)"],
                                               stop - MEASURE_S, stop)[::-1])
        except ValueError as error:
            raise spicerun.SimulationError(f"{tag}, point {point}: {error}") from None
    return results


def settled_high(t, level, threshold, read_s):
    """Whether a logic level stays above threshold over the last read_s of a run."""
    t = np.asarray(t, dtype=float)
    level = np.asarray(level, dtype=float)
    if t.size < 2 or level.shape != t.shape or not np.all(np.isfinite(level)):
        raise ValueError("a logic trace needs two or more finite samples")
    inside = t >= t[-1] - read_s
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples in the last {read_s} s")
    return bool(np.min(level[inside]) > threshold)


def least_code(is_high, codes=TAIL_CODES, start=None):
    """Least code for which is_high(code) holds, or None when no code does.

    is_high must be monotonic: once high, every larger code is high too. Without start this is a binary
    search over every code. With start, the search tries start first and then steps away from it by 1, 2,
    4 ... codes until the answer is bracketed, then halves the bracket: the answer is the same, and a
    start at the answer or next to it costs two or three tries instead of five.
    """
    tried = {}

    def high(code):
        if code not in tried:
            tried[code] = is_high(code)
        return tried[code]

    low, top = 0, codes - 1
    if start is not None:
        if not 0 <= start < codes:
            raise ValueError(f"start code {start} is outside 0 to {codes - 1}")
        # probes at start, then 1, 2, 4 ... codes away, until one comes out the other way
        direction = -1 if high(start) else +1
        near, distance = start, 1
        while True:
            probe = min(max(start + direction * distance, 0), codes - 1)
            if probe == near or high(probe) != high(start):
                break
            near, distance = probe, distance * 2
        if direction < 0:
            low, top = (probe + 1 if probe != near else 0), near
        elif probe == near:
            return None
        else:
            low, top = near + 1, probe
    while low < top:
        middle = (low + top) // 2
        if high(middle):
            top = middle
        else:
            low = middle + 1
    return low if high(low) else None


def calibrated_tail(band, vtune, temp=None, supply=None, tag="amplitude", klu=True, start=None):
    """Tail code that the amplitude calibration picks at the corner: the least code with amp_ok high, plus the margin.

    Each trial starts from the usual small kick and reads amp_ok from the real peak detector after
    AMPLITUDE_SETTLE_S. A larger kick leaves a large current in the coil after the operating point, and the
    detector then holds a false peak for several ns.
    """
    vdd = spicerun.corner()["vdd"] if supply is None else supply

    def is_high(code):
        table = run_tables([(band, vtune, temp, supply, code)], tag=f"{tag}_{code}", stop=AMPLITUDE_SETTLE_S,
                           klu=klu)[0]
        return amp_ok_high(table, vdd)

    return with_margin(least_code(is_high, start=start), band, vtune)


def amp_ok_high(table, vdd):
    """Whether the peak detector's amp_ok holds high over the end of an amplitude try."""
    return settled_high(table["time"], table["v(amp_ok)"], 0.5 * vdd, AMPLITUDE_READ_S)


def with_margin(code, band, vtune):
    """The calibrated code: the least code with amp_ok high, plus the margin code."""
    if code is None:
        raise ValueError(f"no tail code raises amp_ok in band {band} at {vtune} V")
    return min(code + MARGIN_CODE, TAIL_CODES - 1)


def frequency(band, vtune, tail=31, tag="osc"):
    """Oscillator frequency in Hz at one band and control voltage, at the signoff corner."""
    return run_points([(band, vtune)], tail, tag)[0][0]


def band_search(target_hz, frequency_at_mid, start=None):
    """Band whose mid-window frequency is nearest the target, searched on the code as least_code searches.

    frequency_at_mid(band) falls as the code rises. Returns (band, its mid-window frequency). A start band
    next to the answer saves runs and never changes the answer.
    """
    known = {}

    def at(band):
        if band not in known:
            known[band] = frequency_at_mid(band)
        return known[band]

    # slowest band still at or above the target, then the nearer of it and the next
    below = least_code(lambda band: at(band) < target_hz, BANDS, start=start)
    low = BANDS - 1 if below is None else max(below - 1, 0)
    candidates = [low] + ([low + 1] if low + 1 < BANDS else [])
    band = min(candidates, key=lambda code: abs(at(code) - target_hz))
    return band, at(band)


def secant(target_hz, frequency_at, start_v, start_hz):
    """Control voltage inside the window that gives the target, by the secant method."""
    low, high = WINDOW_V
    v0, f0 = start_v, start_hz
    v1 = float(np.clip(v0 + (target_hz - f0) / GAIN_GUESS, low, high))
    f1 = frequency_at(v1)
    for _ in range(SECANT_STEPS):
        if abs(f1 / target_hz - 1) < SECANT_TOLERANCE:
            return v1
        if f1 == f0:
            break
        v2 = float(np.clip(v1 - (f1 - target_hz) * (v1 - v0) / (f1 - f0), low, high))
        if v2 == v1:
            break
        v0, f0 = v1, f1
        v1, f1 = v2, frequency_at(v2)
    if abs(f1 / target_hz - 1) < SECANT_TOLERANCE:
        return v1
    raise spicerun.SimulationError(f"{target_hz / 1e9:.4f} GHz is not reached inside the control window "
                                   f"(last {f1 / 1e9:.4f} GHz at {v1:.3f} V)")


def setting_for(target_hz, tail=31, start=None):
    """(band, vtune) that puts the oscillator at the target frequency at this tail code."""
    band, mid_hz = band_search(target_hz, lambda code: frequency(code, MID_V, tail, tag=f"search_{code}"), start)
    vtune = secant(target_hz, lambda v: frequency(band, v, tail, tag="secant"), MID_V, mid_hz)
    return band, vtune
