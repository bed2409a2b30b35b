"""Output clock through every post-divider mode change, driven by the oscillator with its real loads."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import oscillator  # noqa: E402
import spicerun  # noqa: E402

TARGET_HZ = 6.4e9
TAIL_CODE = 31
DIVIDES = (1, 2, 4)
SELECT_BITS = {1: (0, 0), 2: (0, 1), 4: (1, 0)}

# the second 1 to 4 leaves the divider at /4 for the reset that ends each round
CHANGES = [(1, 2), (2, 4), (4, 1), (1, 4), (4, 2), (2, 1), (1, 4)]
RESET = "reset"
ROUNDS = 3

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


def pulses(t, v, start, stop):
    """(high, low) times of v about zero, in seconds, for every whole pulse that overlaps [start, stop]."""
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start:
        raise ValueError(f"window {start} to {stop} is empty")
    times, kinds = edges(t, v)
    begin, end, level = times[:-1], times[1:], kinds[:-1]
    touching = (end > start) & (begin < stop)
    if not np.any(touching):
        raise ValueError(f"no whole pulse between {start} and {stop}")
    widths = end - begin
    return widths[touching & (level > 0)], widths[touching & (level < 0)]


def faster_half_period(before, after, oscillator_hz):
    """Half the output period of the faster of two divide ratios."""
    for divide in (before, after):
        if divide not in DIVIDES:
            raise ValueError(f"divide ratio {divide} is not one of {DIVIDES}")
    if not np.isfinite(oscillator_hz) or oscillator_hz <= 0:
        raise ValueError(f"oscillator frequency must be positive, not {oscillator_hz}")
    return min(before, after) / (2 * oscillator_hz)


def pulse_ratio(t, v, start, stop, before, after, oscillator_hz):
    """Shortest high or low time in [start, stop] over the faster mode's half period."""
    high, low = pulses(t, v, start, stop)
    return float(np.min(np.concatenate((high, low)))) / faster_half_period(before, after, oscillator_hz)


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


# stimulus

def schedule(oscillator_hz):
    """Every event of the run as (name, round, before, after, select time, request or reset time, end).

    Event starts fall on whole divide-by-4 periods, so within a round every request meets the output
    clock at one phase, and each round moves it by a third of that period. The offset comes out of the
    settling time, which stays above the synchroniser's latency.
    """
    period = 4 / oscillator_hz
    wait = WAIT_CYCLES * period
    settle = SETTLE_CYCLES * period
    events = []
    when = FIRST_CHANGE_S
    for round_index in range(ROUNDS):
        offset = round_index * period / ROUNDS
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


def deck(band, vtune, vdd, oscillator_hz, events, table):
    step = 1 / (TARGET_HZ * oscillator.STEPS_PER_CYCLE)
    stop = events[-1][6] + TAIL_CYCLES * 4 / oscillator_hz
    changes = {line.split()[0]: [] for line in oscillator.code_sources(0, 0, vdd)}
    changes.update({
        "vband0": oscillator.code_sources(band, TAIL_CODE, vdd),
        "vtuneset": [f"vtuneset tune_source 0 {vtune:.4f}"],
        "xmout": [],
        "xpost": ["xpost tankp tankn div_sel0 div_sel1 div_req rst_n postp postn ib_post vdd 0 postdiv",
                  "xout postp postn clk_out_p clk_out_n ib_out vdd 0 outbuf",
                  "xcoutp clk_out_p 0 cap_cmim w=10u l=10u",
                  "xcoutn clk_out_n 0 cap_cmim w=10u l=10u"],
        "xcpostp": [],
        "xcpostn": [],
        ".save": [f".save {' '.join(PROBES)}"],
    })
    lines = edited(oscillator.circuit(vdd), changes)
    lines += ["", "* register block", *control_sources(events, vdd, 4 / oscillator_hz), ""]
    lines += [".options klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
              f"wrdata {table} {' '.join(PROBES)}", ".endc"]
    return "\n".join(lines)


# bench

def measure_run(table, events, oscillator_hz):
    """Per event (name, round, request phase, pulse ratio), (divide, swing) of each steady window and any wrong mode."""
    t = table["time"]
    v = table["v(clk_out_p)"] - table["v(clk_out_n)"]
    rising = measure.crossings(t, v, 0.0, +1)
    results, swings, errors = [], [], []

    steady = [("start", 1, FIRST_CHANGE_S - START_WINDOW_S, events[0][5])]
    for index, (name, round_index, before, after, select_at, action_at, end) in enumerate(events):
        ratio = pulse_ratio(t, v, select_at, end, before, after, oscillator_hz)
        results.append((name, round_index, request_phase(rising, action_at + EDGE_S / 2), ratio))
        following = events[index + 1][5] if index + 1 < len(events) else t[-1]
        steady.append((f"{name} in round {round_index}", after, end, following))

    for name, divide, start, stop in steady:
        found = divide_ratio(t, v, start, stop, oscillator_hz)
        if found != divide:
            errors.append(f"after {name} the output runs at /{found}, not /{divide}")
        swings.append((found, least_swing(t, v, start, stop)))
    return results, swings, errors


def main():
    corner = spicerun.corner()
    vdd = corner["vdd"]

    band, vtune = oscillator.setting_for(TARGET_HZ, TAIL_CODE, start=oscillator.TOP_CODE_START_BAND)
    spicerun.figure("band_code", band)
    spicerun.figure("vtune_v", vtune)

    events = schedule(TARGET_HZ)
    table_path = spicerun.folder() / "outclk.txt"
    table_path.unlink(missing_ok=True)
    spicerun.run("outclk", deck(band, vtune, vdd, TARGET_HZ, events, table_path.name),
                 title="post-divider mode changes")
    table = spicerun.read_table(table_path, PROBES)
    tank = table["v(tankp)"] - table["v(tankn)"]
    oscillator_hz = measure.mean_frequency(table["time"], tank, 0.0, FIRST_CHANGE_S, table["time"][-1])
    results, swings, errors = measure_run(table, events, oscillator_hz)

    print("event      round  phase  ratio", file=sys.stderr)
    for name, round_index, phase, ratio in results:
        print(f"{name:<10} {round_index:>5}  {phase:5.2f}  {ratio:5.3f}", file=sys.stderr)

    per_change = {}
    for name, _, _, ratio in results:
        per_change[name] = min(ratio, per_change.get(name, ratio))
    spicerun.figure("oscillator_ghz", oscillator_hz / 1e9)
    for name, ratio in per_change.items():
        spicerun.figure(f"ratio_{name}", ratio)
    for divide, swing in sorted(least_per_mode(swings).items()):
        spicerun.figure(f"swing_div{divide}_v", swing)
    if errors:
        raise spicerun.SimulationError("; ".join(errors))
    spicerun.figure("min_pulse_ratio", worst(per_change)[1])


if __name__ == "__main__":
    spicerun.bench_main(main, "outclk")
