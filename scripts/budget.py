#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# budget.py: simulation budget of a sign-off run, per bench
# ------------------------------------------------------------------------------
"""Prints the README's budget table from the run folders that `signoff run` left.

Usage: python3 scripts/budget.py build/signoff/sram16x16 [build/signoff/sram_array ...]

A run folder is spec/BENCH/POINT/ with run.sp and run.log, or, for a command
bench, command.log.cmd and command.log. A planted fault's runs are those of
faults/NAME/run/spec/, in a row of their own; a fault judged by a check that
simulates nothing is timed from its patch log to its run log. A run's time is from the writing of
its deck (or command line) to the last write of its log; every ngspice run is
single-threaded, and a command runs one tool at a time, so that time is its
CPU time on a machine with a core for each run. Iterations are ngspice's
`Transient iterations` where the deck prints them, summed over a command's
own logs. A run folder with neither pair, or an iteration line that does not
parse, stops the script with exit code 2.

A configuration's drawn checks (drc, lvs, pex), which run no bench, are one
more row, timed by the seconds that its report.json gives each check; a
folder without report.json, or a report without a check's seconds, also stops
the script with exit code 2.
"""

import json
import re
import sys
from pathlib import Path

ITERATIONS = re.compile(r"^Transient iterations\s*=\s*(.*)$", re.M)
DRAWN_CHECKS = ("drc", "lvs", "pex")


class Unreadable(Exception):
    pass


def run_figures(folder):
    """(seconds, iterations or None) of one run folder."""
    deck, log = folder / "run.sp", folder / "run.log"
    logs = [log]
    if not deck.exists() and not log.exists():
        deck, log = folder / "command.log.cmd", folder / "command.log"
        logs = sorted(path for path in folder.glob("*.log") if path.name != "command.log")
    if not deck.exists() or not log.exists():
        raise Unreadable(f"{folder}: neither run.sp and run.log nor command.log.cmd and command.log")
    seconds = log.stat().st_mtime - deck.stat().st_mtime
    if seconds < 0:
        raise Unreadable(f"{folder}: the log is older than the deck")
    found = [text for path in logs for text in ITERATIONS.findall(path.read_text(errors="replace"))]
    if not found:
        return seconds, None
    iterations = 0
    for text in found:
        if not text.strip().isdigit():
            raise Unreadable(f"{folder}: iteration count '{text.strip()}' is not a whole number")
        iterations += int(text)
    return seconds, iterations


def benches(output):
    """{bench: [(seconds, iterations), ...]} of one signoff output folder."""
    spec = Path(output) / "spec"
    if not spec.is_dir():
        raise Unreadable(f"{output}: no spec folder")
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_figures(point) for point in sorted(path for path in bench.iterdir() if path.is_dir())]
        if runs:
            table[bench.name] = runs
    if not table:
        raise Unreadable(f"{output}: no run folders")
    return table


def fault_runs(output):
    """{fault NAME: [(seconds, iterations), ...]} of the planted faults of one output folder."""
    table = {}
    faults = Path(output) / "faults"
    for fault in sorted(path for path in faults.glob("*") if path.is_dir() and not path.name.startswith("clean-")):
        spec = fault / "run" / "spec"
        if spec.is_dir():
            runs = [run_figures(point) for bench in sorted(spec.iterdir()) if bench.is_dir()
                    for point in sorted(path for path in bench.iterdir() if path.is_dir())]
        else:
            start, end = fault / "patch.log", fault / "run.log"
            if not start.exists() or not end.exists():
                raise Unreadable(f"{fault}: no patch.log and run.log")
            runs = [(end.stat().st_mtime - start.stat().st_mtime, None)]
        if runs:
            table[f"fault {fault.name}"] = runs
    return table


def drawn_checks(output):
    """{"drc, lvs, pex": [(seconds, None), ...]} of the drawn checks that one output folder ran."""
    report = Path(output) / "report.json"
    if not report.exists():
        raise Unreadable(f"{output}: no report.json")
    checks = json.loads(report.read_text()).get("checks", {})
    runs, names = [], []
    for name in DRAWN_CHECKS:
        check = checks.get(name)
        if check is None or check.get("status") == "n/a":
            continue
        if not isinstance(check.get("seconds"), (int, float)):
            raise Unreadable(f"{report}: check {name} gives no seconds")
        runs.append((float(check["seconds"]), None))
        names.append(name)
    return {", ".join(names): runs} if runs else {}


def rows(outputs):
    lines = ["| Configuration | Bench | Runs | Iterations | CPU-minutes | Longest run (min) |",
             "|---|---|---|---|---|---|"]
    total_runs, total_minutes = 0, 0.0
    for output in outputs:
        name = Path(output).name
        for bench, runs in {**benches(output), **drawn_checks(output), **fault_runs(output)}.items():
            minutes = sum(seconds for seconds, _ in runs) / 60
            counted = [iterations for _, iterations in runs if iterations is not None]
            iterations = f"{sum(counted):,}" if len(counted) == len(runs) else "not printed"
            longest = max(seconds for seconds, _ in runs) / 60
            lines.append(f"| {name} | {bench} | {len(runs)} | {iterations} | {minutes:.1f} | {longest:.1f} |")
            total_runs += len(runs)
            total_minutes += minutes
    lines.append(f"| all | all | {total_runs} | | {total_minutes:.1f} | |")
    return lines


def main():
    if len(sys.argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        print("\n".join(rows(sys.argv[1:])))
    except Unreadable as error:
        print(f"budget: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
