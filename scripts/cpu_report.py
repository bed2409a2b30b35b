"""CPU time of a signoff run by bench, from the figure that every command bench prints last."""

import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from spicerun import CPU_FIGURE, printed  # noqa: E402

# allocation of the spec check over the three corners, in two-core CPU minutes
ALLOCATION_MIN = {
    "loop": 50,
    "vco": 26,
    "model": 15,
    "jitter": 8,
    "outclk": 12,
    "pfdcp": 12,
    "pfdcp samples": 12,
    "startup": 10,
}
SHARED_MIN = 5
BUDGET_MIN = 150

# each planted fault's rerun, beside the spec check
FAULT_MIN = {"fault filter_c2": 15}
OTHER_FAULT_MIN = 2


def group(log, top):
    """The budget line that a run's command.log belongs to, from its place in the run folder."""
    parts = log.relative_to(top).parts
    if len(parts) >= 4 and parts[0] == "spec":
        bench, run = parts[1], parts[2]
        return f"{bench} samples" if "_sample_" in run else bench
    if len(parts) >= 6 and parts[0] == "faults" and parts[2] == "run" and parts[3] == "spec":
        return f"fault {parts[1]}"
    raise ValueError(f"{log} is not a bench run of a signoff report folder")


def run_seconds(text, log):
    """The CPU seconds that one run printed, which must appear exactly once."""
    seconds = printed(text, CPU_FIGURE, log)
    if seconds < 0:
        raise ValueError(f"{log} prints {CPU_FIGURE} as {seconds}")
    return seconds


def by_group(top):
    """{group: (runs, CPU seconds)} over every command.log under a signoff report folder."""
    top = Path(top)
    logs = sorted(top.glob("spec/*/*/command.log")) + sorted(top.glob("faults/*/run/spec/*/*/command.log"))
    if not logs:
        raise ValueError(f"{top} holds no bench runs")
    totals = defaultdict(lambda: [0, 0.0])
    for log in logs:
        entry = totals[group(log, top)]
        entry[0] += 1
        entry[1] += run_seconds(log.read_text(errors="replace"), log)
    return {name: tuple(value) for name, value in totals.items()}


def allocation(name):
    """CPU minutes allowed to a group, or None for the benches that share one allocation."""
    if name.startswith("fault "):
        return FAULT_MIN.get(name, OTHER_FAULT_MIN)
    return ALLOCATION_MIN.get(name)


def row(name, runs, seconds, minutes, note=""):
    mark = f"{minutes}" + (" over" if seconds > 60 * minutes else "")
    return f"{name:<20} {runs:>4} {seconds / 60:8.1f} {mark:>10}{note}"


def table(groups):
    """The report's lines, with each group's CPU minutes beside its allocation."""
    lines = [f"{'bench':<20} {'runs':>4} {'cpu min':>8} {'allocation':>10}"]
    shared = spec = 0.0
    for name in sorted(groups):
        runs, seconds = groups[name]
        minutes = allocation(name)
        if not name.startswith("fault "):
            spec += seconds
        if minutes is None:
            shared += seconds
            lines.append(f"{name:<20} {runs:>4} {seconds / 60:8.1f} {'shared':>10}")
        else:
            lines.append(row(name, runs, seconds, minutes))
    lines.append(row("shared", "", shared, SHARED_MIN, " (logic bench and flow, with the behavioural view and "
                     "the unit tests, whose time make unit prints)"))
    lines.append(row("spec check", "", spec, BUDGET_MIN))
    total = sum(seconds for _, seconds in groups.values())
    lines.append(f"{'all benches':<20} {'':>4} {total / 60:8.1f} {'':>10} (spec check and faults)")
    return lines


def main(arguments):
    if len(arguments) != 1:
        print("usage: cpu_report.py SIGNOFF_REPORT_FOLDER", file=sys.stderr)
        return 2
    try:
        groups = by_group(arguments[0])
    except (OSError, ValueError) as error:
        print(f"cpu report failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(groups)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
