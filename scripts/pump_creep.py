"""Long pump runs of the pfdcp bench's deck for one mismatch sample, read cycle by cycle for the servo's creep."""

import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import pfdcp_bench as bench  # noqa: E402
import spicerun  # noqa: E402

# started idle, the servo rings for about 300 cycles, so the last 100 of 800 read the settled zero
LONG_CYCLES = 800
TAIL_CYCLES = 100
FOLLOW_RUNS = 5
FOLLOW_CHARGE_C = 0.02e-15
DIGITS = 9
REPRODUCED_S = 0.01e-12
FIGURE = "phase_error_ps"


# samples of a signoff run

def sample_figures(folder):
    """{sample number: phase error in s} from the command.log of every sample run in a signoff bench folder."""
    figures = {}
    for run in sorted(Path(folder).glob("*_sample_*")):
        number = re.search(r"_sample_(\d+)$", run.name)
        if not number:
            continue
        log = run / "command.log"
        if not log.is_file():
            raise ValueError(f"{run} has no command.log")
        figures[int(number[1])] = spicerun.printed(log.read_text(errors="replace"), FIGURE, log) * 1e-12
    if not figures:
        raise ValueError(f"no sample runs in {folder}")
    return figures


def worst_sample(figures):
    """(sample number, phase error) of the sample furthest from zero, the lowest number on a tie."""
    return min(figures.items(), key=lambda item: (-abs(item[1]), item[0]))


def header_parameter(text, name):
    """Value of '.param name=value' in a signoff header."""
    found = re.findall(rf"^\.param {re.escape(name)}=(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"the header sets {name} {len(found)} times, not once")
    value = float(found[0])
    if not np.isfinite(value):
        raise ValueError(f"the header sets {name} to {found[0]}")
    return value


# reading the runs

def cycle_zeros(offsets, charges, slope):
    """Zero of the net charge in each cycle, from its offset and charge and the pump's slope in A."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size == 0:
        raise ValueError("offsets and charges must be equal non-empty one-dimensional tables")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges)) and np.isfinite(slope) and slope > 0):
        raise ValueError("offsets and charges must be finite and the slope positive")
    return offsets - charges / slope


def creep(zeros, settle, tail):
    """Mean zero over the last tail cycles less the zero at cycle index settle."""
    zeros = np.asarray(zeros, dtype=float)
    if zeros.ndim != 1 or not np.all(np.isfinite(zeros)):
        raise ValueError("zeros must be a one-dimensional table of finite values")
    if not (0 <= settle and 0 < tail and settle + tail < zeros.size):
        raise ValueError(f"{zeros.size} cycles can't give cycle {settle} and a tail of {tail} after it")
    return float(np.mean(zeros[-tail:]) - zeros[settle])


def long_run(vctrl, offsets, vdd, name, start=None):
    """(pin offsets, charges) of every cycle after the first, whose window starts before the run, from start
    (a bench.Servo) or from the idle operating point."""
    period = 1 / bench.REFERENCE_HZ
    reference, table, _ = bench.run_pump(vctrl, offsets, vdd, name, start=start, digits=DIGITS)
    measured = bench.pin_offsets(table, vdd, reference)[1:]
    charges = bench.cycle_charges(table["time"], table["i(vpump)"], reference[1:] - period / 2, period)
    return measured, charges


def follow(vctrl, offset, vdd, lag=0.0):
    """(pin offsets, charges) of a run from the idle operating point whose offset follows the zero of each cycle.

    A run at one steady offset leaves a small net charge, and the control voltage's slope then moves the
    servo and reads as more charge, so each run after the first takes the zeros that the run before it
    read, until no cycle carries more than FOLLOW_CHARGE_C. offset is taken at the sources, and lag is
    how far the feedback pin trails them.
    """
    offsets = np.full(LONG_CYCLES, offset)
    for attempt in range(FOLLOW_RUNS):
        measured, charges = long_run(vctrl, offsets, vdd, f"idle_{attempt}")
        largest = np.max(np.abs(charges))
        if largest <= FOLLOW_CHARGE_C:
            return measured, charges
        zeros = cycle_zeros(measured, charges, bench.PUMP_A) - lag
        offsets = np.concatenate([zeros[:1], zeros])
    raise spicerun.SimulationError(f"a cycle still carries {largest * 1e15:.3f} fC after {FOLLOW_RUNS} runs")


# the sample's own runs

def use_sample(run, folder):
    """Point the pump decks at the header and cells of one signoff sample run, and give them a run folder."""
    folder.mkdir(parents=True, exist_ok=True)
    os.environ["PDK"] = "ihp-sg13g2"
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise spicerun.SimulationError(f"{kit} is missing, so ngspice would run without the kit's models")
    shutil.copy(kit, folder / ".spiceinit")
    os.environ["SIGNOFF_HEADER"] = str((run / "header.spice").resolve())
    os.environ["SIGNOFF_NETLIST"] = str((run / "cells.spice").resolve())
    os.environ["SIGNOFF_DIR"] = str(folder.resolve())
    header = spicerun.environment_path("SIGNOFF_HEADER").read_text()
    spicerun.environment_path("SIGNOFF_NETLIST")
    return header_parameter(header, "vctrl"), header_parameter(header, "vdd")


def main(arguments):
    if len(arguments) != 2:
        print("usage: pump_creep.py SIGNOFF_PFDCP_FOLDER RUN_FOLDER", file=sys.stderr)
        return 2
    samples, folder = Path(arguments[0]), Path(arguments[1])
    try:
        number, figure = worst_sample(sample_figures(samples))
        vctrl, vdd = use_sample(next(samples.glob(f"*_sample_{number}")), folder)

        # the bench's own search first, which must give the sample's figure again
        error, balanced, servo, lag = bench.phase_error(vctrl, vdd)
        if not balanced or abs(error - figure) > REPRODUCED_S:
            raise spicerun.SimulationError(f"the search reads {error * 1e12:.4f} ps, and the sample "
                                           f"{figure * 1e12:.4f} ps")
        idle_gate = spicerun.read_table(folder / "steady_0.txt", bench.PROBES)["v(xcp.pgate)"][0]

        with ThreadPoolExecutor(2) as pool:
            settled = pool.submit(long_run, vctrl, np.full(LONG_CYCLES, error - lag), vdd, "settled", servo)
            idle = pool.submit(follow, vctrl, error - lag, vdd, lag)
            runs = {"idle": idle.result(), "settled": settled.result()}
        zeros = {name: cycle_zeros(*run, bench.PUMP_A) for name, run in runs.items()}

        # index 0 is the second cycle
        counted = bench.SETTLE_CYCLES - 1
        spicerun.figure("sample", number)
        spicerun.figure("vctrl_v", vctrl)
        spicerun.figure("phase_error_ps", error * 1e12)
        spicerun.figure("source_gate_shift_uv", (servo.gate - idle_gate) * 1e6)
        for name, run in runs.items():
            spicerun.figure(f"{name}_zero_at_count_ps", zeros[name][counted] * 1e12)
            spicerun.figure(f"{name}_zero_settled_ps", np.mean(zeros[name][-TAIL_CYCLES:]) * 1e12)
            spicerun.figure(f"{name}_creep_ps", creep(zeros[name], counted, TAIL_CYCLES) * 1e12)
            spicerun.figure(f"{name}_swing_ps", np.ptp(zeros[name][counted:]) * 1e12)
            spicerun.figure(f"{name}_charge_largest_fc", np.max(np.abs(run[1])) * 1e15)
    except (OSError, ValueError, StopIteration, spicerun.SimulationError) as error:
        print(f"pump creep failed: {error}", file=sys.stderr)
        return 1

    columns = [np.arange(2, LONG_CYCLES + 1)]
    for name in ("idle", "settled"):
        columns += [runs[name][0] * 1e12, runs[name][1] * 1e15, zeros[name] * 1e12]
    np.savetxt(folder / "creep.csv", np.column_stack(columns), delimiter=",", fmt="%.6g", comments="",
               header="cycle,idle_offset_ps,idle_charge_fc,idle_zero_ps,settled_offset_ps,settled_charge_fc,"
                      "settled_zero_ps")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
