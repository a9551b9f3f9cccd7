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
# Corner supplies
# ------------------------------------------------------------------------------

# The column slice's schematic stands in for the netlist, which the decks read for its latch names.
SS_COLD = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": str(model.ROOT / "spice/sram_column.sp"),
           "SIGNOFF_VDD": "1.08", "SIGNOFF_VDDA": "1.08", "PDK_ROOT": "/opt/pdk"}
TIMING = {"c_bitline_ff": 27.6, "i_cell_ua": 29.6, "t_rwlr_sae_ns": 0.92, "t_wordline_ns": 0.04}


def closing(text):
    """The .param lines after the body, and whether .control is closed before them."""
    lines = text.splitlines()
    assert lines[-1] == ".end"
    last = max(number for number, line in enumerate(lines) if line.strip() == ".endc")
    tail = lines[last + 1:-1]
    return {line.split("=")[0]: line.split("=")[1] for line in tail if line.startswith(".param ")}, tail


def decks():
    sense, _ = model.sense_deck(SS_COLD, TIMING)
    return {"row": model.row_deck(SS_COLD), "sense": sense, "replica": model.replica_deck(SS_COLD),
            "supply": model.supply_deck(SS_COLD), "read": model.bench_deck(SS_COLD, "read", model.read_charge_measures()),
            "power": model.bench_deck(SS_COLD, "power")}


@pytest.mark.parametrize("name", ["row", "sense", "replica", "supply", "read", "power"])
def test_deck_ends_with_the_corner_supplies(name):
    text = decks()[name]
    parameters, tail = closing(text)
    assert parameters == {".param vdd": "1.08", ".param vdda": "1.08"}
    assert tail[-2:] == [".param vdd=1.08", ".param vdda=1.08"]


def test_deck_own_supply_comes_before_the_corner():
    # The read deck sets vdda=1.2 and the power deck vdd=1.2 in their bodies.
    for name, own in (("read", ".param vdda=1.2"), ("power", ".param vdd=1.2")):
        lines = decks()[name].splitlines()
        own_at = max(number for number, line in enumerate(lines) if line.startswith(own))
        corner_at = max(number for number, line in enumerate(lines) if line.startswith(own.split("=")[0] + "=1.08"))
        assert own_at < corner_at


def test_environment_without_vdda_fails(monkeypatch):
    for name, value in {**SS_COLD, "SIGNOFF_DIR": "/run", "SIGNOFF_TEMP": "-40"}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_VDDA")
    with pytest.raises(model.BenchError):
        model.environment()


# ------------------------------------------------------------------------------
# Sense deck
# ------------------------------------------------------------------------------

def test_sense_deck_has_no_source_on_a_bitline():
    text, columns = model.sense_deck(SS_COLD, TIMING)
    bitlines = {f"bl{bit}" for bit in range(model.BITS)} | {f"blb{bit}" for bit in range(model.BITS)}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0].lower() in "vi":
            assert not bitlines & {word.lower() for word in words[1:3]}, line


def test_sense_deck_wordlines_lead_by_split():
    text, columns = model.sense_deck(SS_COLD, TIMING)
    rises = {}
    for line in text.splitlines():
        if line.startswith("vcw"):
            bit = int(line.split()[0][3:])
            rises[bit] = float(line.split()[5].rstrip("n"))
    for bit, split, _ in columns:
        lead = TIMING["c_bitline_ff"] * split * 1e-3 / TIMING["i_cell_ua"]
        assert rises[bit] == pytest.approx(model.SENSE_RWLR + TIMING["t_rwlr_sae_ns"] - TIMING["t_wordline_ns"] - lead,
                                           abs=1e-3)


def sense_log(one_first, zero_first, vdd=1.2, wrong=(), splits=None):
    """A sense deck log with each split's two polarities given in the order asked."""
    _, columns = model.sense_deck({**SS_COLD, "SIGNOFF_VDD": str(vdd), "SIGNOFF_VDDA": str(vdd)}, TIMING)
    lines = ["out_rise = 3.2e-10", "out_fall = 3.1e-10", "sae_start = 8.4e-9"]
    for bit, split, one in columns:
        index = min(bit // 2, len(model.SPLITS_MV) - 1)
        delay = (one_first if one else zero_first) * (1 + index / 10)
        level = vdd if one else 0.0
        if bit in wrong:
            level = vdd - level
        else:
            lines.append(f"sense{bit} = {delay:.4e} targ= 1 trig= 0")
        measured = (splits[bit] if splits else split * (1.02 if one else 0.98)) * 1e-3
        lines += [f"high{bit} = {vdd:.6e}", f"low{bit} = {vdd - measured:.6e}", f"level{bit} = {level}"]
    return "\n".join(lines) + "\n", columns


def test_sense_columns_pair_polarities():
    columns = model.sense_columns()
    assert [bit for bit, _, _ in columns] == list(range(model.BITS))
    for bit, split, one in columns[:2 * len(model.SPLITS_MV)]:
        assert split == model.SPLITS_MV[bit // 2]
        assert one == (bit % 2 == 0)


@pytest.mark.parametrize("one, zero", [(2.0e-10, 2.5e-10), (2.5e-10, 2.0e-10)])
def test_sense_delay_is_slower_polarity(one, zero):
    log, columns = sense_log(one, zero)
    parameters = model.sense_parameters(log, columns, 1.2)
    assert parameters["t_sense0_ns"] == pytest.approx(0.25)
    assert parameters["t_output_rise_ns"] == pytest.approx(0.32)


def test_sense_split_is_smaller_polarity():
    log, columns = sense_log(2e-10, 2e-10)
    parameters = model.sense_parameters(log, columns, 1.2)
    assert parameters["sense_split0_mv"] == pytest.approx(model.SPLITS_MV[0] * 0.98)
    assert parameters["v_offset_mv"] == pytest.approx(model.SPLITS_MV[0] * 0.98 * 0.999)


def test_sense_offset_skips_wrong_splits():
    log, columns = sense_log(2e-10, 2e-10, wrong=(0, 3))
    parameters = model.sense_parameters(log, columns, 1.2)
    assert parameters["v_offset_mv"] == pytest.approx(model.SPLITS_MV[2] * 0.98 * 0.999)
    assert parameters["t_sense0_ns"] == parameters["t_sense2_ns"]


def test_sense_with_no_right_split_fails():
    log, columns = sense_log(2e-10, 2e-10, wrong=tuple(range(0, 2 * len(model.SPLITS_MV), 2)))
    with pytest.raises(model.BenchError):
        model.sense_parameters(log, columns, 1.2)


def test_sense_wrong_above_a_right_split_fails():
    log, columns = sense_log(2e-10, 2e-10, wrong=(7,))
    with pytest.raises(model.BenchError):
        model.sense_parameters(log, columns, 1.2)


def test_sense_points_ordered_by_measured_split():
    splits = {bit: 100.0 + 10 * bit for bit in range(model.BITS)}
    splits[2], splits[3] = 40.0, 45.0
    log, columns = sense_log(2e-10, 3e-10, splits=splits)
    parameters = model.sense_parameters(log, columns, 1.2)
    assert parameters["sense_split0_mv"] == pytest.approx(40.0)
    assert parameters["t_sense0_ns"] == pytest.approx(0.33)
    assert parameters["sense_split1_mv"] == pytest.approx(100.0)
    assert parameters["t_sense1_ns"] == pytest.approx(0.30)


def test_sense_equal_splits_fail():
    splits = {bit: 100.0 for bit in range(model.BITS)}
    log, columns = sense_log(2e-10, 2e-10, splits=splits)
    with pytest.raises(model.BenchError):
        model.sense_parameters(log, columns, 1.2)


def test_sense_missing_measure_fails():
    log, columns = sense_log(2e-10, 2e-10)
    log = "\n".join(line for line in log.splitlines() if not line.startswith("out_fall"))
    with pytest.raises(model.BenchError):
        model.sense_parameters(log, columns, 1.2)


# ------------------------------------------------------------------------------
# Replica load and supplies
# ------------------------------------------------------------------------------

def test_replica_load_known_answer():
    assert model.replica_parameters("vload_from = 1.2\nvload_to = 0.9\n")["c_replica_ff"] == pytest.approx(100 / 3)


def test_sense_timing_from_replica_deck():
    log = "rwlr_sae = 9.2e-10 targ= 1 trig= 0\nwordline = 4.0e-11 targ= 1 trig= 0\n"
    timing = model.sense_timing({"c_bitline_ff": 27.6, "i_cell0_ua": 29.6}, log)
    assert timing == pytest.approx(TIMING)


@pytest.mark.parametrize("log", ["rwlr_sae = 9.2e-10\nwordline = -3.05e-09\n",
                                 "rwlr_sae = -1.0e-10\nwordline = 4.0e-11\n",
                                 "rwlr_sae = 9.2e-09\nwordline = 4.0e-11\n"])
def test_sense_timing_out_of_range_fails(log):
    with pytest.raises(model.BenchError):
        model.sense_timing({"c_bitline_ff": 27.6, "i_cell0_ua": 29.6}, log)


def test_replica_deck_targets_follow_the_pin_edges():
    for line in model.replica_deck(SS_COLD).splitlines():
        if line.startswith(("meas tran rwlr_sae", "meas tran wordline")):
            assert f"td={model.SENSE_RWLR}n rise=1" in line.split("targ")[1]


def test_sense_timing_without_sense_enable_fails():
    with pytest.raises(model.BenchError):
        model.sense_timing({"c_bitline_ff": 27.6, "i_cell0_ua": 29.6}, "wordline = 4.0e-11\n")


def test_replica_load_without_drop_fails():
    with pytest.raises(model.BenchError):
        model.replica_parameters("vload_from = 1.2\nvload_to = 1.195\n")


def supply_logs(idle=-2e-6, leak=-1e-7, write=-3e-12, clock=-0.5e-12, read=-2.5e-12):
    """Logs with the given VDD figures and a quarter of each on VDDA."""
    supply = {"leak": leak, "settle": idle, "idle": idle, "write": write, "clock": clock}
    lines = [f"{name}_vdd = {value:.6e}\n{name}_vdda = {value / 4:.6e}" for name, value in supply.items()]
    return "\n".join(lines) + "\n", f"read_vdd = {read:.6e}\nread_vdda = {read / 4:.6e}\n"


def test_supply_known_answer():
    parameters, early = model.supply_parameters(*supply_logs())
    assert early["i_idle_early_ua"] == pytest.approx(2.5)
    assert parameters["i_leakage_ua"] == pytest.approx(0.125)
    assert parameters["i_idle_ua"] == pytest.approx(2.5)
    # 3.75 pC in 10 ns, less 2.5 uA for 10 ns
    assert parameters["q_write_pc"] == pytest.approx(3.75 - 0.025)
    assert parameters["q_read_pc"] == pytest.approx(3.125 - 0.025)
    assert parameters["q_clock_pc"] == pytest.approx(0.625 - 0.025)


def test_supply_sign_error_fails():
    with pytest.raises(model.BenchError):
        model.supply_parameters(*supply_logs(write=3e-12))


def test_supply_missing_measure_fails():
    supply, read = supply_logs()
    with pytest.raises(model.BenchError):
        model.supply_parameters(supply.replace("idle_vdda", "other"), read)


def test_stopped_clock_runs_between_first_and_stop():
    lines = ["vclk clk_s 0 pulse(0 {vdd} 2.000n 0.1n 0.1n 4.900n 10.000n)"]
    clock = model.stopped_clock(lines, 11.0, 37.5)[0]
    assert clock.startswith("vclk clk_s 0 pwl(0 0 12.000n 0 12.100n {vdd} 17.000n {vdd} 17.100n 0")
    assert clock.endswith("32.000n 0 32.100n {vdd} 37.000n {vdd} 37.100n 0)")


def test_stopped_clock_without_a_clock_fails():
    with pytest.raises(model.BenchError):
        model.stopped_clock(["vclk clk_s 0 0"], 11.0, 37.5)


# ------------------------------------------------------------------------------
# Latch names of the column slice
# ------------------------------------------------------------------------------

def test_latch_node_follows_netlist(tmp_path):
    flat = tmp_path / "cells.spice"
    flat.write_text(".subckt sram_column BL BLB PCHB WRP SAE ISO D DOUT VDDA VDDP VDD VSS\n"
                    "X0 xdout_q setb VSS VSS sg13_lv_nmos w=0.3u l=0.13u\n.ends\n")
    assert model.latch_node({"SIGNOFF_NETLIST": str(flat)}, "xcolumn3", "q") == "xcolumn3.xdout_q"
    assert model.latch_node(SS_COLD, "xcolumn3", "qb") == "xcolumn3.xdout.qb"
