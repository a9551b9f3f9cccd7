# ------------------------------------------------------------------------------
# test_kit_rules.py: tests of the latch-up and wide-metal measurement
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "kit_rules.py"

# GDS layer numbers of the kit, typed out here to cross-check the script's
# reading of the layer table
ACTIV     = (1, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)
INDUCTOR  = (27, 0)


def write_gds(folder, shapes, name="case"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, (left, bottom, right, top_edge) in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def measure(path, *options, environment=None):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit's layer table cannot be read")
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                            capture_output=True, text=True, timeout=300, env=environment)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and " " not in name.strip():
            figures[name.strip()] = float(value)
    return result, figures


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def tie(left, bottom):
    return [(ACTIV, (left, bottom, left + 1, bottom + 1)), (PSD, (left, bottom, left + 1, bottom + 1))]


def nplus(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top))]


@pytest.mark.parametrize("far_edge, fails", [(25.0, True), (19.5, False)])
def test_lub_distance(tmp_path, far_edge, fails):
    path = write_gds(tmp_path, tie(-1, 0) + nplus(far_edge - 1, 0, far_edge, 1))
    result, figures = measure(path)
    assert result.returncode == (1 if fails else 0), result.stdout + result.stderr
    assert figures["lub_worst_distance_um"] == pytest.approx(far_edge, abs=0.02)
    assert ("violation LU.b" in result.stdout) == fails


def test_lub_every_part_of_a_long_strip(tmp_path):
    path = write_gds(tmp_path, tie(-1, 0) + nplus(1, 0, 22, 1))
    result, figures = measure(path)
    assert result.returncode == 1, result.stdout + result.stderr
    assert figures["lub_worst_distance_um"] == pytest.approx(22.0, abs=0.02)


@pytest.mark.parametrize("corner, fails", [(14.0, False), (15.5, True)])
def test_lub_diagonal_is_euclidean(tmp_path, corner, fails):
    path = write_gds(tmp_path, tie(-1, -1) + nplus(corner - 1, corner - 1, corner, corner))
    result, figures = measure(path)
    assert result.returncode == (1 if fails else 0), result.stdout + result.stderr
    assert figures["lub_worst_distance_um"] == pytest.approx(corner * math.sqrt(2), abs=0.02)


def test_lub_no_tie_fails(tmp_path):
    shapes = tie(-1, 0) + nplus(4, 0, 5, 1) + [(NWELL, (-2, -1, 0.5, 2))]
    result, figures = measure(write_gds(tmp_path, shapes))
    assert result.returncode == 1, result.stdout + result.stderr
    assert figures["lub_tie_regions"] == 0
    assert "violation LU.b" in result.stdout


def test_lub_nplus_in_well_passes_with_note(tmp_path):
    shapes = tie(-1, 0) + nplus(24, 0, 25, 1) + [(NWELL, (23, -1, 26, 2))]
    result, figures = measure(write_gds(tmp_path, shapes))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["lub_nplus_regions"] == 0
    assert "note: LU.b" in result.stdout


# ------------------------------------------------------------------------------
# Space beside a wide line
# ------------------------------------------------------------------------------

def line_pair(layer, width, space, run, neighbour_width, length=None):
    length = length or run + 4
    return [(layer, (0, 0, width, length)),
            (layer, (width + space, 2, width + space + neighbour_width, 2 + run))]


WIDE_CASES = [
    # layer      tag          width  bad   good  run   neighbour  rule
    (METAL1,    "metal1",     0.5,  0.20, 0.22,  2.0,  0.2,      "M1.e"),
    (METAL3,    "metal3",     0.5,  0.22, 0.24,  2.0,  0.2,      "M3.e"),
    (METAL2,    "metal2",    12.0,  0.50, 0.60, 12.0,  0.2,      "M2.f"),
    (TOPMETAL2, "topmetal2",  6.0,  4.00, 5.00, 60.0,  2.0,      "TM2.bR"),
]


@pytest.mark.parametrize("layer, tag, width, bad, good, run, neighbour, rule", WIDE_CASES)
def test_wide_space_violation(tmp_path, layer, tag, width, bad, good, run, neighbour, rule):
    result, figures = measure(write_gds(tmp_path, line_pair(layer, width, bad, run, neighbour)))
    assert result.returncode == 1, result.stdout + result.stderr
    assert figures[f"{tag}_wide_violations"] == 1
    assert figures[f"{tag}_wide_space_min_um"] == pytest.approx(bad, abs=0.001)
    assert f"violation {rule} " in result.stdout


@pytest.mark.parametrize("layer, tag, width, bad, good, run, neighbour, rule", WIDE_CASES)
def test_wide_space_just_inside(tmp_path, layer, tag, width, bad, good, run, neighbour, rule):
    result, figures = measure(write_gds(tmp_path, line_pair(layer, width, good, run, neighbour)))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures[f"{tag}_wide_violations"] == 0
    assert figures[f"{tag}_wide_space_min_um"] == pytest.approx(good, abs=0.001)


@pytest.mark.parametrize("layer, tag, width, space, run", [
    (METAL1,    "metal1",     0.5,  0.20,  1.0),
    (METAL1,    "metal1",     0.5,  0.20,  0.6),
    (METAL2,    "metal2",    12.0,  0.50, 10.0),
    (TOPMETAL2, "topmetal2",  6.0,  4.00, 50.0),
])
def test_short_run_does_not_count(tmp_path, layer, tag, width, space, run):
    result, figures = measure(write_gds(tmp_path, line_pair(layer, width, space, run, 2.0, length=80)))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures[f"{tag}_wide_violations"] == 0


def test_run_just_above_one_um_counts(tmp_path):
    result, figures = measure(write_gds(tmp_path, line_pair(METAL1, 0.5, 0.20, 1.1, 0.2)))
    assert result.returncode == 1, result.stdout + result.stderr
    assert figures["metal1_wide_violations"] == 1


def test_narrow_line_is_not_wide(tmp_path):
    result, figures = measure(write_gds(tmp_path, line_pair(METAL1, 0.2, 0.18, 4.0, 0.2)))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["metal1_wide_regions"] == 0
    assert figures["metal1_wide_violations"] == 0


@pytest.mark.parametrize("layer, tag, width, space", [
    (METAL3,    "metal3",    0.30, 0.22),
    (TOPMETAL2, "topmetal2", 4.00, 4.00),
])
def test_line_below_width_limit(tmp_path, layer, tag, width, space):
    result, figures = measure(write_gds(tmp_path, line_pair(layer, width, space, 60.0, 0.2)))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures[f"{tag}_wide_regions"] == 0


def test_every_metal(tmp_path):
    metals = [(METAL1, 0.22), (METAL2, 0.24), (METAL3, 0.24), (METAL4, 0.24), (METAL5, 0.24)]
    shapes = []
    for index, (layer, space) in enumerate(metals):
        pairs = [
            # offset  width  space          run
            (0,       11.0,  0.59,         11.0),
            (20,      11.0,  0.60,         11.0),
            (40,       0.5,  space - 0.01,  2.0),
            (50,       0.5,  space,         2.0),
        ]
        for offset, width, gap, run in pairs:
            for _, (left, bottom, right, top) in line_pair(layer, width, gap, run, 0.2):
                shapes.append((layer, (left + offset + 60 * index, bottom, right + offset + 60 * index, top)))

    result, figures = measure(write_gds(tmp_path, shapes))
    assert result.returncode == 1, result.stdout + result.stderr
    for number, (_, space) in enumerate(metals, start=1):
        assert figures[f"metal{number}_wide_violations"] == 2
        assert figures[f"metal{number}_wide_space_min_um"] == pytest.approx(space - 0.01, abs=0.001)
        assert f"violation M{number}.e " in result.stdout
        assert f"violation M{number}.f " in result.stdout


def test_inductor_topmetal2_is_exempt(tmp_path):
    shapes = line_pair(TOPMETAL2, 6.0, 4.0, 60.0, 2.0) + [(INDUCTOR, (-1, -1, 7, 70))]
    result, figures = measure(write_gds(tmp_path, shapes))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["topmetal2_wide_regions"] == 0


def test_two_wide_lines_report_one_gap(tmp_path):
    result, figures = measure(write_gds(tmp_path, line_pair(METAL1, 0.5, 0.20, 2.0, 0.5)))
    assert result.returncode == 1, result.stdout + result.stderr
    assert figures["metal1_wide_violations"] == 1


def test_metal2_wide_line_below_ten_um(tmp_path):
    result, figures = measure(write_gds(tmp_path, line_pair(METAL2, 9.5, 0.50, 12.0, 0.2)))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["metal2_wide_space_min_um"] == pytest.approx(0.5, abs=0.001)


# ------------------------------------------------------------------------------
# Inputs that cannot be measured
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    result, _ = measure(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "absent.gds" in result.stderr


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a GDS stream\n" * 40)
    result, _ = measure(path)
    assert result.returncode == 2, result.stdout + result.stderr


def test_unknown_kit(tmp_path):
    path = write_gds(tmp_path, line_pair(METAL1, 0.5, 0.22, 2.0, 0.2))
    result, _ = measure(path, "--pdk", "nokit")
    assert result.returncode == 2, result.stdout + result.stderr
    assert "nokit" in result.stderr


def test_layer_missing_from_table(tmp_path):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    folder = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    folder.mkdir(parents=True)
    (folder / "sg13g2.lyp").write_text(kit.read_text().replace("<name>TopMetal2.drawing<", "<name>TopMetal2.unknown<"))

    path = write_gds(tmp_path, line_pair(METAL1, 0.5, 0.22, 2.0, 0.2))
    result, _ = measure(path, environment=os.environ | {"PDK_ROOT": str(tmp_path / "kit")})
    assert result.returncode == 2, result.stdout + result.stderr
    assert "TopMetal2.drawing" in result.stderr


def test_no_kit_root(tmp_path):
    path = write_gds(tmp_path, line_pair(METAL1, 0.5, 0.22, 2.0, 0.2))
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    result, _ = measure(path, environment=environment)
    assert result.returncode == 2, result.stdout + result.stderr


def test_no_measured_layer(tmp_path):
    result, _ = measure(write_gds(tmp_path, [((63, 0), (0, 0, 5, 5))]))
    assert result.returncode == 2, result.stdout + result.stderr


def test_two_top_cells_need_a_choice(tmp_path):
    layout = db.Layout()
    for name in ("first", "second"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two.gds"
    layout.write(str(path))

    result, _ = measure(path)
    assert result.returncode == 2, result.stdout + result.stderr
    result, _ = measure(path, "--top", "second")
    assert result.returncode == 0, result.stdout + result.stderr
