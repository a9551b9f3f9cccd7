# ------------------------------------------------------------------------------
# test_sa_offset.py: offset bench on nominal and skewed inputs
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import tomllib
from pathlib import Path

from test_bitcell_benches import kit

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/sa_offset.sp"
OFFSET = re.compile(r"^offset_mv\s*=\s*(\S+)", re.M)
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|no such vector|"
                   r"Unable to open|simulation\(s\) aborted", re.M)

# BL reaches the amplifier 200 mV above its buffer, far outside the search range
BL_DRIVER = "xbbl  blsrc  tie   hi   0 sg13g2_buf_1"
BL_SKEWED = "xbbl  skewed tie   hi   0 sg13g2_buf_1\nvskew  blsrc  skewed 0.2"


# ------------------------------------------------------------------------------
# Bench copy at tt
# ------------------------------------------------------------------------------


def run_bench(folder, edits=()):
    models = kit() / "libs.tech/ngspice/models"
    cells = kit() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    options = tomllib.loads((ROOT / "signoff/sram16x16.toml").read_text())["spice"]["options"]

    title, body = BENCH.read_text().split("\n", 1)
    body = re.sub(r"(?m)^\.include\s+(\S+)",
                  lambda match: f".include {(BENCH.parent / match[1]).resolve()}", body)
    for old, new in edits:
        assert old in body, f"edit target not in the bench: {old}"
        body = body.replace(old, new)
    header = [f".lib {models / 'cornerMOSlv.lib'} mos_tt",
              f".lib {models / 'cornerRES.lib'} res_typ",
              f".lib {models / 'cornerCAP.lib'} cap_typ",
              f".include {cells}",
              f".option {options}",
              ".temp 25",
              ".param vdd=1.2 vdda=1.2"]
    (folder / "sa_offset.sp").write_text("\n".join([title, *header, body]))

    # the kit's OSDI models, paths written out, on one thread
    init = ["set num_threads=1", "set ng_nomodcheck"]
    for line in (kit() / "libs.tech/ngspice/.spiceinit").read_text().splitlines():
        if line.startswith("osdi"):
            init.append(line.replace("$PDK_ROOT", os.environ["PDK_ROOT"]).replace("$PDK", "ihp-sg13g2"))
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    done = subprocess.run(["ngspice", "-b", "sa_offset.sp"], cwd=folder,
                          capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert not ERROR.search(log), ERROR.search(log)[0]
    assert log.count("Doing analysis at TEMP") == 10, "the search did not run its 10 steps"
    return log


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def test_nominal_offset_inside_range(tmp_path):
    log = run_bench(tmp_path)
    found = OFFSET.findall(log)
    assert len(found) == 1, log[-2000:]
    assert -128 < float(found[0]) < 128


def test_skewed_input_prints_no_offset(tmp_path):
    log = run_bench(tmp_path, edits=[(BL_DRIVER, BL_SKEWED)])
    assert not OFFSET.search(log), OFFSET.search(log)[0]
    assert "end of the +-128 mV search range" in log
