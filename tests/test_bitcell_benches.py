# ------------------------------------------------------------------------------
# test_bitcell_benches.py: bitcell benches on deliberate cell variants
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|no such vector|not available|"
                   r"Unable to open|simulation\(s\) aborted", re.M)

WRITE_IC = ".ic v(xcell.q)={vdda} v(xcell.qb)=0"
SNM_IC = ".ic v(q)={vdda} v(qb)=0"
SNM_TRUE = "xtrue qbnoisy q  bl  blb wwl rwl vdda 0 sram_halfcell"
SNM_COMP = "xcomp qnoisy  qb blb bl  wwl rwl vdda 0 sram_halfcell"


# ------------------------------------------------------------------------------
# Deck copies run by ngspice
# ------------------------------------------------------------------------------

def kit():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit's models cannot be read")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"


def spiceinit(folder):
    """The kit's OSDI lines with the paths written out, on one thread."""
    root = os.environ["PDK_ROOT"]
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for line in (kit() / "libs.tech/ngspice/.spiceinit").read_text().splitlines():
        if line.startswith("osdi"):
            lines.append(line.replace("$PDK_ROOT", root).replace("$PDK", "ihp-sg13g2"))
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, bench, swap=None, extra=(), edits=(), process="tt", temp=25):
    """Run a copy of a bench; returns its printed values and its log.

    swap maps a project file that the bench includes to a file of tests/cases,
    extra lists more case files to include, and edits are (old, new) pairs of
    deck text, each of which must be found.
    """
    folder.mkdir(parents=True, exist_ok=True)
    models = kit() / "libs.tech/ngspice/models/cornerMOSlv.lib"
    cells = kit() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    swap = swap or {}

    def include(match):
        name = Path(match[1]).name
        if name == "sg13g2_stdcell.spice":
            return f".include {cells}"
        path = CASES / swap[name] if name in swap else (ROOT / "benches" / match[1]).resolve()
        return f".include {path}"

    title, body = (ROOT / "benches" / bench).read_text().split("\n", 1)
    body = re.sub(r"(?m)^\.include\s+(\S+)", include, body)
    assert all(name in (ROOT / "benches" / bench).read_text() for name in swap), "swapped file not included"
    for old, new in edits:
        assert old in body, f"edit target not in {bench}: {old}"
        body = body.replace(old, new)
    options = tomllib.loads((ROOT / "signoff/sram16x16.toml").read_text())["spice"]["options"]
    header = [f".lib {models} mos_{process}", f".temp {temp}", f".option {options}",
              *(f".include {CASES / name}" for name in extra)]
    deck = folder / bench
    deck.write_text("\n".join([title, *header, body]))
    spiceinit(folder)

    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert not ERROR.search(log), ERROR.search(log)[0]
    assert "Doing analysis at TEMP" in log, "no analysis ran"
    values = {}
    for line in log.splitlines():
        if match := VALUE.match(line):
            values[match[1].lower()] = float(match[2])
    return values, log


# ------------------------------------------------------------------------------
# Write margin
# ------------------------------------------------------------------------------

def test_nominal_cell_writes_both_states(tmp_path):
    values, _ = simulate(tmp_path, "write_margin.sp")
    assert 400 < values["margin_mv"] < 600
    assert abs(values["flip_q1_mv"] - values["flip_q0_mv"]) < 3
    assert values["margin_mv"] == min(values["flip_q1_mv"], values["flip_q0_mv"])
    assert 5 < values["pg_pu_ratio"] < 9


@pytest.mark.parametrize("variant, weaker, stronger", [
    ("bitcell_strong_true_pullup.sp", "flip_q1_mv", "flip_q0_mv"),
    ("bitcell_strong_comp_pullup.sp", "flip_q0_mv", "flip_q1_mv"),
])
def test_worse_state_is_printed(tmp_path, variant, weaker, stronger):
    values, _ = simulate(tmp_path, "write_margin.sp", swap={"sram_bitcell.sp": variant})
    assert values[stronger] - values[weaker] > 150
    assert values["margin_mv"] == values[weaker]
    assert values["pg_pu_ratio"] < 4


def test_strong_pullup_prints_no_positive_margin(tmp_path):
    values, log = simulate(tmp_path, "write_margin.sp", swap={"sram_halfcell.sp": "halfcell_strong_pullup.sp"})
    assert values.get("margin_mv", -1) < 0, log[-2000:]
    assert values["pg_pu_ratio"] < 0.5


def test_pullup_as_access_device(tmp_path):
    # With the kit's models a pull-up drawn as the access device still writes
    # at tt, well above ground, so only its drop from the nominal is held here.
    nominal, _ = simulate(tmp_path / "nominal", "write_margin.sp")
    equal, _ = simulate(tmp_path / "equal", "write_margin.sp", swap={"sram_halfcell.sp": "halfcell_pullup_as_access.sp"})
    assert 0 < equal["margin_mv"] < nominal["margin_mv"] - 50
    assert equal["pg_pu_ratio"] < nominal["pg_pu_ratio"] / 2


def test_narrow_pulldown_never_prints_vdd(tmp_path):
    values, _ = simulate(tmp_path, "write_margin.sp", swap={"sram_halfcell.sp": "halfcell_narrow_pulldown.sp"})
    assert values.get("margin_mv", 0) < 1200 - 100


def test_upset_cell_prints_no_margin(tmp_path):
    values, log = simulate(tmp_path, "write_margin.sp", swap={"sram_halfcell.sp": "halfcell_read_upset.sp"})
    assert "margin_mv" not in values
    assert "did not hold Q=1 before the BL ramp" in log


def test_wrong_stored_state_prints_no_margin(tmp_path):
    values, log = simulate(tmp_path, "write_margin.sp", edits=[(WRITE_IC, ".ic v(xcell.q)=0 v(xcell.qb)={vdda}")])
    assert "margin_mv" not in values
    assert "did not hold Q=1" in log


# ------------------------------------------------------------------------------
# Hold SNM
# ------------------------------------------------------------------------------

def test_nominal_cell_has_equal_lobes(tmp_path):
    values, _ = simulate(tmp_path, "hold_snm.sp")
    assert 32 < values["snm_pct"] < 46
    assert abs(values["snm_q1_pct"] - values["snm_q0_pct"]) < 0.2
    assert values["snm_pct"] == min(values["snm_q1_pct"], values["snm_q0_pct"])


@pytest.mark.parametrize("instance, variant, weaker, stronger", [
    (SNM_TRUE, "bitcell_strong_true_pullup.sp", "snm_q0_pct", "snm_q1_pct"),
    (SNM_COMP, "bitcell_strong_comp_pullup.sp", "snm_q1_pct", "snm_q0_pct"),
])
def test_smaller_lobe_is_printed(tmp_path, instance, variant, weaker, stronger):
    values, _ = simulate(tmp_path, "hold_snm.sp", extra=[variant], edits=[(instance, instance + "_strong")])
    assert values[stronger] - values[weaker] > 4
    assert values["snm_pct"] == values[weaker]


def test_snm_wrong_stored_state_prints_nothing(tmp_path):
    values, log = simulate(tmp_path, "hold_snm.sp", edits=[(SNM_IC, ".ic v(q)=0 v(qb)={vdda}")])
    assert "snm_pct" not in values
    assert "did not hold Q=1" in log


# ------------------------------------------------------------------------------
# Cell leakage
# ------------------------------------------------------------------------------

LEVELS = ("bl0", "blhalf", "blvdda")


def test_leakage_mirrors_between_states(tmp_path):
    values, _ = simulate(tmp_path, "cell_leakage.sp", process="ff", temp=85)
    for level in LEVELS:
        one, zero = f"q1_{level}_na", f"q0_{level}_na"
        assert values[f"i_vdda_{one}"] == pytest.approx(values[f"i_vdda_{zero}"], rel=0.01)
        assert values[f"i_bl_{one}"] == pytest.approx(values[f"i_blb_{zero}"], rel=0.01, abs=0.001)
        assert values[f"i_blb_{one}"] == pytest.approx(values[f"i_bl_{zero}"], rel=0.01, abs=0.001)
    assert 0.5 < values["i_vdda_q1_bl0_na"] < 5
    assert values["i_bl_q1_bl0_na"] < 0 < values["i_blb_q1_blvdda_na"]


def test_leakage_wrong_stored_state_prints_no_q1_figures(tmp_path):
    values, log = simulate(tmp_path, "cell_leakage.sp", process="ff", temp=85,
                           edits=[(WRITE_IC, ".ic v(xcell.q)=0 v(xcell.qb)={vdda}")])
    assert not [name for name in values if name.startswith("i_") and "_q1_" in name]
    assert all(f"i_vdda_q0_{level}_na" in values for level in LEVELS)
    assert "lost its state" in log
