# ------------------------------------------------------------------------------
# test_bench_measures.py: read checks and worst-case picks of the macro decks
# ------------------------------------------------------------------------------

import itertools
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import generate  # noqa: E402


def run_ngspice(tmp_path, lines):
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(["* measure test", *lines, ".end"]) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return done.stdout + done.stderr


def value(text, name):
    found = re.findall(rf"(?m)^{name} = (\S+)", text)
    assert found, f"{name} not printed"
    return float(found[-1])


def word_sources(word):
    """DOUT sources holding a word at 1.2 V, changing to it at 5 ns."""
    lines = ["vvdd vdd 0 1.2"]
    for bit in range(generate.BITS):
        level = 1.2 if (word >> bit) & 1 else 0.0
        lines.append(f"vd{bit} dout{bit} 0 pwl(0 0 5n 0 5.1n {level})")
        lines.append(f"r{bit} dout{bit} 0 1k")
    return lines


def read_bench(expected):
    bench = generate.Bench("probe", "probe", period=10.0, first_edge=0.0)
    bench.preset = {2: expected}
    bench.accesses = [generate.Access(True, False, 2)]
    bench.control = ['echo "errors = $&errors"']
    return bench


def checks_after(bench, stop):
    """The bench's own control block, with a transient of the test's length in place of its own."""
    found, checks = generate.strobes(bench)
    lines = generate.control(bench, found, checks)
    return lines[:2] + [f"tran 0.1n {stop}n"] + lines[4:]


# ------------------------------------------------------------------------------
# Read checks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("stored, read, errors", [(0xA5C3, 0xA5C3, 0), (0xA5C3, 0xA5C2, 1), (0x0000, 0xFFFF, 16),
                                                  (0xFFFF, 0x7FFE, 2)])
def test_wrong_bits_are_counted(tmp_path, stored, read, errors):
    text = run_ngspice(tmp_path, word_sources(read) + checks_after(read_bench(stored), 12))
    assert value(text, "errors") == errors


def test_sample_not_taken_is_an_error(tmp_path):
    # The run stops before the strobe, so every sample fails and none may count as right.
    text = run_ngspice(tmp_path, word_sources(0x1234) + checks_after(read_bench(0x1234), 6))
    assert value(text, "errors") == 16


def test_read_of_a_word_that_holds_nothing_is_refused():
    with pytest.raises(ValueError):
        generate.strobes(generate.Bench("empty", "empty", accesses=[generate.Access(True, False, 20)]))


# ------------------------------------------------------------------------------
# Worst of several measures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("times", list(itertools.permutations([2.0, 7.5, 4.0])))
def test_worst_is_the_latest_in_any_order(tmp_path, times):
    lines = []
    for index, time in enumerate(times):
        lines.append(f"v{index} n{index} 0 pwl(0 0 {time}n 0 {time + 0.1}n 1)")
        lines.append(f"r{index} n{index} 0 1k")
    control = [".control", "tran 0.05n 10n"]
    names = []
    for index in range(len(times)):
        control.append(f"meas tran t{index} when v(n{index})=0.5 rise=1")
        names.append(f"t{index}")
    control += generate.worst_of(names, "worst") + ["let worst_ns = 1e9*worst", 'echo "worst_ns = $&worst_ns"', ".endc"]
    text = run_ngspice(tmp_path, lines + control)
    assert value(text, "worst_ns") == pytest.approx(max(times) + 0.05, abs=0.01)


# ------------------------------------------------------------------------------
# Periphery supply in a read
# ------------------------------------------------------------------------------

def vddp_sources(bench, dips):
    """VDDP inside an xdut ramps up during the wake, then dips once in each read cycle.

    dips holds (ns after the cycle's rising edge, level) for each read in turn.
    """
    points = [(0.0, 0.0), (6.0, 0.5), (8.0, 1.2)]
    for (index, _, _), (offset, level) in zip(generate.reads(bench), dips):
        time = bench.edge(index) + offset
        points += [(time - 0.2, 1.2), (time, level), (time + 0.2, 1.2)]
    wave = " ".join(f"{time:.3f}n {level}" for time, level in points)
    return ["vvdd vdd 0 1.2", ".subckt probe", f"vp vddp 0 pwl({wave})", "rp vddp 0 1k", ".ends probe", "xdut probe"]


@pytest.mark.parametrize("dips, lowest", [([(3.0, 1.10), (3.0, 1.05), (6.0, 1.12)], 1.05),
                                          ([(3.0, 1.10), (3.0, 1.11), (6.0, 1.02)], 1.02),
                                          ([(6.0, 1.00), (3.0, 1.11), (3.0, 1.08)], 1.00)])
def test_vddp_ratio_is_the_lowest_dip_of_any_read(tmp_path, dips, lowest):
    # The wake ramp lies before the first read's edge and must not count.
    bench = generate.read_bench()
    control = [".control", f"tran 0.05n {bench.end():.3f}n", "meas tran vsupply find v(vdd) at=1n",
               *generate.periphery_low(bench), ".endc"]
    text = run_ngspice(tmp_path, vddp_sources(bench, dips) + control)
    assert value(text, "vddp_min_ratio") == pytest.approx(lowest / 1.2, abs=0.002)


# ------------------------------------------------------------------------------
# Generated files
# ------------------------------------------------------------------------------

def test_committed_decks_match_their_generator():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "generate.py"), "--check"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_committed_netlists_match_their_generator():
    done = subprocess.run([sys.executable, str(ROOT / "spice" / "generate.py"), "--check"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_a_hand_edit_of_a_generated_deck_is_found(tmp_path):
    copy = tmp_path / "benches"
    copy.mkdir()
    (copy / "generate.py").write_text((ROOT / "benches" / "generate.py").read_text())
    subprocess.run([sys.executable, str(copy / "generate.py")], check=True)
    deck = copy / "read.sp"
    deck.write_text(deck.read_text().replace("sg13g2_buf_1", "sg13g2_buf_2", 1))
    done = subprocess.run([sys.executable, str(copy / "generate.py"), "--check"], capture_output=True, text=True)
    assert done.returncode == 1 and "read.sp" in done.stderr


# ------------------------------------------------------------------------------
# Wake-up time
# ------------------------------------------------------------------------------

def edge_of(bench):
    return bench.edge(int(round((bench.release + 10.5 - bench.first_edge) / bench.period)))


def wake_sources(bench, late_bit, late_time):
    """PD falls at the bench's release and CLK rises at the first access edge; one bit settles at late_time."""
    release = bench.release
    edge = bench.edge(int(round((release + 10.5 - bench.first_edge) / bench.period)))
    word = bench.preset[0]
    lines = ["vvdd vdd 0 1.2", f"vpd pd 0 pwl(0 1.2 {release}n 1.2 {release + 0.1}n 0)",
             f"vclk clk 0 pwl(0 0 {edge - 0.05}n 0 {edge + 0.05}n 1.2)", "rpd pd 0 1k", "rclk clk 0 1k"]
    for bit in range(generate.BITS):
        high = (word >> bit) & 1
        final = 1.2 if high else 0.0
        start = final if bit != late_bit else 1.2 - final
        lines.append(f"vd{bit} dout{bit} 0 pwl(0 {start} {late_time}n {start} {late_time + 0.1}n {final})")
        lines.append(f"r{bit} dout{bit} 0 1k")
    return lines, edge


@pytest.mark.parametrize("late_bit", [0, 1])
def test_wake_time_is_the_last_bit_to_settle(tmp_path, late_bit):
    bench = generate.wakeup_bench()
    lines, edge = wake_sources(bench, late_bit, edge_of(bench) + 3.0)
    control = [".control", "tran 0.05n 60n", "meas tran vsupply find v(vdd) at=1n", "let threshold = vsupply/2",
               *bench.measures, 'echo "t_wake_ns = $&t_wake"', ".endc"]
    text = run_ngspice(tmp_path, lines + control)
    assert value(text, "t_wake_ns") == pytest.approx(edge_of(bench) + 3.09 - bench.release - 0.05, abs=0.03)


def test_wake_time_is_never_before_the_edge(tmp_path):
    bench = generate.wakeup_bench()
    lines, edge = wake_sources(bench, 0, bench.release + 1.5)
    control = [".control", "tran 0.05n 60n", "meas tran vsupply find v(vdd) at=1n", "let threshold = vsupply/2",
               *bench.measures, 'echo "t_wake_ns = $&t_wake"', ".endc"]
    text = run_ngspice(tmp_path, lines + control)
    assert value(text, "t_wake_ns") == pytest.approx(edge - bench.release - 0.05, abs=0.03)


def test_wake_time_ignores_later_reads(tmp_path):
    bench = generate.wakeup_bench()
    settle = edge_of(bench) + 3.0
    lines, edge = wake_sources(bench, 0, settle)
    # The next read takes bit 0 away and a later one brings it back.
    lines = [line for line in lines if not line.startswith("vd0 ")]
    high = bench.preset[0] & 1
    final, other = (1.2, 0.0) if high else (0.0, 1.2)
    later = edge + 12.0
    lines.append(f"vd0 dout0 0 pwl(0 {other} {settle}n {other} {settle + 0.1}n {final} {later}n {final} "
                 f"{later + 0.1}n {other} {later + 1}n {other} {later + 1.1}n {final})")
    control = [".control", "tran 0.05n 60n", "meas tran vsupply find v(vdd) at=1n", "let threshold = vsupply/2",
               *bench.measures, 'echo "t_wake_ns = $&t_wake"', ".endc"]
    text = run_ngspice(tmp_path, lines + control)
    assert value(text, "t_wake_ns") == pytest.approx(settle + 0.09 - bench.release - 0.05, abs=0.03)


# ------------------------------------------------------------------------------
# Storage nodes after a wake
# ------------------------------------------------------------------------------

def cell_bench(preset):
    bench = generate.Bench("cells", "cells", period=10.0, first_edge=0.0, stop=12.0)
    bench.preset = preset
    bench.strobe = False
    bench.probe_cells = True
    bench.control = ['echo "errors = $&errors"']
    return bench


def cell_sources(bench, flipped=(), missing=()):
    """A source on every storage node at the level the bench expects, but for the flipped and missing cells."""
    lines = ["vvdd vdd 0 1.2"]
    for word, value in generate.stored(bench).items():
        for bit in range(generate.BITS):
            if (word, bit) in missing:
                continue
            high = (value >> bit) & 1
            if (word, bit) in flipped:
                high = 1 - high
            node = generate.storage_node(word, bit)
            lines += [f"vq{word}_{bit} {node} 0 {1.2 if high else 0.0}", f"rq{word}_{bit} {node} 0 1k"]
    return lines


def cell_control(bench):
    probed, held = generate.cell_checks(bench)
    lines = generate.control(bench, probed, held)
    return lines[:2] + ["tran 0.1n 12n"] + lines[4:]


@pytest.mark.parametrize("flipped", [(), ((0, 0),), ((15, 15), (7, 3)), ((3, 9), (12, 0), (9, 15))])
def test_every_flipped_cell_is_counted(tmp_path, flipped):
    bench = cell_bench({3: 0x5A3C, 12: 0xA5C3})
    text = run_ngspice(tmp_path, cell_sources(bench, flipped) + cell_control(bench))
    assert value(text, "errors") == len(flipped)
    assert value(text, "cells_checked") == 256


def test_a_cell_written_in_the_run_is_expected_at_its_new_value(tmp_path):
    bench = cell_bench({5: 0x0000})
    bench.accesses = [generate.Access(True, True, 5, 0xFFFF)]
    before = generate.stored(bench)[5]
    lines = cell_sources(bench, flipped=[(5, bit) for bit in range(generate.BITS)])
    text = run_ngspice(tmp_path, lines + cell_control(bench))
    assert before == 0x0000 and value(text, "errors") == 0


def test_cells_not_sampled_are_errors(tmp_path):
    # The run stops before the sampling time, so no cell may count as right.
    bench = cell_bench({})
    lines = cell_control(bench)
    lines = [line.replace("tran 0.1n 12n", "tran 0.1n 6n") for line in lines]
    text = run_ngspice(tmp_path, cell_sources(bench) + lines)
    assert value(text, "errors") == 256


# ------------------------------------------------------------------------------
# Power-down inside a write
# ------------------------------------------------------------------------------

def cut_write_bench():
    bench = generate.Bench("cut", "cut", period=10.0, first_edge=0.0)
    bench.preset = {5: 0x5A3C, 6: 0x5A3C}
    bench.accesses = [generate.Access(True, True, 5, 0xA5C3)]
    bench.accesses += [generate.Access(True, False, word) for word in (4, 5, 6)]
    return bench


def readback_sources(bench, values):
    """DOUT takes each read's value 1 ns after its edge."""
    lines = ["vvdd vdd 0 1.2"]
    found = generate.reads(bench)
    for bit in range(generate.BITS):
        points, last = ["0 0"], 0.0
        for (index, _, _), value in zip(found, values):
            time = bench.edge(index) + 1.0
            level = 1.2 if (value >> bit) & 1 else 0.0
            points.append(f"{time}n {last} {time + 0.1}n {level}")
            last = level
        lines += [f"vd{bit} dout{bit} 0 pwl({' '.join(points)})", f"r{bit} dout{bit} 0 1k"]
    return lines


def split_run(tmp_path, values):
    bench = cut_write_bench()
    found, counts = generate.split_counts(bench, 5)
    control = [".control", f"tran 0.05n {bench.end()}n", "meas tran vsupply find v(vdd) at=1n", "let threshold = vsupply/2",
               *found, *counts, ".endc"]
    return run_ngspice(tmp_path, readback_sources(bench, values) + control)


@pytest.mark.parametrize("written, flipped, errors, new_mask", [(0xA5C3, 0, 0, 0xFFFF), (0x5A3C, 0, 16, 0x0000),
                                                                 (0xA53C, 1, 8, 0xFF00), (0x5AC3, 3, 8, 0x00FF)])
def test_written_and_other_words_are_counted_apart(tmp_path, written, flipped, errors, new_mask):
    other = generate.stored(cut_write_bench())[4] ^ ((1 << flipped) - 1)
    text = split_run(tmp_path, [other, written, 0x5A3C])
    assert value(text, "written_errors") == errors
    assert value(text, "other_errors") == bin((1 << flipped) - 1).count("1")
    assert value(text, "written_new_mask") == new_mask


def test_word_read_twice_is_refused():
    bench = cut_write_bench()
    bench.accesses.append(generate.Access(True, False, 5))
    with pytest.raises(ValueError):
        generate.split_counts(bench, 5)


def test_power_down_write_deck_reads_every_word_after_a_clean_wake():
    bench = generate.pd_write_bench()
    release = bench.pd[-1][0]
    write = bench.accesses[0]
    assert write.write and write.data ^ generate.stored(bench)[write.address] == 0xFFFF
    # EN low from the write to t_PDCLK after PD falls, for any rise up to a cycle after the write
    for index, access in enumerate(bench.accesses[1:], start=1):
        if bench.edge(index) < release + generate.T_PDCLK:
            assert not access.enable
    assert release - (bench.edge(0) + bench.period) >= generate.PD_HOLD
    assert sorted(address for _, address, _ in generate.reads(bench)) == list(range(generate.WORDS))
    assert generate.instant("12+pd_delay", 0.1) == "{(12+pd_delay+0.1)*1e-9}"
