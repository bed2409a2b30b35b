"""Command bench of the control logic's OpenROAD flow: slack at both library corners, rule counts, power and area."""

import json
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
TIMEOUT_S = 3600
TIMING_CORNERS = ("slow", "fast")
POWER_CORNER = "typ"
CHECK_LINE = re.compile(r"^check (?P<name>[\w ]+?) = (?P<value>\S+)(?: MHz)?$", re.M)
CORNER_FIGURES = ("setup_slack_ns", "hold_slack_ns", "max_slew", "max_capacitance", "max_fanout")
POWER_TOTAL = re.compile(r"^Total((?:\s+\S+){4})\s+100\.0%\s*$", re.M)
FLOW_METRICS = {
    "drc": ("5_2_route", "detailedroute__route__drc_errors"),
    "antenna": ("5_2_route", "detailedroute__antenna__violating__nets"),
    "placement": ("3_5_place_dp", "detailedplace__design__violations"),
}
AREA_METRICS = {
    "area_um2": "finish__design__instance__area__stdcell",
    "core_area_um2": "finish__design__core__area",
    "cells": "finish__design__instance__count__stdcell",
}


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what} is {text!r}, which is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ValueError(f"{what} is {text}")
    return value


def checks(text, corner):
    """The 'check name = value' lines of one corner's final report, as a dict."""
    found = {}
    for line in CHECK_LINE.finditer(text):
        name = line["name"]
        if name in found:
            raise ValueError(f"the {corner} report prints {name} twice")
        found[name] = line["value"]
    if found.get("corner") != corner:
        raise ValueError(f"the {corner} report is for corner {found.get('corner')!r}")
    values = {}
    for name in CORNER_FIGURES:
        if name not in found:
            raise ValueError(f"the {corner} report has no {name}")
        values[name] = number(found[name], f"{name} at the {corner} corner")
    values["activity"] = {name.removeprefix("activity "): number(value, name)
                          for name, value in found.items() if name.startswith("activity ")}
    return values


def worst(reports):
    """Least slack and most violations over the corners' reports."""
    if not reports:
        raise ValueError("no corner was reported")
    result = {}
    for name in CORNER_FIGURES:
        pick = min if name.endswith("_slack_ns") else max
        result[name] = pick(report[name] for report in reports.values())
    return result


def total_power_w(text):
    """Total power in watts from the Total row of report_power."""
    rows = POWER_TOTAL.findall(text)
    if len(rows) != 1:
        raise ValueError(f"the power report has {len(rows)} Total rows, not one")
    internal, switching, leakage, total = (number(value, "a power column") for value in rows[0].split())
    if abs(internal + switching + leakage - total) > 0.02 * abs(total) + 1e-12:
        raise ValueError("the power report's Total row does not add up")
    return total


def metric(folder, stage, key):
    path = folder / f"{stage}.json"
    if not path.is_file():
        raise ValueError(f"the flow wrote no {path.name}")
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path.name} is not JSON: {error}") from None
    if key not in values:
        raise ValueError(f"{path.name} has no {key}")
    return number(str(values[key]), key)


def read_report(where, corner):
    path = where / f"final_{corner}.log"
    if not path.is_file():
        raise ValueError(f"the flow wrote no final report at the {corner} corner")
    return path.read_text(errors="replace")


def collect(where):
    """Every figure of a finished flow run in WHERE, in print order."""
    logs = where / "logs" / "ihp-sg13g2" / "pll_ctrl" / "base"
    timing = worst({corner: checks(read_report(where, corner), corner) for corner in TIMING_CORNERS})
    typical = read_report(where, POWER_CORNER)
    activity = checks(typical, POWER_CORNER)["activity"]
    if "inputs" not in activity or len(activity) < 2:
        raise ValueError("the power report does not state the clock and input activity")

    counts = {name: metric(logs, *source) for name, source in FLOW_METRICS.items()}
    for name in ("max_slew", "max_capacitance", "max_fanout"):
        counts[name] = timing[name]

    figures = {"setup_slack_ns": timing["setup_slack_ns"], "hold_slack_ns": timing["hold_slack_ns"],
               "violations": sum(counts.values())}
    figures.update({f"violations_{name}": value for name, value in counts.items()})
    figures["power_mw"] = 1e3 * total_power_w(typical)
    for name, value in activity.items():
        figures[f"power_activity_{name}" if name == "inputs" else f"power_clock_{name}_mhz"] = value
    figures.update({name: metric(logs, "6_report", key) for name, key in AREA_METRICS.items()})
    return figures


def run_flow(where):
    """Run the flow script into WHERE; a failure or a time-out raises SimulationError."""
    if not os.environ.get("FLOW_HOME"):
        raise spicerun.SimulationError("$FLOW_HOME is not set")
    environment = dict(os.environ, NUM_CORES=os.environ.get("NUM_CORES", "2"))
    process = subprocess.Popen(["bash", str(FLOW_SCRIPT), str(where)], env=environment, start_new_session=True,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    try:
        output, _ = process.communicate(timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        # the flow's make and openroad run under the script, so stop the whole group
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise spicerun.SimulationError(f"the flow did not finish in {TIMEOUT_S} s") from None
    if process.returncode != 0:
        raise spicerun.SimulationError(f"the flow stopped with exit code {process.returncode}: {output.strip()[-2000:]}")


def run(where):
    run_flow(where / "flow")
    for name, value in collect(where / "flow").items():
        spicerun.figure(name, value)


def main():
    spicerun.in_run_folder(run, "flow_bench_")


if __name__ == "__main__":
    spicerun.bench_main(main, "flow")
