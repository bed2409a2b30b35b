"""Runs ngspice decks for the command benches, inside the run folder that signoff gives."""

import os
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

FATAL = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                   r"unable to open input file|no such command|undefined parameter|"
                   r"too (few|many) parameters for subcircuit|could not find a valid modelname", re.I | re.M)
# ngspice only warns when it drops an initial condition, as it loads or resets a deck
MISSING_NODE = re.compile(r"IC on non-existent node\W*([\w.#]+)", re.I)


CPU_FIGURE = "bench_cpu_s"
# what a bench prints before the reason it stopped
FAILED = "bench failed:"


class SimulationError(RuntimeError):
    pass


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"${name} is not set; run this bench through signoff")
    path = Path(value)
    if not path.is_file():
        raise SimulationError(f"${name} names {path}, which does not exist")
    return path


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()


def in_run_folder(function, prefix):
    """Call function with signoff's run folder, or with a scratch folder when the bench is run by hand."""
    if os.environ.get("SIGNOFF_DIR"):
        return function(folder())
    with tempfile.TemporaryDirectory(prefix=prefix) as scratch:
        return function(Path(scratch))


def corner():
    """The corner that signoff runs, as a dict of its settings."""
    keys = ("corner", "process", "vdd", "temp", "res", "cap", "seed")
    found = {key: os.environ.get(f"SIGNOFF_{key.upper()}", "") for key in keys}
    if not found["corner"]:
        raise SimulationError("$SIGNOFF_CORNER is not set; run this bench through signoff")
    found["vdd"] = float(found["vdd"])
    found["temp"] = float(found["temp"])
    return found


def write_deck(name, body, title=None):
    """Write NAME.sp in the run folder from the corner's header, the cells and BODY, and return its path."""
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    deck = folder() / f"{name}.sp"
    deck.write_text("\n".join([f"* {title or name}", f'.include "{header}"', f'.include "{netlist}"', body.strip(),
                               ".end", ""]))
    return deck


def run(name, body, title=None, timeout_s=None):
    """Write NAME.sp from the corner's header, the cells and BODY, run it, and return the log text.

    A deck that ngspice can't finish raises SimulationError with the first fatal line.
    """
    where = folder()
    deck = write_deck(name, body, title)
    log = where / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=where, stdout=out, stderr=subprocess.STDOUT,
                              timeout=timeout_s)
    output = log.read_text(errors="replace")
    fatal = FATAL.search(output)
    if done.returncode != 0 or fatal:
        reason = fatal.group(0).strip() if fatal else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {deck.name}: {reason} (see {log})")
    return output


def check_initial_conditions(log, name):
    """Raise when ngspice dropped an initial condition because its node does not exist, which it only warns."""
    missing = MISSING_NODE.search(log)
    if missing:
        raise SimulationError(f"{name}: no node {missing.group(1)} for its initial condition")


class Session:
    """An ngspice process fed one command at a time.

    A transient can then stop, be read and go on, and a search can run each try without loading the deck again.
    What ngspice prints while it loads the deck arrives with the first command's output, so it is checked as
    every command's output is.
    """

    READY = "@@ready"

    def __init__(self, name, body, title=None):
        where = folder()
        self.deck = write_deck(name, body, title)
        self.log = open(where / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(self.deck)], cwd=where, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        try:
            self.command("set noaskquit", "set num_threads=1", "set wr_singlescale", "set wr_vecnames")
        except SimulationError:
            self.close()
            raise

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()

    def command(self, *lines):
        """Send lines and return what ngspice printed for them. A fatal line or a lost process raises."""
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in [*lines, f"echo {self.READY}"]))
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError):
            raise self.stopped() from None
        printed = []
        for line in self.process.stdout:
            if line.strip() == self.READY:
                break
            printed.append(line)
        else:
            self.log.write("".join(printed))
            raise self.stopped()
        text = "".join(printed)
        self.log.write(text)
        self.log.flush()
        fatal = FATAL.search(text)
        if fatal:
            raise SimulationError(f"ngspice failed on {self.deck.name}: {fatal.group(0).strip()} (see {self.log.name})")
        check_initial_conditions(text, self.deck.name)
        return text

    def stopped(self):
        return SimulationError(f"ngspice has stopped on {self.deck.name} (see {self.log.name})")

    def table(self, name, probes):
        path = folder() / name
        path.unlink(missing_ok=True)
        self.command(f"wrdata {name} {' '.join(probes)}")
        return read_table(path, probes)

    def close(self):
        if self.log.closed:
            return
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except (BrokenPipeError, ValueError):
                pass
        try:
            rest = self.process.communicate(timeout=60)[0]
        except subprocess.TimeoutExpired:
            self.process.kill()
            rest = self.process.communicate()[0]
        self.log.write(rest or "")
        self.log.close()


def read_table(path, names):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames, and return {name: array}.

    The first column is the scale. Every name asked for must be present and every row complete.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 2:
        raise SimulationError(f"{path} holds no data")
    heading = lines[0].split()
    if len(set(word.lower() for word in heading)) != len(heading):
        raise SimulationError(f"{path} repeats a column name; complex vectors are not read here")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SimulationError(f"{path} has a line that is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(heading):
        raise SimulationError(f"{path} has rows that do not match its {len(heading)} columns")
    columns = {word.lower(): data[:, index] for index, word in enumerate(heading)}
    columns["time"] = data[:, 0]
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise SimulationError(f"{path} lacks {', '.join(missing)}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds values that are not finite")
    return {name: columns[name.lower()] for name in ["time", *names]}


def printed(text, name, where):
    """The value that text prints once as 'name = number', which must be finite; where names text in errors."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"{where} prints {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"{where} prints {name} as {found[0]!r}, which is not a number") from None
    if not np.isfinite(value):
        raise ValueError(f"{where} prints {name} as {found[0]}")
    return value


def figure(name, value, digits=6):
    """Print one figure in signoff's form."""
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise SimulationError(f"figure {name} is not a number: {value!r}") from None
    if not np.isfinite(value):
        raise SimulationError(f"figure {name} has no finite value")
    print(f"{name} = {value:.{digits}g}", flush=True)


def cpu_seconds():
    """CPU time of this process and of every simulator that it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def bench_main(function, name):
    """Run a bench's main function, turning a failed simulation or measurement into a non-zero exit.

    The bench's CPU time is printed last, whether or not it failed, for the CPU report.
    """
    try:
        function()
    except (SimulationError, ValueError) as error:
        print(f"{name} {FAILED} {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print(f"{CPU_FIGURE} = {cpu_seconds():.1f}", flush=True)
