"""The behavioural view of the whole IP under Icarus, with its event times against the model's sequencing."""

import re
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.sequence import read_package, search_cycles, sequence_cycles  # noqa: E402
from scripts import logic_bench  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
VIEW = ROOT / "views"
BENCH_TOP = "pll_behav_tb"

# the model bench's lock time at tt, run of commit c7b7c43 (signoff sim, model bench)
MODEL_ACQUISITION_NS = 1753.85
MODEL_LOCK_NS = 8030.77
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


def compare(cases, counts):
    """Misses of the view against the model, as sentences; an empty list is a pass."""
    for name in ("typical", "cal_fail"):
        if name not in cases:
            raise ValueError(f"case {name} is missing")
    typical = cases["typical"]
    events, figures = typical["events"], typical["figures"]
    for name in EVENTS:
        if name not in events:
            raise ValueError(f"event {name} is missing")
    for name in ("logic_period_ns", "band_code", "lol", "cal_fail"):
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
    if abs(lock_ns - MODEL_LOCK_NS) > LOCK_TOLERANCE * MODEL_LOCK_NS:
        misses.append(f"lock time {lock_ns:.1f} ns, model {MODEL_LOCK_NS} ns")
    windows = counts["LOCK_WINDOWS"] * counts["LOCK_WINDOW_CYCLES"]
    if (events["lock"] - events["pump"]) / period < windows:
        misses.append("lock rose before four lock windows had passed")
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
