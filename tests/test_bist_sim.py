# ------------------------------------------------------------------------------
# test_bist_sim.py: tests of the self-test logic's testbench runner
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "bist_sim.py"

specification = importlib.util.spec_from_file_location("bist_sim", SCRIPT)
bist_sim = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bist_sim)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

BENCH_LOG = """\
FAIL 659.80 ns: TEST at 0.0 ns after the rising edge: operation 49 is WE 0 word 0
failures = 3
model/bist_bench.sv:420: $finish called at 16789800 (1ps)
"""


def test_known_answer():
    assert bist_sim.parse_figure(BENCH_LOG, "failures") == 3
    assert bist_sim.parse_figure("unknown_outputs = 0\n", "unknown_outputs") == 0


def test_missing_figure():
    with pytest.raises(bist_sim.Failed, match="no 'unknown_outputs = N' line"):
        bist_sim.parse_figure(BENCH_LOG, "unknown_outputs")


@pytest.mark.parametrize("line", [
    "failures = ",
    "failures = x",
    "failures = -1",
    "failures = 2.5",
    "failures = 4 of 80",
])
def test_garbled_figure(line):
    with pytest.raises(bist_sim.Failed, match="cannot parse"):
        bist_sim.parse_figure(f"{line}\n", "failures")


def test_figure_printed_twice():
    with pytest.raises(bist_sim.Failed, match="printed 2 times"):
        bist_sim.parse_figure("failures = 0\nfailures = 1\n", "failures")


# ------------------------------------------------------------------------------
# Control block registers
# ------------------------------------------------------------------------------

def test_control_registers_model_port():
    assert bist_sim.check_control(ROOT / "spice" / "sram_control.sp", ROOT / "model" / "sram16x16.sv") == 22


def test_control_register_missing(tmp_path):
    text = (ROOT / "spice" / "sram_control.sp").read_text()
    netlist = tmp_path / "sram_control.sp"
    netlist.write_text("\n".join(line for line in text.splitlines() if not line.startswith("xra2 ")))
    with pytest.raises(bist_sim.Failed, match=r"missing \['ADDR2'\]"):
        bist_sim.check_control(netlist, ROOT / "model" / "sram16x16.sv")
