#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sweep.py: read access and leakage sweeps for the datasheet
# ------------------------------------------------------------------------------
"""Runs the read and leakage benches over supply and temperature, and records them.

Usage: python3 scripts/sweep.py [--jobs N] [--corners tt,ss_cold] [--resume] [--record-only]

Each point is one `signoff sim` run of signoff/sram16x16.toml in its own folder
under build/sweeps/. The figures are taken from the spec/values.csv that signoff
leaves there and written to doc/sweep_read.csv and doc/sweep_leakage.csv.
"""

import argparse
import concurrent.futures
import csv
import io
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "sweeps"
DOC = ROOT / "doc"

CONFIG = "signoff/sram16x16.toml"
LIMITS = "signoff/sram16x16.limits.toml"

# what the simulated circuit and its benches are made from
SOURCES = ["spice", "benches", "signoff", "layout", "rtl", "scripts/synth_bist.ys", "scripts/verilog_to_spice.py"]

# ------------------------------------------------------------------------------
# Sweep points
# ------------------------------------------------------------------------------

READ_SUPPLIES = [1.08, 1.20, 1.32]
READ_TEMPERATURES = [-40, 25, 85]
LEAKAGE_CORNER = "ff_hot"
LEAKAGE_TEMPERATURES = [-40, 0, 25, 55, 85]

# bench: (row in values.csv, column name in the record)
FIGURES = {"read": ("read_access", "t_access_ns"), "leakage": ("pd_leakage", "i_pd_ua")}


class SweepError(Exception):
    pass


def shown(path):
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def corners():
    """{name: corner table} of the locked corners."""
    return {corner["name"]: corner for corner in tomllib.loads((ROOT / LIMITS).read_text())["corner"]}


def read_points(names):
    """(bench, corner, supply, temperature) of the read sweep.

    The typical corner is swept over the whole supply range, every other corner
    runs at its own supply only.
    """
    found = corners()
    points = []
    for name in names:
        if name not in found:
            raise SweepError(f"no corner {name} in {LIMITS}")
        supplies = READ_SUPPLIES if name == "tt" else [found[name]["vdd"]]
        points += [("read", name, supply, temp) for supply in supplies for temp in READ_TEMPERATURES]
    return points


def leakage_points():
    supply = corners()[LEAKAGE_CORNER]["vdd"]
    return [("leakage", LEAKAGE_CORNER, supply, temp) for temp in LEAKAGE_TEMPERATURES]


def folder(point):
    bench, corner, supply, temp = point
    return OUT / f"{bench}-{corner}-{supply:.2f}V-{temp}C"


def command(point):
    """The signoff sim command of one point; vdd and the array's vdda move together."""
    bench, corner, supply, temp = point
    return ["signoff", "sim", CONFIG, bench, "--corner", corner,
            "--at", f"vdd={supply:.2f}", "--at", f"vdda={supply:.2f}", "--at", f"temp={temp}",
            "-j", "1", "--out", shown(folder(point))]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(point):
    out = folder(point)
    done = subprocess.run(command(point), cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(done.stdout + done.stderr)
    (out / "exit_code").write_text(f"{done.returncode}\n")
    return point, done.returncode


def passed(point):
    code = folder(point) / "exit_code"
    return code.is_file() and code.read_text().strip() == "0"


def conditions(where):
    """{name: value} of a values.csv 'where' field such as 'tt temp=-40 vdd=1.08 vdda=1.08'."""
    words = where.split()
    if not words or "sample" in words:
        raise SweepError(f"unexpected place '{where}'")
    found = {"corner": words[0]}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals:
            raise SweepError(f"unparsed condition '{word}' in '{where}'")
        try:
            found[name] = float(value)
        except ValueError:
            raise SweepError(f"unparsed condition '{word}' in '{where}'") from None
    return found


def parse_values(text, row):
    """[(conditions, value, netlist)] of one row in the text of a values.csv."""
    table = csv.DictReader(io.StringIO(text))
    if table.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(table.fieldnames):
        raise SweepError("values.csv has no row, where, value and netlist columns")
    found = []
    for line in table:
        if line["row"] != row:
            continue
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            value = math.nan
        if not math.isfinite(value):
            raise SweepError(f"unparsed value '{line['value']}' of {row} at {line['where']}")
        found.append((conditions(line["where"]), value, line["netlist"]))
    return found


def deck_settings(text):
    """(temperature, vdd, vdda) that a run deck sets.

    The bench's own deck sets vdda too, and signoff sets it again after the
    bench, so the last setting of each is the one that ngspice takes.
    """
    found = []
    for pattern in (r"(?m)^\.temp\s+(\S+)\s*$", r"(?m)^\.param\s+vdd\s*=\s*(\S+)", r"(?m)^\.param\s+vdda\s*=\s*(\S+)"):
        values = re.findall(pattern, text)
        if not values:
            raise SweepError("the run deck sets no .temp, vdd or vdda")
        try:
            found.append(float(values[-1]))
        except ValueError:
            raise SweepError(f"unparsed setting '{values[-1]}' in the run deck") from None
    return tuple(found)


def result(point):
    """The figure of one point, from its values.csv, once its run deck and array are checked."""
    bench, corner, supply, temp = point
    out = folder(point)
    code = out / "exit_code"
    if not code.is_file():
        raise SweepError(f"{shown(out)} was not run")
    if not passed(point):
        raise SweepError(f"signoff sim exited {code.read_text().strip()} in {shown(out)}")
    values = out / "spec" / "values.csv"
    if not values.is_file():
        raise SweepError(f"no {shown(values)}")
    row, _ = FIGURES[bench]
    found = parse_values(values.read_text(), row)
    if len(found) != 1:
        raise SweepError(f"{shown(values)} holds {len(found)} values of {row}, not one")
    where, value, _ = found[0]
    wanted = {"corner": corner, "temp": float(temp), "vdd": supply, "vdda": supply}
    if where != wanted:
        raise SweepError(f"{shown(values)} holds {row} at {where}, not at {wanted}")
    decks = list(out.glob(f"spec/{bench}/*/run.sp"))
    if len(decks) != 1:
        raise SweepError(f"{shown(out)} holds {len(decks)} run decks, not one")
    if deck_settings(decks[0].read_text()) != (float(temp), supply, supply):
        raise SweepError(f"{shown(decks[0])} does not set temp {temp}, vdd and vdda {supply}")
    if not (out / "cells" / "sram_array" / "flat.spice").is_file():
        raise SweepError(f"{shown(out)} holds no extracted array")
    return value


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", *SOURCES], cwd=ROOT,
                           capture_output=True, text=True)
    if head.returncode != 0 or not head.stdout.strip():
        raise SweepError("git rev-parse failed")
    return head.stdout.strip() + (" with uncommitted changes to the circuit" if dirty.stdout.strip() else "")


RULE = "# " + "-" * 78

# bench: description in the record's banner
TITLES = {"read": "read access over supply and temperature", "leakage": "power-down leakage over temperature"}


def write_record(path, points, revision):
    bench = points[0][0]
    _, name = FIGURES[bench]
    template = f"signoff sim {CONFIG} {bench} --corner C --at vdd=V --at vdda=V --at temp=T -j 1"
    lines = [RULE, f"# {path.name}: {TITLES[bench]}", RULE,
             f"# generated by scripts/sweep.py (make sweeps) on commit {revision}, one run a row: {template}",
             "# the bitcell array is simulated from its extracted netlist, the periphery from its schematics",
             f"corner,vdd_v,vdda_v,temp_c,{name}"]
    for point in points:
        value = result(point)
        _, corner, supply, temp = point
        lines.append(f"{corner},{supply:.2f},{supply:.2f},{temp},{value:.6g}")
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corners", default="tt,ss_cold", help="corners of the read sweep, with commas between them")
    parser.add_argument("--resume", action="store_true", help="run only the points that have not passed on this commit")
    parser.add_argument("--record-only", action="store_true", help="rewrite the records from build/sweeps")
    args = parser.parse_args()
    try:
        reads = read_points(args.corners.split(","))
        leakages = leakage_points()
        stamp = OUT / "revision"
        points = reads + leakages
        if args.resume:
            if not stamp.is_file() or stamp.read_text().strip() != commit():
                raise SweepError(f"{shown(stamp)} names another commit, so the sweeps must run whole")
            points = [point for point in points if not passed(point)]
        elif not args.record_only:
            OUT.mkdir(parents=True, exist_ok=True)
            stamp.write_text(commit() + "\n")
        if not args.record_only:
            with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
                for point, code in pool.map(run, points):
                    print(f"{shown(folder(point))}: exit {code}", flush=True)
        if not stamp.is_file():
            raise SweepError(f"no {shown(stamp)}, so the sweeps have not run")
        revision = stamp.read_text().strip()
        write_record(DOC / "sweep_read.csv", reads, revision)
        write_record(DOC / "sweep_leakage.csv", leakages, revision)
    except SweepError as error:
        print(f"sweep.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
