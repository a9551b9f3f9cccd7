# ------------------------------------------------------------------------------
# test_flow.py: tests of the self-test logic's flow script
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import run  # noqa: E402

TYPICAL = (CASES / "header_tt.spice").read_text()


def sections(text):
    return [line.split()[2] for line in text.splitlines() if line.startswith(".lib")]


# ------------------------------------------------------------------------------
# Corner headers
# ------------------------------------------------------------------------------

def test_slow_header_takes_every_slow_section():
    text = run.corner_header(TYPICAL, "slow", -40)
    assert sections(text) == ["mos_ss", "mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss"]
    assert re.search(r"(?m)^\.temp -40$", text)
    assert re.search(r"(?m)^\.param vdd=1\.08$", text)
    assert re.search(r"(?m)^\.param vdda=1\.08$", text)


def test_fast_header_takes_every_fast_section():
    text = run.corner_header(TYPICAL, "fast", 85)
    assert sections(text) == ["mos_ff", "mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff"]
    assert re.search(r"(?m)^\.temp 85$", text)
    assert re.search(r"(?m)^\.param vdd=1\.32$", text)


def test_header_with_an_unknown_section_is_refused():
    with pytest.raises(run.FlowError, match="no slow name"):
        run.corner_header(TYPICAL.replace("mos_tt\n", "mos_tt_mismatch\n", 1), "slow", -40)


def test_header_without_a_section_is_refused():
    text = "\n".join(line for line in TYPICAL.splitlines() if "cornerHBT" not in line)
    with pytest.raises(run.FlowError, match="hbt_typ"):
        run.corner_header(text, "fast", 85)


def test_header_without_temperature_is_refused():
    text = "\n".join(line for line in TYPICAL.splitlines() if not line.startswith(".temp"))
    with pytest.raises(run.FlowError, match="temp"):
        run.corner_header(text, "slow", 85)


# ------------------------------------------------------------------------------
# Port delays
# ------------------------------------------------------------------------------

def test_port_delays_follow_insertion_and_register_times(tmp_path):
    timing = {"slow": {"insertion_min": 0.32, "insertion_max": 0.33, "setup": 0.12, "hold": -0.07},
              "fast": {"insertion_min": 0.14, "insertion_max": 0.16, "setup": 0.05, "hold": -0.03}}
    path = tmp_path / "port_delays.tcl"
    run.write_port_delays(timing, path)
    text = path.read_text()
    assert "slow {output_min -0.2600 output_max -0.2000}" in text
    assert "fast {output_min -0.1300 output_max -0.0900}" in text


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def test_clean_route_counts_no_violation():
    assert run.drc_violations("", (CASES / "route_clean.log").read_text()) == 0


def test_route_with_violations_counts_each():
    report = (CASES / "route_two.rpt").read_text()
    assert run.drc_violations(report, (CASES / "route_two.log").read_text()) == 2


def test_report_that_disagrees_with_the_log_fails():
    with pytest.raises(run.FlowError, match="disagree"):
        run.drc_violations("", (CASES / "route_two.log").read_text())


def test_unfinished_route_fails():
    log = (CASES / "route_clean.log").read_text().replace("Complete detail routing", "Start detail routing")
    with pytest.raises(run.FlowError, match="completed"):
        run.drc_violations("", log)


def test_missing_or_repeated_figure_fails():
    with pytest.raises(run.FlowError, match="found 0"):
        run.number(r"^figure setup_slack_ns = (\S+)$", "figure hold_slack_ns = 0.1", "log")
    with pytest.raises(run.FlowError, match="found 2"):
        run.number(r"^figure x = (\S+)$", "figure x = 1\nfigure x = 2", "log")
    with pytest.raises(run.FlowError, match="not a number"):
        run.number(r"^figure x = (\S+)$", "figure x = nan", "log")
