"""Output clock through every post-divider mode change, driven by a source with the tank's swing and impedance."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import oscillator  # noqa: E402
import spicerun  # noqa: E402
import startup_bench  # noqa: E402

TARGET_HZ = 6.4e9
START_CODE = 31
DIVIDES = (1, 2, 4)
SELECT_BITS = {1: (0, 0), 2: (0, 1), 4: (1, 0)}

# the second 1 to 4 leaves the divider at /4 for the reset that ends each round
CHANGES = [(1, 2), (2, 4), (4, 1), (1, 4), (4, 2), (2, 1), (1, 4)]
RESET = "reset"
# round k requests k (1 + 1/ROUNDS) tank periods late, so the requests step over the tank period in quarters
# and over the divide-by-4 period in steps of 5/16
ROUNDS = 4

EDGE_S = 50e-12
SKEW_S = 50e-12
RESET_RELEASE_S = 2e-9
FIRST_CHANGE_S = 4e-9
START_WINDOW_S = 1e-9

# div_req follows div_sel by 2.5 ns here instead of the register block's 20 ns. postdiv loads the select
# bits only on its synchronised request, so the longer wait adds nothing but steady cycles. Keep the
# events this far apart, because the narrowest pulse of a change depends on the spacing of the events
# before it: events six periods apart instead of nine lowered ratio_1_to_4 at tt from 0.44 to 0.42.
WAIT_CYCLES = 4
SETTLE_CYCLES = 5
RESET_LOW_CYCLES = 2
# the last steady window holds two periods of the slowest mode
TAIL_CYCLES = 2
DIVIDE_TOLERANCE = 0.1
# a pulse that swings less than the output_swing rows' 0.8 V peak to peak counts as a runt of no width
LEAST_SWING_V = 0.8

# tank impedance sweep, and two reference resistors that give the corner's rppd per length
IMPEDANCE_HZ = (4e9, 10e9)
IMPEDANCE_POINTS = 601
RESISTOR_W_UM = 4.0
REFERENCE_L_UM = (1.0, 5.0)
RESISTOR_GRID_UM = 0.005

PROBES = ["v(clk_out_p)", "v(clk_out_n)", "v(tankp)", "v(tankn)"]


# measurement

def edges(t, v):
    """Zero crossings of v in time order, with +1 for rising and -1 for falling."""
    rising = measure.crossings(t, v, 0.0, +1)
    falling = measure.crossings(t, v, 0.0, -1)
    times = np.concatenate((rising, falling))
    kinds = np.concatenate((np.ones(rising.size), -np.ones(falling.size)))
    order = np.argsort(times, kind="stable")
    times, kinds = times[order], kinds[order]
    if times.size < 2:
        raise ValueError(f"{times.size} zero crossings in the record, so there is no whole pulse")
    if np.any(kinds[1:] == kinds[:-1]) or np.any(np.diff(times) <= 0):
        raise ValueError("rising and falling crossings do not alternate")
    return times, kinds


def pulse_shapes(t, v, start, stop):
    """(widths, swings, levels) of every whole pulse of v about zero that overlaps [start, stop].

    A pulse's swing is its peak less the opposite peak of the pulse before it (after it for the record's first
    pulse), and a level is +1 high and -1 low.
    """
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start:
        raise ValueError(f"window {start} to {stop} is empty")
    times, kinds = edges(t, v)
    begin, end, level = times[:-1], times[1:], kinds[:-1]
    touching = (end > start) & (begin < stop)
    if not np.any(touching):
        raise ValueError(f"no whole pulse between {start} and {stop}")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)

    def peak(index):
        inside = (t > begin[index]) & (t < end[index])
        return float(np.max(level[index] * v[inside])) if np.any(inside) else 0.0

    indices = np.flatnonzero(touching)
    swings = []
    for index in indices:
        neighbour = index - 1 if index > 0 else index + 1
        swings.append(peak(index) + peak(neighbour) if neighbour < begin.size else 0.0)
    return (end - begin)[indices], np.array(swings), level[indices]


def pulses(t, v, start, stop):
    """(high, low) times of v about zero, in seconds, for every whole pulse that overlaps [start, stop]."""
    widths, _, levels = pulse_shapes(t, v, start, stop)
    return widths[levels > 0], widths[levels < 0]


def faster_half_period(before, after, oscillator_hz):
    """Half the output period of the faster of two divide ratios."""
    for divide in (before, after):
        if divide not in DIVIDES:
            raise ValueError(f"divide ratio {divide} is not one of {DIVIDES}")
    if not np.isfinite(oscillator_hz) or oscillator_hz <= 0:
        raise ValueError(f"oscillator frequency must be positive, not {oscillator_hz}")
    return min(before, after) / (2 * oscillator_hz)


def pulse_ratio(t, v, start, stop, before, after, oscillator_hz, least=LEAST_SWING_V):
    """Shortest high or low time in [start, stop] over the faster mode's half period, where a pulse that swings
    less than least counts as zero."""
    widths, swings, _ = pulse_shapes(t, v, start, stop)
    widths = np.where(swings >= least, widths, 0.0)
    return float(np.min(widths)) / faster_half_period(before, after, oscillator_hz)


def least_pulse_swing(t, v, start, stop):
    """Least swing of the pulses that overlap [start, stop]."""
    return float(np.min(pulse_shapes(t, v, start, stop)[1]))


def divide_ratio(t, v, start, stop, oscillator_hz):
    """The divide ratio of the output inside [start, stop], which must lie near 1, 2 or 4."""
    ratio = oscillator_hz / measure.mean_frequency(t, v, 0.0, start, stop)
    nearest = min(DIVIDES, key=lambda divide: abs(ratio / divide - 1))
    if abs(ratio / nearest - 1) > DIVIDE_TOLERANCE:
        raise ValueError(f"output runs at 1/{ratio:.3g} of the oscillator, which is no divide ratio")
    return nearest


def least_swing(t, v, start, stop):
    """Least peak-to-peak swing of v over one whole period, between rising zero crossings inside [start, stop]."""
    rising = measure.crossings(t, v, 0.0, +1)
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 2:
        raise ValueError(f"{rising.size} rising crossings between {start} and {stop}, so there is no whole period")
    swings = []
    for begin, end in zip(rising[:-1], rising[1:]):
        inside = (t >= begin) & (t <= end)
        swings.append(np.ptp(v[inside]))
    return float(min(swings))


def request_phase(rising, when):
    """Position of when inside the output period that holds it, from 0 to 1."""
    rising = np.asarray(rising, dtype=float)
    index = np.searchsorted(rising, when)
    if index < 1 or index >= rising.size:
        raise ValueError(f"no output period holds {when:.6g} s")
    return float((when - rising[index - 1]) / (rising[index] - rising[index - 1]))


def least_per_mode(swings):
    """{divide: least swing} from (divide, swing) of every steady window."""
    least = {}
    for divide, value in swings:
        if divide not in DIVIDES:
            raise ValueError(f"divide ratio {divide} is not one of {DIVIDES}")
        if not np.isfinite(value) or value < 0:
            raise ValueError(f"a swing of {value} is not a finite positive number")
        least[divide] = min(value, least.get(divide, value))
    if not least:
        raise ValueError("no steady window was measured")
    return least


def worst(ratios):
    """(name, ratio) of the smallest ratio in {name: ratio}."""
    if not ratios:
        raise ValueError("no mode changes were measured")
    values = np.array(list(ratios.values()), dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError("a pulse ratio is not a finite positive number")
    name = list(ratios)[int(np.argmin(values))]
    return name, float(ratios[name])


def common_mode(t, positive, negative, start, stop):
    """Mean of the two tank nodes' average inside [start, stop]."""
    t = np.asarray(t, dtype=float)
    middle = 0.5 * (np.asarray(positive, dtype=float) + np.asarray(negative, dtype=float))
    if t.shape != middle.shape or not np.all(np.isfinite(middle)):
        raise ValueError("a common mode needs matching, finite time and voltage arrays")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples between {start} and {stop}")
    return float(np.mean(middle[inside]))


def tank_resistance(frequency, resistance):
    """(peak, frequency) of the real part of the tank's impedance, whose peak must lie inside the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    resistance = np.asarray(resistance, dtype=float)
    if frequency.shape != resistance.shape or frequency.size < 3 or not np.all(np.isfinite(resistance)):
        raise ValueError("an impedance sweep needs three or more matching, finite points")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("the sweep's frequencies do not rise")
    index = int(np.argmax(resistance))
    if index in (0, frequency.size - 1) or resistance[index] <= 0:
        raise ValueError(f"the tank's resistance peaks at the sweep's end ({frequency[index] / 1e9:.3g} GHz)")
    return float(resistance[index]), float(frequency[index])


def resistor_length(target, lengths, resistances):
    """Length in um on RESISTOR_GRID_UM of a resistor of target ohms, from two or more of its lengths and values."""
    lengths = np.asarray(lengths, dtype=float)
    resistances = np.asarray(resistances, dtype=float)
    if lengths.shape != resistances.shape or lengths.size < 2 or not np.all(np.isfinite(resistances)):
        raise ValueError("a resistor fit needs two or more finite values at distinct lengths")
    per_um, ends = np.polyfit(lengths, resistances, 1)
    if not np.isfinite(target) or per_um <= 0 or target <= ends:
        raise ValueError(f"{target!r} ohm is beyond a resistor of {ends:.4g} ohm plus {per_um:.4g} ohm per um")
    return float(np.round((target - ends) / per_um / RESISTOR_GRID_UM) * RESISTOR_GRID_UM)


def source_amplitude(wanted, applied, found):
    """Open-circuit amplitude that gives the wanted swing, from the swing found with the applied amplitude."""
    for name, value in (("wanted", wanted), ("applied", applied), ("found", found)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"the {name} swing {value!r} is not a positive number")
    return applied * wanted / found


# stimulus

def schedule(oscillator_hz):
    """Every event of the run as (name, round, before, after, select time, request or reset time, end).

    Event starts fall on whole divide-by-4 periods, so within a round every request meets the tank and the
    output clock at one phase. The offset comes out of the settling time, which stays above the
    synchroniser's latency.
    """
    period = 4 / oscillator_hz
    wait = WAIT_CYCLES * period
    settle = SETTLE_CYCLES * period
    events = []
    when = FIRST_CHANGE_S
    for round_index in range(ROUNDS):
        offset = round_index * (1 + 1 / ROUNDS) / oscillator_hz
        for before, after in CHANGES:
            end = when + wait + settle
            events.append((f"{before}_to_{after}", round_index, before, after, when, when + wait + offset, end))
            when = end
        end = when + wait + RESET_LOW_CYCLES * period + settle
        events.append((RESET, round_index, 4, 1, when, when + wait + offset, end))
        when = end
    return events


def pwl(changes):
    points = [(0.0, 0.0)]
    level = 0.0
    for when, new in changes:
        if new != level:
            points += [(when, level), (when + EDGE_S, new)]
            level = new
    return "pwl(" + " ".join(f"{when:.6e} {value:.4g}" for when, value in points) + ")"


def control_sources(events, vdd, period):
    """div_sel, div_req and rst_n as the register block drives them, each through an rppd source resistor.

    The bit that moves first when both change alternates from round to round.
    """
    selects = {0: [], 1: []}
    requests, resets = [], [(RESET_RELEASE_S, vdd)]
    request = 0.0
    for name, round_index, _, after, select_at, action_at, _ in events:
        if name == RESET:
            # the register block shares the reset, so its select and request clear with it
            resets += [(action_at, 0.0), (action_at + RESET_LOW_CYCLES * period, vdd)]
            for bit in (0, 1):
                selects[bit].append((action_at, 0.0))
            request = 0.0
            requests.append((action_at, request))
            continue
        levels = dict(zip((1, 0), SELECT_BITS[after]))
        first = 1 if round_index % 2 == 0 else 0
        for bit in (0, 1):
            selects[bit].append((select_at + (0.0 if bit == first else SKEW_S), levels[bit] * vdd))
        request = vdd - request
        requests.append((action_at, request))

    return [
        f"vsel0 sel0_drive 0 {pwl(selects[0])}",
        f"vsel1 sel1_drive 0 {pwl(selects[1])}",
        f"vreq req_drive 0 {pwl(requests)}",
        f"vrst rst_drive 0 {pwl(resets)}",
        "xrsel0 sel0_drive div_sel0 0 rppd w=1u l=2u b=0",
        "xrsel1 sel1_drive div_sel1 0 rppd w=1u l=2u b=0",
        "xrreq req_drive div_req 0 rppd w=1u l=2u b=0",
        "xrrst rst_drive rst_n 0 rppd w=1u l=2u b=0",
    ]


# deck

def edited(lines, changes):
    """lines with each instance named in changes replaced by its list of lines (empty to drop it)."""
    found = set()
    result = []
    for line in lines:
        name = line.split()[0] if line.strip() else ""
        if name in changes:
            result += changes[name]
            found.add(name)
        else:
            result.append(line)
    missing = set(changes) - found
    if missing:
        raise spicerun.SimulationError(f"the oscillator circuit has no {', '.join(sorted(missing))}")
    return result


def impedance_deck(band, vtune, vdd, table):
    """The tank alone with its cores off, driven by 1 A between its nodes, beside two reference resistors.

    The tank's loads and the cores' gain are left out, because the drive's own loads stand on the bench side of
    its resistors and the cores only make up the loss.
    """
    stand_ins = [f"xm{name} {name} {name} 0 0 sg13_lv_nmos w=4u l=1u" for name in ("ib_div", "ib_post", "ib_peak")]
    dropped = ("xpeak", "xdiv2", "xpost", "xcdiv", "xcpostp", "xcpostn", "xcamp", "xwtank", ".ic", ".save")
    changes = {name: [] for name in dropped}
    changes.update({line.split()[0]: [] for line in oscillator.code_sources(0, 0, vdd)})
    changes["vband0"] = [*oscillator.code_sources(band, 0, vdd), *stand_ins]
    changes["vtuneset"] = [f"vtuneset tune_source 0 {vtune:.4f}"]
    lines = edited(oscillator.circuit(vdd), changes)
    for index, length in enumerate(REFERENCE_L_UM):
        lines += [f"vref{index} ref{index} 0 1",
                  f"xrref{index} ref{index} 0 0 rppd w={RESISTOR_W_UM}u l={length}u b=0"]
    start, stop = IMPEDANCE_HZ
    lines += ["itank tankn tankp dc 0 ac 1", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "op",
              *(f"let rref{index} = -1/i(vref{index})" for index in range(len(REFERENCE_L_UM))),
              *(f"print rref{index}" for index in range(len(REFERENCE_L_UM))),
              f"ac lin {IMPEDANCE_POINTS} {start:.6e} {stop:.6e}",
              "let rtank = real(v(tankp) - v(tankn))",
              f"wrdata {table} rtank", ".endc"]
    return "\n".join(lines)


def source_resistance(band, vtune, vdd):
    """(tank resistance, its frequency, resistor length in um) at the corner."""
    where = spicerun.folder()
    table_path = where / "impedance.txt"
    table_path.unlink(missing_ok=True)
    log = spicerun.run("impedance", impedance_deck(band, vtune, vdd, table_path.name), title="tank impedance")
    resistances = [spicerun.printed(log, f"rref{index}", "the impedance run")
                   for index in range(len(REFERENCE_L_UM))]
    table = spicerun.read_table(table_path, ["rtank"])
    resistance, frequency = tank_resistance(table["time"], table["rtank"])
    return resistance, frequency, resistor_length(resistance / 2, REFERENCE_L_UM, resistances)


def tank_drive(table):
    """(differential peak swing, common mode) over the end of an oscillator run."""
    t = table["time"]
    stop = t[-1]
    start = stop - oscillator.MEASURE_S
    swing, _ = oscillator.swing_and_frequency(t, table["v(tankp)"] - table["v(tankn)"], start, stop)
    return swing, common_mode(t, table["v(tankp)"], table["v(tankn)"], start, stop)


def hold_drive(vdd, temp):
    """(tail code, swing, common mode) of the least tank swing that holds lock at temp.

    This is the startup bench's swing hold case (band 15 at the window's foot) at the code that the calibration
    picks at either temperature end, whichever leaves the lesser swing here. Its own case takes the other end,
    which does not always leave the lesser.
    """
    point = (startup_bench.BAND, startup_bench.VTUNE_V, None, None)
    found = {}
    with startup_bench.oscillator_session(vdd, temp) as session:
        for calibration in startup_bench.TEMP_ENDS:
            code = startup_bench.calibrated_tail(session, calibration)
            if code not in found:
                table = startup_bench.oscillator_table(session, (*point, code), temp, startup_bench.HOLD_SETTLE_S)
                found[code] = tank_drive(table)
    code = min(found, key=lambda code: found[code][0])
    return (code, *found[code])


def drive_deck(vdd, drive, events, stop, table):
    """postdiv and outbuf with the tank's other loads, fed by the tank as a sine source behind rppd.

    drive is (amplitude a side, common mode, resistor length in um).
    """
    amplitude, common, length = drive
    resistor = f"rppd w={RESISTOR_W_UM}u l={length:.3f}u b=0 $ half the tank's resistance a side"
    sine = f"sin({common:.4f} {amplitude:.5f} {TARGET_HZ:.6e} 0 0"
    changes = {line.split()[0]: [] for line in oscillator.code_sources(0, 0, vdd)}
    changes.update({
        "xmout": [],
        "xcoil": [f"vtankp sourcep 0 {sine} 0)", f"vtankn sourcen 0 {sine} 180)",
                  f"xrtankp sourcep tankp 0 {resistor}", f"xrtankn sourcen tankn 0 {resistor}"],
        "xvco": ["xmvco ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=1u $ diode stand-in for the cores' reference"],
        "xbank": [],
        "xpost": ["xpost tankp tankn div_sel0 div_sel1 div_req rst_n postp postn ib_post vdd 0 postdiv",
                  "xout postp postn clk_out_p clk_out_n ib_out vdd 0 outbuf",
                  "xcoutp clk_out_p 0 cap_cmim w=10u l=10u $ 150 fF pad and route",
                  "xcoutn clk_out_n 0 cap_cmim w=10u l=10u $ 150 fF pad and route"],
        "xcpostp": [],
        "xcpostn": [],
        "vtuneset": [],
        "xrtune": [],
        "xctune": [],
        ".ic": [],
        ".save": [f".save {' '.join(PROBES)}"],
    })
    lines = edited(oscillator.circuit(vdd), changes)
    lines += ["", "* register block", *control_sources(events, vdd, 4 / TARGET_HZ), ""]
    step = 1 / (TARGET_HZ * oscillator.STEPS_PER_CYCLE)
    lines += [".options klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
              f"wrdata {table} {' '.join(PROBES)}", ".endc"]
    return "\n".join(lines)


def driven_run(name, vdd, drive, events, stop):
    table_path = spicerun.folder() / f"{name}.txt"
    table_path.unlink(missing_ok=True)
    spicerun.run(name, drive_deck(vdd, drive, events, stop, table_path.name), title=f"post-divider {name}")
    return spicerun.read_table(table_path, PROBES)


def start_window(events):
    return FIRST_CHANGE_S - START_WINDOW_S, events[0][5]


def node_swing(table, start, stop):
    """Differential peak swing of the driven tank nodes inside [start, stop]."""
    stop = min(stop, table["time"][-1])
    return startup_bench.swing_at(table["time"], table["v(tankp)"] - table["v(tankn)"], stop, stop - start)


# bench

def measure_run(table, events, oscillator_hz):
    """Per event (name, round, request phase, pulse ratio, ratio of widths alone, least pulse swing), (divide,
    swing) of each steady window and any wrong mode."""
    t = table["time"]
    v = table["v(clk_out_p)"] - table["v(clk_out_n)"]
    rising = measure.crossings(t, v, 0.0, +1)
    results, swings, errors = [], [], []

    steady = [("start", 1, *start_window(events))]
    for index, (name, round_index, before, after, select_at, action_at, end) in enumerate(events):
        ratio = pulse_ratio(t, v, select_at, end, before, after, oscillator_hz)
        width = pulse_ratio(t, v, select_at, end, before, after, oscillator_hz, least=0.0)
        results.append((name, round_index, request_phase(rising, action_at + EDGE_S / 2), ratio, width,
                        least_pulse_swing(t, v, select_at, end)))
        following = events[index + 1][5] if index + 1 < len(events) else t[-1]
        steady.append((f"{name} in round {round_index}", after, end, following))

    for name, divide, start, stop in steady:
        found = divide_ratio(t, v, start, stop, oscillator_hz)
        if found != divide:
            errors.append(f"after {name} the output runs at /{found}, not /{divide}")
        swings.append((found, least_swing(t, v, start, stop)))
    return results, swings, errors


def mode_changes(label, vdd, swing, common, length, events):
    """Figures of one drive, named after label: the source is first set so that the loaded tank nodes swing as the
    oscillator's did, then run through every event.

    Returns ({change: least ratio}, {divide: least swing}, errors).
    """
    side = swing / 2
    fit = driven_run(f"{label}_fit", vdd, (side, common, length), events, FIRST_CHANGE_S)
    amplitude = source_amplitude(swing, side, node_swing(fit, FIRST_CHANGE_S - START_WINDOW_S, FIRST_CHANGE_S))
    stop = events[-1][6] + TAIL_CYCLES * 4 / TARGET_HZ
    table = driven_run(label, vdd, (amplitude, common, length), events, stop)
    results, swings, errors = measure_run(table, events, TARGET_HZ)

    print(f"{label} drive: event      round  phase  ratio  width  swing", file=sys.stderr)
    for name, round_index, phase, ratio, width, swing in results:
        print(f"{label} drive: {name:<10} {round_index:>5}  {phase:5.2f}  {ratio:5.3f}  {width:5.3f}  {swing:5.3f}",
              file=sys.stderr)

    spicerun.figure(f"{label}_source_amplitude_v", amplitude)
    spicerun.figure(f"{label}_drive_swing_v", node_swing(table, *start_window(events)))
    per_change = {}
    for name, _, _, ratio, _, _ in results:
        per_change[name] = min(ratio, per_change.get(name, ratio))
    for name, ratio in per_change.items():
        spicerun.figure(f"{label}_ratio_{name}", ratio)
    spicerun.figure(f"{label}_width_ratio", min(result[4] for result in results))
    spicerun.figure(f"{label}_least_pulse_swing_v", min(result[5] for result in results))
    least = least_per_mode(swings)
    for divide, value in sorted(least.items()):
        spicerun.figure(f"{label}_swing_div{divide}_v", value)
    spicerun.figure(f"{label}_min_pulse_ratio", worst(per_change)[1])
    return per_change, least, [f"{label} drive: {error}" for error in errors]


def main():
    corner = spicerun.corner()
    vdd = corner["vdd"]

    # tank at the start-up code and at the swing hold case
    band, vtune = oscillator.setting_for(TARGET_HZ, START_CODE, start=oscillator.TOP_CODE_START_BAND)
    start_swing, start_common = tank_drive(oscillator.run_tables([(band, vtune)], START_CODE, tag="tank")[0])
    hold_code, hold_swing, hold_common = hold_drive(vdd, corner["temp"])
    resistance, resonance_hz, length = source_resistance(band, vtune, vdd)
    for name, value in (("band_code", band), ("vtune_v", vtune), ("start_tank_swing_v", start_swing),
                        ("start_tank_common_v", start_common), ("hold_tail_code", hold_code),
                        ("hold_tank_swing_v", hold_swing), ("hold_tank_common_v", hold_common),
                        ("tank_resistance_ohm", resistance), ("tank_resonance_ghz", resonance_hz / 1e9),
                        ("source_resistor_um", length)):
        spicerun.figure(name, value)

    # both drives through every event, judged at the worse
    events = schedule(TARGET_HZ)
    ratios, swings, errors = {}, {}, []
    for label, swing, common in (("start", start_swing, start_common), ("hold", hold_swing, hold_common)):
        ratios[label], swings[label], found = mode_changes(label, vdd, swing, common, length, events)
        errors += found
    for divide in DIVIDES:
        if all(divide in least for least in swings.values()):
            spicerun.figure(f"swing_div{divide}_v", min(least[divide] for least in swings.values()))
    if errors:
        raise spicerun.SimulationError("; ".join(errors))
    spicerun.figure("min_pulse_ratio", min(worst(ratios[label])[1] for label in ratios))


if __name__ == "__main__":
    spicerun.bench_main(main, "outclk")
