#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# kit_rules.py: latch-up and wide-metal space measurement on a GDS
# ------------------------------------------------------------------------------
"""Measures two IHP SG13G2 layout rules on a GDS with klayout.db.

Usage: python3 scripts/kit_rules.py LAYOUT.gds [--top CELL] [--pdk NAME]

Exits 0 when both rules pass, 1 on any violation and 2 when the layout or the
kit's layer table cannot be read or measured.
"""

import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

try:
    import klayout.db as db
except ImportError as missing:
    print(f"kit_rules: error: {missing}, so nothing can be measured", file=sys.stderr)
    sys.exit(2)

# ------------------------------------------------------------------------------
# Kit layers and rules
# ------------------------------------------------------------------------------

# Names as in the kit's layer properties (libs.tech/klayout/tech/sg13g2.lyp).
LAYER_NAMES = {
    "activ":       "Activ.drawing",
    "psd":         "pSD.drawing",
    "nsd_block":   "nSD.block",
    "nwell":       "NWell.drawing",
    "pwell_block": "PWell.block",
    "ind":         "IND.drawing",
    "Metal1":      "Metal1.drawing",
    "Metal2":      "Metal2.drawing",
    "Metal3":      "Metal3.drawing",
    "Metal4":      "Metal4.drawing",
    "Metal5":      "Metal5.drawing",
    "TopMetal2":   "TopMetal2.drawing",
}

# SG13G2 open-source layout rules, section 7.2 (Latch-up), rule LU.b
LUB_DISTANCE_UM = 20.0

# SG13G2 open-source layout rules, sections 5.16 (Metal1), 5.17 (Metal(n)) and
# 5.25 (TopMetal2). A line is wide above the width, and the space applies where
# the parallel run is above the run.
WIDE_RULES = [
    # metal       rule      width    run    space (um)
    ("Metal1",    "M1.e",    0.30,    1.0,   0.22),
    ("Metal1",    "M1.f",   10.00,   10.0,   0.60),
    ("Metal2",    "M2.e",    0.39,    1.0,   0.24),
    ("Metal2",    "M2.f",   10.00,   10.0,   0.60),
    ("Metal3",    "M3.e",    0.39,    1.0,   0.24),
    ("Metal3",    "M3.f",   10.00,   10.0,   0.60),
    ("Metal4",    "M4.e",    0.39,    1.0,   0.24),
    ("Metal4",    "M4.f",   10.00,   10.0,   0.60),
    ("Metal5",    "M5.e",    0.39,    1.0,   0.24),
    ("Metal5",    "M5.f",   10.00,   10.0,   0.60),
    ("TopMetal2", "TM2.bR",  5.00,   50.0,   5.00),
]
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

# The smallest space beside a wide line is searched out to this many times the
# largest space rule of the metal.
SEARCH_FACTOR = 2.0

CIRCLE_POINTS = 256


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def layer_table(pdk):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasureError("PDK_ROOT is not set, so the kit's layer table cannot be found")
    path = Path(pdk_root) / pdk / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise MeasureError(f"no layer table {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise MeasureError(f"cannot parse {path}: {error}")

    sources = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        match = re.match(r"(\d+)/(\d+)", (entry.findtext("source") or "").strip())
        if name and match:
            sources[name] = (int(match.group(1)), int(match.group(2)))

    table = {}
    for key, name in LAYER_NAMES.items():
        if name not in sources:
            raise MeasureError(f"layer {name} is missing from {path}")
        table[key] = sources[name]
    return table


def read_layout(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"cannot read {path}: {error}")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise MeasureError(f"{path} has no cell {top_name}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise MeasureError(f"{path} has {len(tops)} top cells ({names}), give one with --top")
    return layout, tops[0]


def flat_region(layout, top, source):
    index = layout.find_layer(*source)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(value_um, dbu):
    return int(round(value_um / dbu))


# ------------------------------------------------------------------------------
# LU.b, N+ active within reach of a substrate tie
# ------------------------------------------------------------------------------

def circle(radius):
    # Vertices sit on a circle one grid step inside the radius, so the polygon
    # never reaches further than the true distance and the check errs towards
    # failing.
    radius = max(radius - 1, 1)
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(int(round(radius * math.cos(angle))), int(round(radius * math.sin(angle)))))
    return db.Polygon(points)


def reach(ties, radius):
    grown = ties.minkowski_sum(circle(radius))
    grown.merge()
    return grown + ties


def worst_distance(nplus, ties):
    if (nplus - ties).is_empty():
        return 0
    box = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(box.width(), box.height())) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_latchup(layout, top, layers, dbu, report):
    activ = flat_region(layout, top, layers["activ"])
    psd = flat_region(layout, top, layers["psd"])
    nsd_block = flat_region(layout, top, layers["nsd_block"])
    outside = flat_region(layout, top, layers["nwell"]) + flat_region(layout, top, layers["pwell_block"])

    # Kit derivation: N+ is Activ not covered by pSD or nSD.block, P+ is Activ
    # under pSD, and only area outside NWell and PWell.block counts as p-well.
    nplus = (activ - psd - nsd_block) - outside
    ties = (activ & psd) - outside
    nplus.merge()
    ties.merge()

    report.figure("lub_nplus_regions", nplus.count())
    report.figure("lub_tie_regions", ties.count())
    if nplus.is_empty():
        report.note("LU.b: no N+ active outside an N-well, nothing to check")
        return

    if ties.is_empty():
        report.figure("lub_worst_distance_um", math.inf)
        uncovered = nplus
    else:
        # The kit's deck flags an N+ area only when no part of it is in reach.
        # Every point is measured here instead, so a long N+ strip with one
        # end near a tie still fails.
        report.figure("lub_worst_distance_um", worst_distance(nplus, ties) * dbu, 3)
        uncovered = nplus - reach(ties, to_dbu(LUB_DISTANCE_UM, dbu))
        uncovered.merge()

    for polygon in uncovered.each():
        box = polygon.bbox()
        report.violation(
            "LU.b", box.center().x * dbu, box.center().y * dbu,
            f"N+ {box.width() * dbu:.3f} x {box.height() * dbu:.3f} um beyond "
            f"{LUB_DISTANCE_UM:g} um of a substrate tie")
    report.figure("lub_violations", uncovered.count())


# ------------------------------------------------------------------------------
# Space beside a wide line
# ------------------------------------------------------------------------------

def common_run(first, second):
    # Overlap of the two edges projected on the direction of the first one.
    dx, dy = first.dx(), first.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0

    def along(point):
        return ((point.x - first.p1.x) * dx + (point.y - first.p1.y) * dy) / length

    first_span = sorted((along(first.p1), along(first.p2)))
    second_span = sorted((along(second.p1), along(second.p2)))
    return max(0.0, min(first_span[1], second_span[1]) - max(first_span[0], second_span[0]))


def gaps_beside_wide(metal, wide, search):
    # Only the outline of the wide part that is real metal edge faces a
    # neighbour. Its inner outline, where a wide line narrows, is skipped.
    # Spaces are not shielded by metal in between, which can add a report but
    # never hide one.
    wide_edges = wide.edges() & metal.edges()
    pairs = metal.edges().separation_check(wide_edges, search, False, db.Edges.Projection)

    # Two wide lines facing each other give the same gap twice.
    gaps = {}
    for pair in pairs.each():
        box = pair.bbox()
        gaps.setdefault((box.left, box.bottom, box.right, box.top), pair)

    return [(pair.distance(), common_run(pair.second, pair.first), pair.bbox()) for pair in gaps.values()]


def wide_part(metal, width):
    half = width // 2
    return metal.sized(-half).sized(half) & metal


def check_wide_metal(layout, top, layers, dbu, report):
    inductor = flat_region(layout, top, layers["ind"])

    for metal_name in METALS:
        metal = flat_region(layout, top, layers[metal_name])
        rules = [rule for rule in WIDE_RULES if rule[0] == metal_name]
        search = to_dbu(SEARCH_FACTOR * max(rule[4] for rule in rules), dbu)
        tag = metal_name.lower()

        # TopMetal2 of an inductor is exempt from TM2.bR.
        candidates = metal - inductor if metal_name == "TopMetal2" else metal

        violations = 0
        wide_regions = 0
        smallest = None
        for tier, (_, rule, width_um, run_um, space_um) in enumerate(rules):
            wide = wide_part(candidates, to_dbu(width_um, dbu))
            if tier == 0:
                wide_regions = wide.count()
                report.figure(f"{tag}_wide_regions", wide_regions)
            if wide.is_empty():
                continue

            run_limit = to_dbu(run_um, dbu)
            space_limit = to_dbu(space_um, dbu)
            for distance, run, box in gaps_beside_wide(metal, wide, search):
                if run <= run_limit:
                    continue
                if tier == 0:
                    smallest = distance if smallest is None else min(smallest, distance)
                if distance < space_limit:
                    violations += 1
                    report.violation(
                        rule, box.center().x * dbu, box.center().y * dbu,
                        f"space {distance * dbu:.3f} um over a {run * dbu:.3f} um run beside "
                        f"a line wider than {width_um:g} um, rule {space_um:g} um")

        report.figure(f"{tag}_wide_violations", violations)
        if wide_regions == 0:
            report.note(f"{metal_name}: no line wider than {rules[0][2]:g} um")
        elif smallest is None:
            report.note(f"{metal_name}: no neighbour within {search * dbu:g} um of a wide line")
        else:
            report.figure(f"{tag}_wide_space_min_um", smallest * dbu, 3)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

class Report:
    def __init__(self):
        self.lines = []
        self.violations = 0

    def figure(self, name, value, digits=None):
        text = f"{value:.{digits}f}" if digits is not None and math.isfinite(value) else str(value)
        self.lines.append((name, text))

    def note(self, text):
        self.lines.append((None, f"note: {text}"))

    def violation(self, rule, x_um, y_um, text):
        self.violations += 1
        self.lines.append((None, f"violation {rule} at ({x_um:.3f}, {y_um:.3f}) um: {text}"))

    def write(self):
        width = max((len(name) for name, _ in self.lines if name), default=0)
        for name, text in self.lines:
            if not text.startswith("violation"):
                print(text if name is None else f"{name:<{width}} = {text}")
        for name, text in self.lines:
            if text.startswith("violation"):
                print(text)


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal space rules on a GDS.")
    parser.add_argument("layout", help="GDS file")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    # The kit is not taken from $PDK, which can name another kit on this machine.
    parser.add_argument("--pdk", default="ihp-sg13g2", help="kit folder under $PDK_ROOT")
    args = parser.parse_args()

    try:
        layers = layer_table(args.pdk)
        layout, top = read_layout(args.layout, args.top)
        dbu = layout.dbu

        if all(flat_region(layout, top, source).is_empty() for source in layers.values()):
            raise MeasureError(f"cell {top.name} has no shapes on any measured layer")

        report = Report()
        report.lines.append((None, f"kit rules of cell {top.name} in {args.layout}"))
        check_latchup(layout, top, layers, dbu, report)
        check_wide_metal(layout, top, layers, dbu, report)
        report.write()
    except MeasureError as error:
        print(f"kit_rules: error: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"kit_rules: error: measurement failed: {error!r}", file=sys.stderr)
        return 2

    if report.violations:
        print(f"kit rules: FAIL, {report.violations} violations")
        return 1
    print("kit rules: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
