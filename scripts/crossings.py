#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py: runs the corner crossings outside CI and records them
# ------------------------------------------------------------------------------
"""Runs each case of CASES with `signoff sim` and writes doc/crossings.md.

Usage: python3 scripts/crossings.py [--jobs N] [--only BENCH[,BENCH]] [--list] [--record-only]

Each case is one bench at one corner of crossings/sram16x16.toml (or of the
array's configuration), at that corner's own temperature. The record keeps
the table that signoff leaves in each run folder, and a case that did not run
is recorded as such with the end of its log.
"""

import argparse
import re
import concurrent.futures
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "crossings"
RECORD = ROOT / "doc" / "crossings.md"

MACRO = "crossings/sram16x16.toml"
# benches with no row, and the figures of theirs that the record keeps
LEAKAGE = ["i_pd_ua", "i_vdd_na", "i_vdda_na"]
RECORDS = {"leakage_long": ["i_pd_short_ua", "i_pd_long_ua", "change_pct"],
           "wake_phase": ["enable_before_fall_ps", "wake_errors", "cells_checked", "t_wake_ns"],
           "leakage_zeros": LEAKAGE, "leakage_ones": LEAKAGE, "leakage_quarter": LEAKAGE,
           "pd_write": ["t_clkpd_ns", "written_errors", "other_errors", "written_new_mask", "reads_checked",
                        "t_write_wwl_on_ns", "t_write_wwl_ns", "t_write_pch_ns", "t_read_rwl_ns", "t_read_pch_ns",
                        "t_read_dout_ns", "vddp_release_v"]}

def temperatures():
    """{corner: temperature} of the crossing corners and the locked ones that they include."""
    found = {}
    for path in ("signoff/sram16x16.limits.toml", MACRO):
        for corner in tomllib.loads((ROOT / path).read_text()).get("corner", []):
            found[corner["name"]] = corner["temp"]
    return found

# (bench, corner, samples, why), and deck parameters where the bench takes any
CASES = [
    # the longest runs first, so that they start at once
    ("march",         "ff_cold",     None, "fast, high supply and cold"),
    ("march",         "ss_hot",      None, "other temperature end"),
    ("march",         "sf_cold",     None, "other temperature end"),
    ("march",         "fs_hot",      None, "other temperature end"),
    ("march",         "tt_cold",     None, "other temperature end"),

    # fast and hot at low supply, every block's shortest bench
    ("read",          "ff_lowv_hot", None, "fast and hot at low supply"),
    ("pattern",       "ff_lowv_hot", None, "fast and hot at low supply"),
    ("wakeup",        "ff_lowv_hot", None, "fast and hot at low supply"),
    ("power",         "ff_lowv_hot", None, "fast and hot at low supply"),
    ("column",        "ff_lowv_hot", 30,   "fast and hot at low supply"),
    ("write",         "ff_lowv_hot", None, "fast and hot at low supply"),
    ("sa_offset",     "ff_lowv_hot", 30,   "fast and hot at low supply"),
    ("hold_snm",      "ff_lowv_hot", 30,   "fast and hot at low supply"),
    ("write_margin",  "ff_lowv_hot", 30,   "fast and hot at low supply"),
    ("retention_snm", "ff_lowv_hot", 30,   "fast and hot at low supply"),

    # passives against transistors
    ("read",          "ff_wcs_hot",  None, "fast devices with slow wires"),
    ("column",        "ff_wcs_hot",  30,   "fast devices with slow wires"),
    ("read",          "ss_bcs_cold", None, "slow devices with fast wires"),
    ("column",        "ss_bcs_cold", 30,   "slow devices with fast wires"),
    ("write",         "ff_wcs_hot",  None, "fast devices with slow wires"),
    ("write",         "ss_bcs_cold", None, "slow devices with fast wires"),

    # skewed and slow corners at the temperature CI leaves out
    ("read",          "sf_cold",     None, "sf at -40 C"),
    ("read",          "fs_hot",      None, "fs at 85 C"),
    ("read",          "ss_hot",      None, "ss at 85 C"),
    ("sa_offset",     "sf_cold",     30,   "sf at -40 C"),
    ("sa_offset",     "fs_hot",      30,   "fs at 85 C"),
    ("sa_offset",     "ss_hot",      30,   "ss at 85 C"),

    # rows that CI runs at their corner's own temperature, at the other end
    ("pattern",       "tt_cold",     None, "other temperature end"),
    ("pattern",       "tt_hot",      None, "other temperature end"),
    ("pattern",       "ss_hot",      None, "other temperature end"),
    ("pattern",       "ff_cold",     None, "other temperature end"),
    ("pattern",       "sf_cold",     None, "other temperature end"),
    ("pattern",       "fs_hot",      None, "other temperature end"),
    ("current",       "tt_cold",     None, "other temperature end"),
    ("current",       "tt_hot",      None, "other temperature end"),
    ("leakage",       "ff_cold",     None, "other temperature end"),

    # records of single cases
    ("leakage_long",  "ff_hot",      None, "2 us of settled power-down against the 100 ns of CI"),
    ("wake_phase",    "tt",          None, "clock gate enable inside the last 100 ps of CLK high"),
    ("leakage_zeros",   "ff_hot",    None, "uniform columns of zeros against the mixed columns of CI"),
    ("leakage_ones",    "ff_hot",    None, "uniform columns of ones against the mixed columns of CI"),
    ("leakage_quarter", "ff_hot",    None, "four ones in every column against the eight of CI"),

    # PD raised after the CLK edge of a write that changes every bit, all words read back after the wake
    ("pd_write",      "ss_cold",     None, "PD 1 ns after the write's edge", {"pd_delay": 1}),
    ("pd_write",      "ss_cold",     None, "PD inside the write, between 1 and 2.5 ns", {"pd_delay": 1.5}),
    ("pd_write",      "ss_cold",     None, "PD inside the write, between 1 and 2.5 ns", {"pd_delay": 2}),
    ("pd_write",      "ss_cold",     None, "PD inside the write, between 1 and 2.5 ns", {"pd_delay": 2.2}),
    ("pd_write",      "ss_cold",     None, "PD inside the write, between 1 and 2.5 ns", {"pd_delay": 2.35}),
    ("pd_write",      "ss_cold",     None, "PD inside the write, between 1 and 2.5 ns", {"pd_delay": 2.4}),
    ("pd_write",      "ss_cold",     None, "PD inside the write, between 1 and 2.5 ns", {"pd_delay": 2.45}),
    ("pd_write",      "ss_cold",     None, "PD 2.5 ns after the write's edge", {"pd_delay": 2.5}),
    ("pd_write",      "ss_cold",     None, "PD while the write wordline is high", {"pd_delay": 2.8}),
    ("pd_write",      "ss_cold",     None, "PD at t_CLKPD after the write's edge", {"pd_delay": 10}),
    ("pd_write",      "tt",          None, "PD 1 ns after the write's edge", {"pd_delay": 1}),
    ("pd_write",      "ff_hot",      None, "PD 1 ns after the write's edge", {"pd_delay": 1}),
]


def settings(case):
    """The deck parameters of a case, none for most."""
    return case[4] if len(case) > 4 else {}


def folder(case):
    bench, corner = case[:2]
    return OUT / "-".join([bench, corner, *(f"{name}_{value:g}" for name, value in settings(case).items())])


def run(case, revision):
    bench, corner, samples = case[:3]
    out = folder(case)
    command = ["signoff", "sim", MACRO, bench, "--corner", corner, "--at", f"temp={temperatures()[corner]}",
               "-j", "1", "--out", str(out.relative_to(ROOT))]
    for name, value in settings(case).items():
        command += ["--at", f"{name}={value:g}"]
    if samples is not None:
        command += ["--samples", str(samples)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(done.stdout + done.stderr)
    (out / "exit_code").write_text(f"{done.returncode}\n")
    (out / "revision").write_text(revision + "\n")
    return case, done.returncode


def recorded(case):
    """The exit code that an earlier run of this case left, or None where it never ran."""
    path = folder(case) / "exit_code"
    return int(path.read_text()) if path.exists() else None


def outcome(case, code):
    """The rows of signoff's own table for this case, or the reason that there are none."""
    out = folder(case)
    table = out / "spec" / "table.md"
    rows = []
    if table.exists():
        rows = [line for line in table.read_text().splitlines()[2:] if line.startswith("|")]
    if code == 0 and (rows or case[0] in RECORDS):
        return rows, ""
    tail = (out / "sim.log").read_text().strip().splitlines()[-3:] if (out / "sim.log").exists() else []
    return rows, f"signoff sim exited {code}" + (": " + " / ".join(tail) if tail else "")


def printed(out, names):
    """{name: value} of the figures that the bench's run printed as 'name = value'."""
    found = {}
    for log in sorted(out.glob("spec/*/*/run.log")):
        for name in names:
            values = re.findall(rf"(?m)^{name} = (\S+)$", log.read_text(errors="replace"))
            if values:
                found[name] = values[-1]
    return found


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT,
                           capture_output=True, text=True)
    name = head.stdout.strip() or "unknown"
    changed = [line[3:] for line in dirty.stdout.splitlines() if line.strip()]
    return name + (" with uncommitted changes to " + ", ".join(changed) if changed else "")


def earlier_sections():
    """{heading: lines} of the record as it stands, for cases whose run folders are gone."""
    sections, heading = {}, None
    if RECORD.exists():
        for line in RECORD.read_text().splitlines():
            if line.startswith("## "):
                heading = line
                sections[heading] = []
            elif heading:
                sections[heading].append(line)
    return sections


def write_record():
    earlier = earlier_sections()
    lines = ["# Corner crossings", "",
             "Generated by scripts/crossings.py (`make crossings`); edit the script, not this file.", "",
             "Each case below ran once with `signoff sim`, at the corner's own temperature,",
             "with the corners of crossings/sram16x16.toml, on the commit named under its",
             "heading. A case that sets deck parameters (`--at`) gives them in its heading.",
             "The rows are the table that signoff left in the run folder (build/crossings/),",
             "and a bench with no row shows the figures it printed. A case that did not run",
             "is recorded with the end of its log. A case whose run folder is not on this",
             "machine keeps its section from the record as it stood.", ""]
    for case in CASES:
        bench, corner, samples, why = case[:4]
        sampled = f", {samples} samples" if samples else ""
        given = "".join(f", {name} = {value:g}" for name, value in settings(case).items())
        heading = f"## {bench} at {corner}{given} ({why}{sampled})"
        code = recorded(case)
        if code is None and heading in earlier:
            lines += [heading, *earlier[heading]]
            continue
        if code is None:
            rows, problem = [], "not run"
        else:
            rows, problem = outcome(case, code)
        stamp = folder(case) / "revision"
        revision = stamp.read_text().strip() if stamp.exists() else "no commit"
        lines += [heading, "", f"Commit {revision}.", ""]
        if rows:
            lines += ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
            lines += rows
            lines.append("")
        if bench in RECORDS and code is not None:
            found = printed(folder(case), RECORDS[bench])
            lines += ["| Figure | Value |", "|---|---|", *(f"| {name} | {found.get(name, 'not printed')} |" for name in RECORDS[bench]), ""]
        if problem:
            lines += [f"Not complete ({problem}).", ""]
    RECORD.write_text("\n".join(lines).rstrip("\n") + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--only", default="")
    parser.add_argument("--list", action="store_true")
    parser.add_argument("--record-only", action="store_true", help="rewrite doc/crossings.md from the run folders")
    args = parser.parse_args()
    cases = [case for case in CASES if not args.only or case[0] in args.only.split(",")]
    if args.list:
        for case in cases:
            print(*case[:2], *(f"{name}={value:g}" for name, value in settings(case).items()))
        return 0
    if args.record_only:
        write_record()
        return 0
    revision = commit()
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda case: run(case, revision), cases))
    write_record()
    failed = [case for case, code in results if code != 0]
    for case in failed:
        print(f"crossing did not pass: {folder(case).name}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
