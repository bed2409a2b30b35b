"""CPU time of a signoff run by bench, from the figure that every command bench prints last."""

import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from spicerun import CPU_FIGURE, printed  # noqa: E402

# allocation over the three corners, in CPU minutes
ALLOCATION_MIN = {
    "loop": 40,
    "vco": 18,
    "startup": 9,
    "pfdcp": 9,
    "pfdcp samples": 10,
    "outclk": 15,
    "model": 12,
    "fault filter_c2": 12,
    "fault replica_off": 9,
}
SHARED_MIN = 10
BUDGET_MIN = 150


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


def table(groups):
    """The report's lines, with each group's CPU minutes beside its allocation."""
    lines = [f"{'bench':<20} {'runs':>4} {'cpu min':>8} {'allocation':>10}"]
    shared = 0.0
    for name in sorted(groups):
        runs, seconds = groups[name]
        allocation = ALLOCATION_MIN.get(name)
        if allocation is None:
            shared += seconds
            note = "shared"
        else:
            note = f"{allocation}" + (" over" if seconds > 60 * allocation else "")
        lines.append(f"{name:<20} {runs:>4} {seconds / 60:8.1f} {note:>10}")
    total = sum(seconds for _, seconds in groups.values())
    lines.append(f"{'shared':<20} {'':>4} {shared / 60:8.1f} {SHARED_MIN:>10} (logic bench, its fault, flow, "
                 "behavioural view and unit tests, which make unit prints)")
    lines.append(f"{'all benches':<20} {'':>4} {total / 60:8.1f} {BUDGET_MIN:>10}")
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
