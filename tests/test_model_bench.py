# ------------------------------------------------------------------------------
# test_model_bench.py: measurement code of the model bench
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model  # noqa: E402


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def test_model_figures_known_answer():
    text = "model t_access_ns = 2.397000\nmodel split_mv = 754.5\nother = 3\n"
    assert model.figures(text, prefix="model") == {"t_access_ns": 2.397, "split_mv": 754.5}


def test_model_figure_garbled_fails():
    with pytest.raises(model.BenchError):
        model.figures("model t_access_ns = 2.3.9\n", prefix="model")


def test_model_figure_twice_fails():
    with pytest.raises(model.BenchError):
        model.figures("model read_errors = 0\nmodel read_errors = 0\n", prefix="model")


def test_model_figure_nan_fails():
    with pytest.raises(model.BenchError):
        model.figures("model t_access_ns = nan\n", prefix="model")


def test_missing_figure_fails():
    with pytest.raises(model.BenchError):
        model.require({"t_access_ns": 2.0}, ["t_access_ns", "read_errors"], "the model read")


# ------------------------------------------------------------------------------
# ngspice measures
# ------------------------------------------------------------------------------

def test_measures_known_answer():
    log = "cw0                 =  1.236699e-09 targ=  2.336681e-08 trig=  2.21316e-08\nvtrip = 3.49e-01\n"
    assert model.measured(log, {"cw0", "vtrip"}) == {"cw0": 1.236699e-09, "vtrip": 0.349}


def test_failed_measure_fails():
    log = " meas tran cw0 trig v(clk) val=0.6 td=11.5n rise=1 targ v(rwl0) val=0.6 rise=1 failed!\n"
    with pytest.raises(model.BenchError):
        model.measured(log, {"cw0"})


# ------------------------------------------------------------------------------
# Worst values and the error
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[0.21, 0.34], [0.34, 0.21]])
def test_worst_in_both_orders(values):
    assert model.worst(values) == 0.34


def test_worst_of_nothing_fails():
    with pytest.raises(model.BenchError):
        model.worst([])


def test_error_known_answer():
    assert model.error_pct(2.39, 2.50) == pytest.approx(4.4)
    assert model.error_pct(2.61, 2.50) == pytest.approx(4.4)


def test_error_of_no_access_fails():
    with pytest.raises(model.BenchError):
        model.error_pct(2.39, 0.0)


# ------------------------------------------------------------------------------
# Sense amplifier table
# ------------------------------------------------------------------------------

def sense_log(one_first, zero_first, vdd=1.2, wrong=()):
    """A sense deck log with each split's two polarities given in the order asked."""
    _, columns = model.sense_deck({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": str(vdd)})
    lines = ["vload_from = 1.2", "vload_to = 0.9", "out_rise = 3.2e-10", "out_fall = 3.1e-10", "sae_at = 8.4e-9"]
    count = len(model.SPLITS_MV)
    for bit, _, one in columns[:2 * count]:
        index = bit if one else bit - count
        delay = (one_first if one else zero_first) * (1 + index / 10)
        level = vdd if one else 0.0
        if bit in wrong:
            level = vdd - level
        lines += [f"sense{bit} = {delay:.4e} targ= 1 trig= 0", f"level{bit} = {level}"]
    return "\n".join(lines) + "\n", columns


@pytest.mark.parametrize("one, zero", [(2.0e-10, 2.5e-10), (2.5e-10, 2.0e-10)])
def test_sense_delay_is_slower_polarity(one, zero):
    log, columns = sense_log(one, zero)
    parameters = model.sense_parameters(log, columns, 1.2)
    assert parameters["t_sense0_ns"] == pytest.approx(0.25)
    assert parameters["c_replica_ff"] == pytest.approx(1e15 * model.INJECTED_UA * 1e-15 / 0.3)
    assert parameters["v_offset_mv"] == pytest.approx(model.SPLITS_MV[0] * 0.999)


def test_sense_offset_skips_wrong_splits():
    log, columns = sense_log(2e-10, 2e-10, wrong=(0, len(model.SPLITS_MV) + 1))
    parameters = model.sense_parameters(log, columns, 1.2)
    assert parameters["v_offset_mv"] == pytest.approx(model.SPLITS_MV[2] * 0.999)


def test_sense_with_no_right_split_fails():
    log, columns = sense_log(2e-10, 2e-10, wrong=tuple(range(len(model.SPLITS_MV))))
    with pytest.raises(model.BenchError):
        model.sense_parameters(log, columns, 1.2)


def test_sense_missing_measure_fails():
    log, columns = sense_log(2e-10, 2e-10)
    log = "\n".join(line for line in log.splitlines() if not line.startswith("out_fall"))
    with pytest.raises(model.BenchError):
        model.sense_parameters(log, columns, 1.2)
