"""Shortest benches of every analog block at the crossings of the specification's ranges, outside CI."""

import argparse
import csv
import datetime
import json
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from spicerun import FAILED  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = {"vco_bank.spice": "extracted bank", "vco_bank.schematic.spice": "schematic bank"}
CORNERS = ROOT / "signoff/crossing_corners.toml"
# the locked rows, the project's own rows, then the rows that only the crossings run judges
LIMITS = [ROOT / "signoff/pll.limits.toml", ROOT / "signoff/vco_bank.limits.toml", ROOT / "signoff/pll.toml",
          ROOT / "signoff/crossings.toml"]

# the shortest set of benches that holds every analog block, shortest first
BENCHES = [
    ("bank", "signoff/crossings_bank.toml", []),
    # the rows' own control voltages, 0.3, 0.6 and 0.9 V, where the mirrors have the least headroom at the ends
    ("pfdcp", "signoff/crossings.toml", ["--samples", "0"]),
    ("startup", "signoff/crossings.toml", ["--at", "temp={temp}"]),
    ("outclk", "signoff/crossings.toml", []),
    ("vco", "signoff/crossings.toml", []),
]


def crossings(path=CORNERS):
    """[(name, corner table)] in the order of the file."""
    corners = tomllib.loads(Path(path).read_text()).get("corner", [])
    if not corners:
        raise ValueError(f"{path} defines no corner")
    for corner in corners:
        missing = {"name", "process", "vdd", "temp", "res", "cap"} - corner.keys()
        if missing:
            raise ValueError(f"{path}: corner {corner.get('name', '?')} lacks {', '.join(sorted(missing))}")
    return [(corner["name"], corner) for corner in corners]


def limits(paths=LIMITS):
    """{row name: spec table} from the limits files and the crossings run's own rows."""
    rows = {}
    for path in paths:
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            if "name" not in spec or "figure" not in spec:
                raise ValueError(f"{path}: a spec row lacks its name or figure")
            if spec["name"] in rows:
                raise ValueError(f"{path}: row {spec['name']} is defined twice")
            rows[spec["name"]] = spec
    if not rows:
        raise ValueError("no spec rows in " + ", ".join(str(path) for path in paths))
    return rows


def read_values(path):
    """[(row, where, value, unit)] from a run's spec/values.csv."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise ValueError(f"{path} is not a signoff values table")
        values = []
        for entry in reader:
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}: row {entry['row']} has no number ({entry['value']!r})") from None
            if entry["netlist"] not in ("layout", "schematic"):
                raise ValueError(f"{path}: row {entry['row']} names an unknown netlist ({entry['netlist']!r})")
            values.append((entry["row"], entry["where"], value, entry["unit"]))
    if not values:
        raise ValueError(f"{path} holds no figures")
    return values


def bank_netlist(folder):
    """Whether a run simulated the bank's extraction or its schematic, from the netlists signoff wrote."""
    found = [name for file, name in NETLISTS.items() if (Path(folder) / "netlists" / file).exists()]
    if len(found) != 1:
        raise ValueError(f"{folder} holds {len(found)} netlists of vco_bank")
    return found[0]


def held(value, spec):
    return not ("min" in spec and value < spec["min"]) and not ("max" in spec and value > spec["max"])


def worst(values, spec):
    """The (value, where) furthest on the wrong side of the row's limits."""
    if not values:
        raise ValueError(f"row {spec['name']} has no figures")
    if "min" in spec and "max" in spec:
        middle = (spec["min"] + spec["max"]) / 2
        return max(values, key=lambda item: abs(item[0] - middle))
    if "min" in spec:
        return min(values, key=lambda item: item[0])
    if "max" in spec:
        return max(values, key=lambda item: item[0])
    raise ValueError(f"row {spec['name']} has no limit")


def limit_text(spec):
    parts = []
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " ".join(parts)


def judge(run, specs):
    """Table rows [(crossing, bench, row, limit, worst, where, status, netlist)] of one run."""
    rows = []
    by_row = {}
    for row, where, value, unit in run["values"]:
        if row not in specs:
            raise ValueError(f"run {run['crossing']}/{run['bench']} prints row {row}, which the limits lack")
        # signoff sim --corner prints every row of the bench, also one that names another crossing
        if run["crossing"] not in specs[row].get("corners", [run["crossing"]]):
            continue
        by_row.setdefault(row, []).append((value, where, unit))
    for row, values in by_row.items():
        spec = specs[row]
        value, where, unit = worst(values, spec)
        if held(value, spec):
            status = "met"
        else:
            status = "stretch missed" if spec.get("stretch") else "missed"
        rows.append((run["crossing"], run["bench"], row, limit_text(spec), f"{value:.4g}", unit, where, status, run["netlist"]))
    return rows


def bench_folder(out, crossing, bench):
    return Path(out) / crossing / bench


def run_one(out, crossing, corner, bench, config, extra, commit):
    folder = bench_folder(out, crossing, bench)
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", config, bench, "--corner", crossing, "-j", "1", "--out", str(folder)]
    command += [argument.format(**corner) for argument in extra]
    started = datetime.datetime.now(datetime.timezone.utc)
    with open(folder.parent / f"{bench}.log", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    record = {
        "crossing": crossing,
        "bench": bench,
        "command": " ".join(command),
        "commit": commit,
        "date": started.strftime("%Y-%m-%d %H:%M UTC"),
        "exit": os.waitstatus_to_exitcode(status),
        "cpu_s": round(usage.ru_utime + usage.ru_stime, 1),
    }
    (folder.parent / f"{bench}.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"{crossing} {bench}: exit {record['exit']}, {record['cpu_s']} s CPU", flush=True)
    return record


def commit_name():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True, check=True).stdout.strip()
    return commit + ("-dirty" if dirty else "")


def run_all(out, jobs):
    commit = commit_name()
    plan = [(name, corner, bench, config, extra)
            for bench, config, extra in BENCHES for name, corner in crossings()]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_one, out, name, corner, bench, config, extra, commit)
                   for name, corner, bench, config, extra in plan]
        for future in futures:
            future.result()


def bench_failures(folder):
    """The failure line of every point of a run whose bench command stopped, as 'point: message'."""
    found = []
    for log in sorted(Path(folder).glob("spec/*/*/command.log")):
        for line in log.read_text(errors="replace").splitlines():
            if FAILED in line:
                found.append(f"{log.parent.name}: {line.split(FAILED, 1)[1].strip()}")
    return found


def collect(out):
    """Every planned run with its record and figures, or the reason why it has none."""
    runs = []
    for bench, _, _ in BENCHES:
        for name, _ in crossings():
            folder = bench_folder(out, name, bench)
            run = {"crossing": name, "bench": bench, "values": [], "problem": None}
            record = folder.parent / f"{bench}.json"
            if not record.exists():
                run["problem"] = "not finished"
            else:
                run.update(json.loads(record.read_text()))
                values = folder / "spec/values.csv"
                if values.exists():
                    try:
                        run["values"] = read_values(values)
                        run["netlist"] = bank_netlist(folder)
                    except ValueError as error:
                        run["problem"] = "; ".join([str(error), *bench_failures(folder)])
                else:
                    run["problem"] = f"signoff sim exited {run['exit']} with no values table"
            runs.append(run)
    return runs


def report(runs, specs, corners):
    lines = ["<!-- generated by scripts/crossings.py (make crossings) from build/crossings; do not edit -->", "",
             "# Crossings", "",
             "Each analog block's shortest bench was run once with `signoff sim` outside CI at the crossings of the "
             "specification's ranges below, defined in `signoff/crossing_corners.toml`. Every figure is ngspice on "
             "the transistor netlists, with the bank's Magic extraction (capacitance only) or its schematic as the "
             "netlist column says. Each row gives the worst figure of "
             "its run against the specification's limit.", "",
             "| Crossing | Process | Supply (V) | Temperature (C) | Resistors | Capacitors |", "|---|---|---|---|---|---|"]
    for name, corner in corners:
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | {corner['res']} "
                     f"| {corner['cap']} |")
    lines += ["", "## Figures", "",
              "| Crossing | Bench | Row | Limit | Worst | Unit | Where | Status | Netlist | Run |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    misses = []
    for run in runs:
        if not run["values"]:
            continue
        name = f"{run['commit']}, {run['date']}, {run['cpu_s']:g} s CPU"
        rows = judge(run, specs)
        for row in rows:
            lines.append("| " + " | ".join(row) + f" | {name} |")
            if row[7] != "met":
                misses.append(f"- {row[2]} at {row[0]} ({row[1]}): {' '.join(filter(None, row[4:6]))} at {row[6]}, "
                              f"limit {row[3]}, {row[7]}")
        # signoff sim exits 1 on a missed row, so only an exit that the rows do not explain is a failed run
        missed = any(row[7] == "missed" for row in rows)
        if run["exit"] != 0 and not missed:
            run["problem"] = f"signoff sim exited {run['exit']} although every row was met"
        if run["exit"] == 0 and missed:
            run["problem"] = "signoff sim exited 0 although a row was missed"
    failed = [f"- {run['crossing']} {run['bench']}: {run['problem']}" for run in runs if run["problem"]]
    lines += ["", "## Misses", ""] + (misses or ["None."])
    lines += ["", "## Runs that did not finish", ""] + (failed or ["None."])
    total = sum(run.get("cpu_s", 0) for run in runs)
    lines += ["", f"The runs took {total:.0f} s of CPU in all, signoff included.", ""]
    return "\n".join(lines).replace(f"{ROOT}/", "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--table-only", action="store_true", help="write the table from the runs already made")
    parser.add_argument("--copy", default="doc/crossings.md")
    args = parser.parse_args(argv)

    out = ROOT / args.out
    if not args.table_only:
        run_all(out, args.jobs)
    text = report(collect(out), limits(), crossings())
    (out / "results.md").write_text(text)
    (ROOT / args.copy).write_text(text)
    print(text)


if __name__ == "__main__":
    sys.exit(main())
