#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_distributions.py: mismatch sample plots for the datasheet
# ------------------------------------------------------------------------------
"""Plots the mismatch samples of the hold SNM and write margin rows.

Usage: python3 scripts/plot_distributions.py SIGNOFF_OUT OUTPUT_FOLDER

SIGNOFF_OUT is the folder of a `signoff run` or `signoff sim` of the macro, such
as build/signoff/sram16x16. Its spec/values.csv keeps only the mean minus and
plus 3 sigma of each row, so every sample is read from its own run log
(spec/BENCH/CORNER_temp_T_sample_N/run.log). The limit of each row is taken
from the locked limits.
"""

import csv
import io
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "sram16x16.limits.toml"

# figure: (output file, axis label)
PLOTS = {"hold_snm.snm_pct":       ("hold_snm_dist.png", "hold SNM, RWL on (% of VDD)"),
         "write_margin.margin_mv": ("write_margin_dist.png", "write margin (mV)")}

NETLISTS = {"schematic": "schematic", "layout": "extracted layout", "configured": "configured netlists"}

RUN = re.compile(r"^(?P<corner>[a-z][a-z0-9_]*?)_temp_(?P<temp>-?\d+(?:\.\d+)?)_sample_(?P<sample>\d+)$")


class PlotError(Exception):
    pass


def limit(figure, text):
    """(name, bound, unit, corners) of the one row of the limits text that judges the figure."""
    rows = [row for row in tomllib.loads(text).get("spec", []) if row.get("figure") == figure]
    if len(rows) != 1:
        raise PlotError(f"{len(rows)} rows judge {figure}, not one")
    row = rows[0]
    bounds = [row[key] for key in ("min", "max") if key in row]
    if len(bounds) != 1:
        raise PlotError(f"row {row['name']} has no single bound")
    return row["name"], float(bounds[0]), row.get("unit", ""), row.get("corners", [])


def printed(text, name):
    """The one value that a run log printed as 'name = number'."""
    values = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(values) != 1:
        raise PlotError(f"{len(values)} values of {name} printed, not one")
    try:
        value = float(values[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise PlotError(f"unparsed value '{values[0]}' of {name}")
    return value


def netlist(out, row):
    """The netlist that the out folder's spec/values.csv names for every value of the row."""
    path = out / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"no {path}")
    names = {line.get("netlist") for line in csv.DictReader(io.StringIO(path.read_text())) if line.get("row") == row}
    if len(names) != 1 or not names <= set(NETLISTS):
        raise PlotError(f"{path} names no single netlist for {row}")
    return NETLISTS[names.pop()]


def samples(out, figure):
    """{(corner, temperature): [values in sample order]} of one figure in a signoff out folder."""
    bench, name = figure.split(".")
    runs = out / "spec" / bench
    if not runs.is_dir():
        raise PlotError(f"no runs of {bench} in {out}")
    found = {}
    for run in sorted(path for path in runs.iterdir() if path.is_dir()):
        match = RUN.match(run.name)
        if not match:
            raise PlotError(f"{run} is not a mismatch sample at one temperature")
        log = run / "run.log"
        if not log.is_file():
            raise PlotError(f"no run log in {run}")
        try:
            value = printed(log.read_text(errors="replace"), name)
        except PlotError as error:
            raise PlotError(f"{log}: {error}") from None
        key = (match["corner"], float(match["temp"]))
        found.setdefault(key, []).append((int(match["sample"]), value))
    if not found:
        raise PlotError(f"no runs of {bench} in {out}")
    for key, values in found.items():
        numbers = sorted(sample for sample, _ in values)
        if numbers != list(range(1, len(numbers) + 1)) or len(numbers) < 2:
            raise PlotError(f"samples of {bench} at {key[0]}, {key[1]:g} C are not 1 to N: {numbers}")
    return {key: [value for _, value in sorted(values)] for key, values in found.items()}


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def draw(found, bound, unit, order, label, title, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    present = {corner for corner, _ in found}
    corners = [corner for corner in order if corner in present] + sorted(present - set(order))
    temperatures = sorted({temp for _, temp in found})
    width = 0.6 / len(temperatures)
    figure, axis = plot.subplots(figsize=(6, 4), dpi=100)
    for index, temp in enumerate(temperatures):
        offset = (index - (len(temperatures) - 1) / 2) * width
        xs, ys = [], []
        for position, corner in enumerate(corners):
            values = found.get((corner, temp), [])
            spread = [width * 0.7 * ((number * 0.618) % 1 - 0.5) for number in range(len(values))]
            xs += [position + offset + shift for shift in spread]
            ys += values
        axis.plot(xs, ys, "o", markersize=3, alpha=0.7, label=f"{temp:g} C")
    axis.axhline(bound, color="black", linestyle="--", linewidth=1.2, label=f"limit {bound:g} {unit}")
    axis.set_xticks(range(len(corners)), corners)
    axis.set_xlim(-0.5, len(corners) - 0.5)
    highest = max(max(values) for values in found.values())
    axis.set_ylim(top=highest + 0.3 * (highest - bound))
    axis.set_xlabel("corner")
    axis.set_ylabel(label)
    axis.set_title(title, fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper center", ncol=3)
    figure.tight_layout()
    figure.savefig(output)
    plot.close(figure)


def main():
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    out, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        limits = LIMITS.read_text()
        jobs = []
        for figure, (file, label) in PLOTS.items():
            name, bound, unit, order = limit(figure, limits)
            found = samples(out, figure)
            count = sum(len(values) for values in found.values())
            title = f"{name}: {count} mismatch samples, {netlist(out, name)}"
            jobs.append((found, bound, unit, order, label, title, target / file))
    except (PlotError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"plot_distributions.py: {error}", file=sys.stderr)
        return 1
    target.mkdir(parents=True, exist_ok=True)
    for job in jobs:
        draw(*job)
    return 0


if __name__ == "__main__":
    sys.exit(main())
