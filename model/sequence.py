"""Sequencing time of the control logic after reset, from the cycle counts of its package."""

import re
from pathlib import Path

NAMES = ("START_WAIT_CYCLES", "AMP_STEPS", "AMP_SETTLE_CYCLES", "TAIL_MARGIN_CODES", "SEARCH_STEPS",
         "SEARCH_SETTLE_CYCLES", "WINDOW_CYCLES", "WINDOW_CYCLES_LONG", "LOCK_WINDOW_CYCLES", "LOCK_WINDOWS",
         "DIV_REQ_WAIT_CYCLES", "WATCHDOG_CYCLES")

LOCALPARAM = re.compile(r"^\s*localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;\s*(//.*)?$")
DECLARED = re.compile(r"^\s*localparam\b[^=]*?(\w+)\s*=")


def read_package(path, names=NAMES):
    """{name: value} of the localparam int lines of a SystemVerilog package.

    Every name asked for must be given exactly once, on a line of the form 'localparam int NAME = VALUE;'.
    Other parameters of the package are left alone.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        declared = DECLARED.match(line)
        if not declared or declared.group(1) not in names:
            continue
        match = LOCALPARAM.match(line)
        if not match:
            raise ValueError(f"{path.name}, line {number}: not of the form 'localparam int NAME = VALUE;'")
        name, value = match.group(1), int(match.group(2))
        if name in found:
            raise ValueError(f"{path.name} gives {name} twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path.name} lacks {', '.join(missing)}")
    return {name: found[name] for name in names}


def search_cycles(counts, window="WINDOW_CYCLES"):
    """Cycles of one band search step: settling, then the counting window."""
    return counts["SEARCH_SETTLE_CYCLES"] + counts[window]


def sequence_cycles(counts, recount, window="WINDOW_CYCLES"):
    """Logic cycles from reset release to the release of the hold.

    The start-up wait, the amplitude calibration and the band search run in turn, and an end code
    that no search step counted is counted once more when recount is set.
    """
    cycles = counts["START_WAIT_CYCLES"]
    cycles += counts["AMP_STEPS"] * counts["AMP_SETTLE_CYCLES"]
    cycles += counts["SEARCH_STEPS"] * search_cycles(counts, window)
    if recount:
        cycles += search_cycles(counts, window)
    return cycles


def sequence_time(counts, logic_hz, recount, window="WINDOW_CYCLES"):
    """Seconds from reset release to the release of the hold at a logic clock of logic_hz."""
    if not logic_hz > 0:
        raise ValueError(f"logic clock must be positive, not {logic_hz}")
    return sequence_cycles(counts, recount, window) / logic_hz
