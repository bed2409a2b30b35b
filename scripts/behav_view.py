"""The behavioural view of the whole IP under Icarus, with its event times against the model's sequencing."""

import functools
import re
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.acquisition import worst_settling_time  # noqa: E402
from model.loop import Loop  # noqa: E402
from model.sequence import read_package, search_cycles, sequence_cycles, sequence_time  # noqa: E402
from scripts import logic_bench, model_bench  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
VIEW = ROOT / "views"
BENCH_TOP = "pll_behav_tb"

# the loop of the model bench's lock time at tt, as that bench printed it (signoff sim, model bench, commit 2dd5e37)
MODEL_TT = {
    "kvco_mhz_per_v": 168.029, "icp_ua": 123.643, "up_ua": 127.067, "down_ua": 124.489,
    "r1_kohm": 15.9814, "c1_pf": 33.5075, "c2_pf": 0.847845, "r3_kohm": 5.02769, "c3_pf": 0.829102,
    "reset_overlap_ps": 203.622, "detector_delay_ps": 237.604, "band_step_pct": 0.399944,
}
LOCK_TOLERANCE = 0.05
MODE_TOLERANCE = 0.01
# output period in oscillator cycles for each div_sel code, as postdiv decodes it (en4 = sel1)
RATIOS = {0: 1, 1: 2, 2: 4, 3: 4}
MODES = [0, 2, 1, 3, 0]
STEPS = ("startup_end", "amp_end", "search_end", "pump")
EVENTS = ("reset", "logic_reset", *STEPS, "settled", "lock")

LINE = re.compile(
    r"behav: (?:"
    r"event (?P<event>\w+) (?P<time>\d+\.\d+)"
    r"|figure (?P<figure>\w+) (?P<value>\d+(?:\.\d+)?)"
    r"|mode (?P<mode>[0-3]) (?P<ratio>\d+\.\d+)"
    r"|case (?P<case>\w+)"
    r"|(?P<end>end)"
    r")")


def simulate(where):
    return logic_bench.simulate(BENCH_TOP, where, sorted(VIEW.glob("*.sv")))


def parse(text):
    """{case: {"events", "figures", "modes"}} from the bench's lines; every line must be the bench's own."""
    cases = {}
    current = {"events": {}, "figures": {}, "modes": []}
    cases["typical"] = current
    ended = False
    # vvp reports the $finish itself
    for number, found in logic_bench.bench_lines(text, LINE, skip=(": $finish called at ",)):
        if ended:
            raise ValueError(f"line {number} follows the end line")
        if found["event"]:
            if found["event"] in current["events"]:
                raise ValueError(f"event {found['event']} is printed twice")
            current["events"][found["event"]] = float(found["time"])
        elif found["figure"]:
            if found["figure"] in current["figures"]:
                raise ValueError(f"figure {found['figure']} is printed twice")
            current["figures"][found["figure"]] = float(found["value"])
        elif found["mode"]:
            current["modes"].append((int(found["mode"]), float(found["ratio"])))
        elif found["case"]:
            if found["case"] in cases:
                raise ValueError(f"case {found['case']} is printed twice")
            current = {"events": {}, "figures": {}, "modes": []}
            cases[found["case"]] = current
        else:
            ended = True
    if not ended:
        raise ValueError("the bench ended before its end line")
    return cases


def model_events(counts, recount):
    """Model step times in logic cycles after the sequencer's own reset release, and hold release."""
    wait = counts["START_WAIT_CYCLES"]
    amplitude = wait + counts["AMP_STEPS"] * counts["AMP_SETTLE_CYCLES"]
    search = amplitude + counts["SEARCH_STEPS"] * search_cycles(counts) + (search_cycles(counts) if recount else 0)
    return {"startup_end": wait, "amp_end": amplitude, "search_end": search, "pump": sequence_cycles(counts, recount)}


def model_lock_ns(counts, run=MODEL_TT):
    """The model's lock time at the view's 195 MHz reference, with the recount, computed by the model now."""
    return _model_lock_ns(tuple(sorted(counts.items())), tuple(sorted(run.items())))


# the acquisition takes seconds, and the tests compare many logs against one loop
@functools.lru_cache(maxsize=8)
def _model_lock_ns(counts, run):
    counts, run = dict(counts), dict(run)
    f_ref = model_bench.SLOW_REFERENCE_HZ
    loop = Loop(icp=run["icp_ua"] * 1e-6, kvco=run["kvco_mhz_per_v"] * 1e6, n=model_bench.DIVIDE, f_ref=f_ref,
                r1=run["r1_kohm"] * 1e3, c1=run["c1_pf"] * 1e-12, c2=run["c2_pf"] * 1e-12,
                r3=run["r3_kohm"] * 1e3, c3=run["c3_pf"] * 1e-12,
                delay=model_bench.loop_delay(f_ref, run["detector_delay_ps"] * 1e-12))
    residual = run["band_step_pct"] / 100 + 1 / counts["WINDOW_CYCLES"]
    acquisition = worst_settling_time(loop, residual * model_bench.DIVIDE * f_ref, run["reset_overlap_ps"] * 1e-12,
                                      run["up_ua"] * 1e-6, run["down_ua"] * 1e-6, model_bench.START_PHASES,
                                      model_bench.ACQUISITION_CYCLES, model_bench.PHASE_LIMIT_S,
                                      model_bench.HOLD_CYCLES)
    sequencing = sequence_time(counts, f_ref / model_bench.LOGIC_DIVIDE, recount=True)
    return (sequencing + acquisition) * 1e9


def compare(cases, counts, model_lock=None):
    """Misses of the view against the model, as sentences; an empty list is a pass."""
    for name in ("typical", "cal_fail"):
        if name not in cases:
            raise ValueError(f"case {name} is missing")
    typical = cases["typical"]
    events, figures = typical["events"], typical["figures"]
    for name in EVENTS:
        if name not in events:
            raise ValueError(f"event {name} is missing")
    for name in ("logic_period_ns", "band_code", "lock_cycles", "lol", "cal_fail"):
        if name not in figures:
            raise ValueError(f"figure {name} is missing")
    period = figures["logic_period_ns"]
    if not period > 0:
        raise ValueError("the logic period is not positive")

    misses = []
    expected = model_events(counts, recount=figures["band_code"] == 0)
    for name in STEPS:
        cycles = (events[name] - events["logic_reset"]) / period
        if abs(cycles - expected[name]) > 1.001:
            misses.append(f"{name} at {cycles:.2f} cycles, model {expected[name]}")
    lock_ns = events["settled"]
    model_lock = model_lock_ns(counts) if model_lock is None else model_lock
    if abs(lock_ns - model_lock) > LOCK_TOLERANCE * model_lock:
        misses.append(f"lock time {lock_ns:.1f} ns, model {model_lock:.1f} ns")

    # the lock flag must rise on the clk_logic edge that ends the last lock window, to half a cycle
    windows = counts["LOCK_WINDOWS"] * counts["LOCK_WINDOW_CYCLES"]
    counted = figures["lock_cycles"]
    if counted != windows:
        misses.append(f"lock rose {counted:.0f} logic cycles after pump enable, not {windows}")
    if abs((events["lock"] - events["pump"]) / period - counted) > 0.5:
        misses.append("the lock event's time disagrees with its counted logic cycles")
    if figures["lol"] != 0 or figures["cal_fail"] != 0:
        misses.append("lol or cal_fail is set in the typical case")

    modes = typical["modes"]
    if [mode for mode, _ in modes] != MODES:
        misses.append(f"post-divider modes {modes}, not the select codes {MODES} from reset")
    for mode, ratio in modes:
        if abs(ratio - RATIOS[mode]) > MODE_TOLERANCE * RATIOS[mode]:
            misses.append(f"mode {mode} gives a period of {ratio} oscillator cycles")

    failing = cases["cal_fail"]["figures"]
    if failing.get("cal_fail") != 1:
        misses.append("cal_fail is not set when no tail code reaches the swing target")
    if "pump" not in cases["cal_fail"]["events"]:
        misses.append("the pump is not enabled after a failed calibration")
    return misses


def main():
    counts = read_package(ROOT / "rtl" / "pll_ctrl_pkg.sv")
    with tempfile.TemporaryDirectory(prefix="behav_view_") as scratch:
        text = simulate(Path(scratch))
    print(text, end="")
    misses = compare(parse(text), counts)
    for miss in misses:
        print(f"miss: {miss}")
    print("behav view: " + ("fail" if misses else "pass"))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
