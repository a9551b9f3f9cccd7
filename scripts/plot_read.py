#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_read.py: read waveform plot for the datasheet
# ------------------------------------------------------------------------------
"""Reruns one read bench run of signoff with the read path saved, and plots it.

Usage: python3 scripts/plot_read.py RUN_FOLDER OUTPUT.png

RUN_FOLDER is a run of the read bench left by `signoff run` or `signoff sim`,
such as build/signoff/sram16x16/spec/read/tt_temp_-40.
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

NODES = [("v(clk)", "CLK"), ("v(xdut.rwl0)", "RWL0"), ("v(xdut.bl0)", "BL0"), ("v(xdut.blb0)", "BLB0"),
         ("v(xdut.sae)", "SAE"), ("v(dout0)", "DOUT0")]
WINDOW_NS = (29.0, 34.0)


def rerun(folder, work):
    deck = (folder / "run.sp").read_text()
    if "tran " not in deck or ".save" not in deck:
        raise SystemExit(f"{folder}/run.sp is not a read bench run")
    nodes = " ".join(node for node, _ in NODES)
    deck = re.sub(r"(?m)^\.save .*$", f".save {nodes}", deck)
    deck = re.sub(r"(?m)^rusage traniter$", f"rusage traniter\nwrdata waves.txt {nodes}", deck)
    (work / "run.sp").write_text(deck)
    shutil.copy(folder / "cells.spice", work / "cells.spice")
    init = folder.parents[2] / "spice"
    if not (init / ".spiceinit").is_file():
        raise SystemExit(f"no .spiceinit in {init}")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(init), "PDK": "ihp-sg13g2"}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=environment, capture_output=True, text=True)
    if done.returncode != 0 or not (work / "waves.txt").is_file():
        raise SystemExit("ngspice failed:\n" + done.stdout[-2000:])
    return work / "waves.txt"


def read_waves(path):
    columns = [[] for _ in NODES]
    times = []
    for line in path.read_text().split("\n"):
        words = line.split()
        if len(words) != 2 * len(NODES):
            continue
        times.append(float(words[0]) * 1e9)
        for index in range(len(NODES)):
            columns[index].append(float(words[2 * index + 1]))
    if not times:
        raise SystemExit(f"{path} holds no waveform rows")
    return times, columns


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    folder, output = Path(sys.argv[1]).resolve(), Path(sys.argv[2])
    with tempfile.TemporaryDirectory() as work:
        times, columns = read_waves(rerun(folder, Path(work)))
    figure, axis = plot.subplots(figsize=(6.4, 3.6), dpi=100)
    for (_, label), values in zip(NODES, columns):
        axis.plot(times, values, label=label, linewidth=1.2)
    axis.set_xlim(*WINDOW_NS)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("voltage (V)")
    axis.set_title(f"Read of word 0 (0xFFFF), {folder.name}, schematic")
    axis.grid(alpha=0.3)
    axis.legend(loc="center right", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
