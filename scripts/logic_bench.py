"""Self-checking bench of the control logic under Icarus, around a behavioural model of the analog side."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "rtl" / "pll_ctrl_pkg.sv"
BENCH_TOP = "pll_ctrl_tb"
TOOLS = ("iverilog", "vvp")

LINE = re.compile(
    r"logic: (?:"
    r"case (?P<case>\w+) (?P<verdict>pass|fail)"
    r"|check (?P<check_case>\w+) fail (?P<message>.+)"
    r"|figure (?P<figure>\w+) = (?P<value>-?\d+)"
    r"|end cases=(?P<cases>\d+) failures=(?P<failures>\d+)"
    r")")


class Log:
    def __init__(self):
        self.cases = {}
        self.checks = []
        self.figures = {}
        self.failures = None


def tool(name):
    path = shutil.which(name)
    if not path:
        raise spicerun.SimulationError(f"{name} is not on the PATH")
    return path


def sources():
    """The package first, then every other module of rtl/ and tb/."""
    if not PACKAGE.is_file():
        raise spicerun.SimulationError(f"{PACKAGE} is missing")
    others = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path != PACKAGE)
    benches = sorted((ROOT / "tb").glob("*.sv"))
    if not others or not benches:
        raise spicerun.SimulationError("rtl/ or tb/ holds no SystemVerilog")
    return [PACKAGE, *others, *benches]


def simulate(top, where, extra=()):
    """Compile TOP with Icarus, with the logic, its testbench and any extra sources, and run it,
    returning what it printed."""
    compiled = where / f"{top}.vvp"
    command = [tool("iverilog"), "-g2012", "-o", str(compiled), "-s", top, *map(str, [*sources(), *extra])]
    done = subprocess.run(command, cwd=where, capture_output=True, text=True)
    if done.returncode != 0:
        raise spicerun.SimulationError(f"iverilog failed on {top}: {done.stderr.strip()[-2000:]}")
    done = subprocess.run([tool("vvp"), "-n", str(compiled)], cwd=where, capture_output=True, text=True)
    (where / f"{top}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise spicerun.SimulationError(f"{top} stopped with exit code {done.returncode}: {done.stdout.strip()[-2000:]}")
    return done.stdout


def bench_lines(text, pattern, skip=()):
    """(line number, match) for every non-empty line, each of which must match the pattern."""
    lines = [line.strip() for line in text.splitlines() if line.strip() and not any(part in line for part in skip)]
    if not lines:
        raise ValueError("the bench printed nothing")
    for number, line in enumerate(lines, 1):
        found = pattern.fullmatch(line)
        if not found:
            raise ValueError(f"line {number} is not the bench's: {line!r}")
        yield number, found


def parse(text):
    """Read a bench log line by line. Every line must be one of the bench's own, and the last one the end line."""
    log = Log()
    for number, found in bench_lines(text, LINE):
        if log.failures is not None:
            raise ValueError(f"line {number} follows the end line")
        if found["case"]:
            if found["case"] in log.cases:
                raise ValueError(f"case {found['case']} is reported twice")
            log.cases[found["case"]] = found["verdict"] == "pass"
        elif found["check_case"]:
            log.checks.append((found["check_case"], found["message"]))
        elif found["figure"]:
            if found["figure"] in log.figures:
                raise ValueError(f"figure {found['figure']} is printed twice")
            log.figures[found["figure"]] = int(found["value"])
        else:
            log.failures = int(found["failures"])
            if int(found["cases"]) != len(log.cases):
                raise ValueError(f"the end line counts {found['cases']} cases, the log holds {len(log.cases)}")
    if log.failures is None:
        raise ValueError("the bench ended before its end line")
    if log.failures != len(log.checks):
        raise ValueError(f"the end line counts {log.failures} failures, the log holds {len(log.checks)}")
    for name, message in log.checks:
        if log.cases.get(name, True):
            raise ValueError(f"check of case {name} failed ({message}) but the case is not reported as failed")
    return log


def report(log):
    """Print each case's verdict on stderr and the figures on stdout."""
    if not log.cases:
        raise ValueError("the bench ran no case")
    if "reset_unknowns" not in log.figures:
        raise ValueError("the bench printed no reset_unknowns")
    for name, message in log.checks:
        print(f"{name}: {message}", file=sys.stderr)
    for name, passed in log.cases.items():
        print(f"{name}: {'pass' if passed else 'fail'}", file=sys.stderr)
    spicerun.figure("failures", log.failures)
    spicerun.figure("cases", len(log.cases))
    spicerun.figure("reset_unknowns", log.figures["reset_unknowns"])
    for name, value in log.figures.items():
        if name != "reset_unknowns":
            spicerun.figure(name, value)


def run(where):
    report(parse(simulate(BENCH_TOP, where)))


def main():
    for name in TOOLS:
        tool(name)
    spicerun.in_run_folder(run, "logic_bench_")


if __name__ == "__main__":
    spicerun.bench_main(main, "logic")
