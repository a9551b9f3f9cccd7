#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bist_sim.py: Icarus testbenches of the self-test logic
# ------------------------------------------------------------------------------
"""Runs model/bist_bench.sv and model/bist_reset.sv around the macro's model.

Usage: python3 scripts/bist_sim.py

Each testbench runs twice, with the synthesised netlist build/sram_bist.v and
with rtl/sram_bist.sv, and the figures printed are the sums of both runs.
Exits 2 when a tool is missing, a compile or run fails, or a figure is missing
or garbled.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parent.parent
RTL = ROOT / "rtl" / "sram_bist.sv"
SYNTH = ROOT / "scripts" / "synth_bist.ys"
NETLIST = ROOT / "build" / "sram_bist.v"
MODEL = ROOT / "model" / "sram16x16.sv"
CONTROL = ROOT / "spice" / "sram_control.sp"

BENCHES = [
    ("bist_bench", ROOT / "model" / "bist_bench.sv", "failures"),
    ("bist_reset", ROOT / "model" / "bist_reset.sv", "unknown_outputs"),
]

# Icarus cannot model some specify paths of the kit cells; those lines alone
# are dropped from the compile output.
KIT_SORRY = re.compile(r"^\S*sg13g2_stdcell\.v:\d+: sorry: ifnone with an edge-sensitive path is not supported\.$")



class Failed(Exception):
    pass


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def parse_figure(text, name):
    """The whole number printed as 'name = N', exactly once."""
    found = []
    for line in text.splitlines():
        stripped = line.strip()
        if not re.match(rf"{name}\b", stripped):
            continue
        match = re.fullmatch(rf"{name}\s*=\s*(\d+)", stripped)
        if not match:
            raise Failed(f"cannot parse '{stripped}'")
        found.append(int(match.group(1)))
    if not found:
        raise Failed(f"no '{name} = N' line")
    if len(found) > 1:
        raise Failed(f"'{name}' is printed {len(found)} times")
    return found[0]


# ------------------------------------------------------------------------------
# Control block registers
# ------------------------------------------------------------------------------

def subcircuit_lines(text, name):
    """Lines of one .subckt, continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    body, inside = [], False
    for line in joined:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        elif inside and words[0].lower() == ".ends":
            return body
        elif inside:
            body.append(words)
    raise Failed(f"no complete subcircuit {name}")


def registered_inputs(netlist):
    """Nets on the D pins of the kit flip-flops in sram_control."""
    inputs = []
    for words in subcircuit_lines(netlist.read_text(errors="replace"), "sram_control"):
        if words[0][0].lower() == "x" and re.fullmatch(r"sg13g2_dfrbpq?_\d+", words[-1]):
            # Q CLK D RESET_B VDD VSS
            if len(words) != 8:
                raise Failed(f"{netlist}: flip-flop {words[0]} has {len(words) - 2} nodes, expected 6")
            inputs.append(words[3])
    return inputs


def model_core_inputs(model):
    """Bits of the model's EN, WE, ADDR and DIN ports, named as SPICE pins."""
    text = model.read_text()
    bits = []
    for port in ("EN", "WE", "ADDR", "DIN"):
        match = re.search(rf"^\s*input\s+logic\s*(\[(\d+):0\])?\s*{port}\s*,", text, re.M)
        if not match:
            raise Failed(f"{model}: no input port {port}")
        if match.group(1):
            bits += [f"{port}{bit}" for bit in range(int(match.group(2)) + 1)]
        else:
            bits.append(port)
    return bits


def check_control(netlist, model):
    """The core registers exactly the model's port bits that the testbench checks."""
    registered = registered_inputs(netlist)
    expected = model_core_inputs(model)
    if sorted(registered) != sorted(expected):
        missing = sorted(set(expected) - set(registered))
        extra = sorted(set(registered) - set(expected))
        raise Failed(f"{netlist}: sram_control registers {len(registered)} inputs, the model's port has "
                     f"{len(expected)} bits (missing {missing or 'none'}, extra {extra or 'none'})")
    return len(registered)


# ------------------------------------------------------------------------------
# Build and simulation
# ------------------------------------------------------------------------------

# A run is bounded by the testbenches' own cycle counts, and the whole command
# by the bench's minutes in signoff.
def run(command, log, cwd=ROOT):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    return result


def ensure_netlist(folder):
    stale = not NETLIST.exists() or any(NETLIST.stat().st_mtime < source.stat().st_mtime
                                        for source in (RTL, SYNTH))
    if not stale:
        return
    result = run(["make", "bist"], folder / "make_bist.log")
    if result.returncode != 0 or not NETLIST.exists():
        raise Failed(f"make bist failed, see {folder / 'make_bist.log'}")


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise Failed("PDK_ROOT is not set, so the kit cells' Verilog cannot be found")
    folder = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    files = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for path in files:
        if not path.exists():
            raise Failed(f"{path} is missing")
    return files


def simulate(bench, source, figure, logic, view, folder):
    compiled = folder / f"{bench}_{view}.vvp"
    command = ["iverilog", "-g2012", "-o", str(compiled), str(source), str(MODEL), str(logic), *map(str, kit_models())]
    result = run(command, folder / f"{bench}_{view}.compile.log")
    messages = [line for line in (result.stdout + result.stderr).splitlines() if not KIT_SORRY.match(line)]
    for line in messages:
        print(f"{bench}, {view}: {line}", file=sys.stderr)
    if result.returncode != 0:
        raise Failed(f"{bench} does not compile with the {view}")

    log = folder / f"{bench}_{view}.log"
    result = run(["vvp", "-n", str(compiled)], log)
    if result.returncode != 0:
        raise Failed(f"{bench} with the {view} ended with code {result.returncode}, see {log}")
    try:
        value = parse_figure(result.stdout, figure)
    except Failed as error:
        raise Failed(f"{bench} with the {view}: {error}, see {log}")
    print(f"{bench}, {view}: {value} {figure.replace('_', ' ')}", file=sys.stderr)
    return value


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bist")
    try:
        folder.mkdir(parents=True, exist_ok=True)
        for tool in ("iverilog", "vvp", "make"):
            if not shutil.which(tool):
                raise Failed(f"{tool} is not installed")

        netlist = Path(os.environ.get("SIGNOFF_NETLIST") or CONTROL)
        if not netlist.exists():
            raise Failed(f"{netlist} is missing")
        count = check_control(netlist, MODEL)
        print(f"sram_control registers the {count} bits of EN, WE, ADDR and DIN", file=sys.stderr)

        ensure_netlist(folder)
        figures = {}
        for bench, source, figure in BENCHES:
            figures[figure] = sum(simulate(bench, source, figure, logic, view, folder)
                                  for logic, view in ((NETLIST, "netlist"), (RTL, "RTL")))
    except Failed as error:
        print(f"bist_sim: error: {error}", file=sys.stderr)
        return 2

    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
