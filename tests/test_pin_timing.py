# ------------------------------------------------------------------------------
# test_pin_timing.py: log parsing and bisection of the pin timing script
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "pin_timing.py"

specification = importlib.util.spec_from_file_location("pin_timing", SCRIPT)
pin_timing = importlib.util.module_from_spec(specification)
specification.loader.exec_module(pin_timing)


# ------------------------------------------------------------------------------
# Log parsing
# ------------------------------------------------------------------------------

LOG = """\
No. of Data Rows : 684
vddp_ready          =  1.079951e+00
t_clock_pin_0       =  8.170912e-09
t_q_din0_0          =  8.903120e-09
q_din0_2            =  -4.836630e-04 at=  4.879422e-08
Note: Simulation executed from .control section
"""

NAMES = ["vddp_ready", "t_clock_pin_0", "t_q_din0_0", "q_din0_2"]


def test_known_values_are_read():
    values = pin_timing.measures(LOG, NAMES, "log")
    assert values["t_clock_pin_0"] == pytest.approx(8.170912e-09)
    assert values["q_din0_2"] == pytest.approx(-4.83663e-04)


@pytest.mark.parametrize("line", ["t_q_din0_0          =  8.9O3120e-09",
                                  "t_q_din0_0          =  8.903120e-09 targ=  1.0e-09",
                                  "t_q_din0_0          =  nan"])
def test_garbled_value_fails(line):
    with pytest.raises(pin_timing.PinTimingError, match="unparsed"):
        pin_timing.measures(LOG.replace("t_q_din0_0          =  8.903120e-09", line), NAMES, "log")


def test_missing_or_repeated_measure_fails():
    with pytest.raises(pin_timing.PinTimingError, match="found 0"):
        pin_timing.measures(LOG, NAMES + ["t_clock_3"], "log")
    with pytest.raises(pin_timing.PinTimingError, match="found 2"):
        pin_timing.measures(LOG + "vddp_ready = 1.08\n", NAMES, "log")


@pytest.mark.parametrize("line", ["meas tran t_q_din0_0 failed!", "Error: measure  t_q_din0_0  :  out of interval",
                                  "doAnalyses: TRAN:  Timestep too small; initial timepoint"])
def test_reported_failure_fails(line):
    with pytest.raises(pin_timing.PinTimingError, match="ngspice reported"):
        pin_timing.measures(LOG + line + "\n", NAMES, "log")


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

def bisect(check, boundary):
    """Result of a search against a register that passes on one side of boundary."""
    search = pin_timing.Search(pin_timing.Test("DIN0", check, "rise"), pin_timing.BRACKET)

    def passes(offset):
        return offset <= boundary if check == "setup" else offset >= boundary

    search.check_end(search.passing_end, search.passing_end, passes(search.passing_end), True)
    for _ in range(pin_timing.STEPS):
        target = search.middle()
        search.take(target, target, passes(target))
    if not search.failed:
        search.check_end(pin_timing.BRACKET[1] if check == "setup" else pin_timing.BRACKET[0], 0.0, False, False)
    return search.result()


@pytest.mark.parametrize("check, boundary, expected", [("setup", -0.1234, 0.1234), ("setup", 0.3021, -0.3021),
                                                       ("hold", 0.0817, 0.0817), ("hold", -0.2468, -0.2468)])
def test_known_answer(check, boundary, expected):
    step = (pin_timing.BRACKET[1] - pin_timing.BRACKET[0]) / 2 ** pin_timing.STEPS
    result = bisect(check, boundary)
    assert expected <= result <= expected + step


def test_bracket_that_does_not_hold_fails():
    with pytest.raises(pin_timing.PinTimingError, match="does not hold"):
        bisect("setup", -1.5)
    with pytest.raises(pin_timing.PinTimingError, match="does not hold"):
        bisect("hold", 1.5)


def test_failing_end_that_passes_fails():
    search = pin_timing.Search(pin_timing.Test("WE", "hold", "fall"), pin_timing.BRACKET)
    with pytest.raises(pin_timing.PinTimingError, match="does not hold"):
        search.check_end(search.failing_end, search.failing_end, True, False)


def test_search_that_never_failed_has_no_result():
    search = pin_timing.Search(pin_timing.Test("EN", "setup", "fall"), pin_timing.BRACKET)
    search.check_end(search.passing_end, search.passing_end, True, True)
    for _ in range(pin_timing.STEPS):
        target = search.middle()
        search.take(target, target, True)
    with pytest.raises(pin_timing.PinTimingError, match="no failing run"):
        search.result()


def test_target_outside_the_bracket_fails():
    search = pin_timing.Search(pin_timing.Test("ADDR0", "setup", "rise"), pin_timing.BRACKET)
    with pytest.raises(pin_timing.PinTimingError, match="outside"):
        search.take(1.5, 1.5, False)


# ------------------------------------------------------------------------------
# Criteria
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pin, check, edge, switches", [("DIN0", "setup", "rise", True),
                                                        ("DIN0", "hold", "fall", False),
                                                        ("EN", "setup", "fall", False),
                                                        ("EN", "hold", "fall", True),
                                                        ("EN", "hold", "rise", False)])
def test_criterion_follows_the_register(pin, check, edge, switches):
    assert pin_timing.Test(pin, check, edge).switches == switches


def test_sequence_alternates_the_data_level():
    levels = [pin_timing.Test("WE", check, edge).old for check, edge in pin_timing.SEQUENCE]
    assert levels == [0, 1, 0, 1]


# ------------------------------------------------------------------------------
# Wires between leaves
# ------------------------------------------------------------------------------

def test_wires_follow_the_top_netlist():
    top = (ROOT / "spice" / "sram16x16.sp").read_text().splitlines()
    for line in pin_timing.leaf_wires().splitlines():
        name, node, _, _, value = line.split()
        drawn = next(text for text in top if text.split()[:1] == [name])
        assert drawn.split()[1].lower() == node and value in drawn.split()
