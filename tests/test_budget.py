# ------------------------------------------------------------------------------
# test_budget.py: budget table from signoff run folders
# ------------------------------------------------------------------------------

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "budget.py"


def make_run(folder, seconds, log="Transient iterations = 100\n"):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text(log)
    os.utime(folder / "run.sp", (1000.0, 1000.0))
    os.utime(folder / "run.log", (1000.0 + seconds, 1000.0 + seconds))


def make_report(output, checks=None):
    """report.json as `signoff run` leaves it, with only the checks' status and seconds."""
    output.mkdir(parents=True, exist_ok=True)
    (output / "report.json").write_text(json.dumps({"checks": checks or {}}))


def budget(*outputs, report=True):
    """The script on the folders; each existing folder gets a report without drawn checks unless it has one."""
    for output in outputs:
        if report and output.is_dir() and not (output / "report.json").exists():
            make_report(output)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, outputs)], capture_output=True, text=True)


def row(text, bench):
    return next(line for line in text.splitlines() if f"| {bench} |" in line).split("|")[1:-1]


def test_runs_minutes_and_iterations_add_up(tmp_path):
    out = tmp_path / "macro"
    make_run(out / "spec" / "read" / "tt", 120, "Transient iterations = 4000\n")
    make_run(out / "spec" / "read" / "ss_cold", 240, "Transient iterations = 5000\n")
    make_run(out / "spec" / "march" / "tt", 1800, "Transient iterations = 70000\n")
    done = budget(out)
    assert done.returncode == 0, done.stderr
    read = [cell.strip() for cell in row(done.stdout, "read")]
    assert read == ["macro", "read", "2", "9,000", "6.0", "4.0"]
    march = [cell.strip() for cell in row(done.stdout, "march")]
    assert march[2:] == ["1", "70,000", "30.0", "30.0"]
    total = [cell.strip() for cell in row(done.stdout, "all")]
    assert total[2] == "3" and total[4] == "36.0"


@pytest.mark.parametrize("order", [(60, 600), (600, 60)])
def test_longest_run_in_either_order(tmp_path, order):
    out = tmp_path / "macro"
    make_run(out / "spec" / "wakeup" / "a", order[0])
    make_run(out / "spec" / "wakeup" / "b", order[1])
    cells = [cell.strip() for cell in row(budget(out).stdout, "wakeup")]
    assert cells[5] == "10.0"


def test_a_deck_without_iterations_says_so(tmp_path):
    out = tmp_path / "cells"
    make_run(out / "spec" / "hold_snm" / "tt", 3, "hold_snm = 30\n")
    cells = [cell.strip() for cell in row(budget(out).stdout, "hold_snm")]
    assert cells[3] == "not printed"


def test_a_missing_log_fails(tmp_path):
    out = tmp_path / "macro"
    make_run(out / "spec" / "read" / "tt", 10)
    (out / "spec" / "read" / "tt" / "run.log").unlink()
    assert budget(out).returncode == 2


def test_a_garbled_iteration_count_fails(tmp_path):
    out = tmp_path / "macro"
    make_run(out / "spec" / "read" / "tt", 10, "Transient iterations = many\n")
    assert budget(out).returncode == 2


def test_a_folder_with_no_runs_fails(tmp_path):
    (tmp_path / "empty" / "spec").mkdir(parents=True)
    assert budget(tmp_path / "empty").returncode == 2
    assert budget(tmp_path / "nothing").returncode == 2


def make_command(folder, seconds, logs):
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("python3 benches/model.py\n")
    (folder / "command.log").write_text("t_access_model_ns = 2.4\n")
    for name, text in logs.items():
        (folder / name).write_text(text)
    os.utime(folder / "command.log.cmd", (1000.0, 1000.0))
    os.utime(folder / "command.log", (1000.0 + seconds, 1000.0 + seconds))


def test_command_bench_sums_its_own_logs(tmp_path):
    out = tmp_path / "macro"
    make_command(out / "spec" / "model" / "tt", 180, {"model_row.log": "Transient iterations = 700\n",
                                                      "read.log": "Transient iterations = 3000\n"})
    make_command(out / "spec" / "bist_sim" / "tt", 12, {"bist_bench_netlist.log": "failures = 0\n"})
    done = budget(out)
    assert done.returncode == 0, done.stderr
    assert [cell.strip() for cell in row(done.stdout, "model")] == ["macro", "model", "1", "3,700", "3.0", "3.0"]
    assert [cell.strip() for cell in row(done.stdout, "bist_sim")][3] == "not printed"


def test_folder_with_neither_pair_fails(tmp_path):
    out = tmp_path / "macro"
    (out / "spec" / "model" / "tt").mkdir(parents=True)
    (out / "spec" / "model" / "tt" / "command.log").write_text("")
    assert budget(out).returncode == 2


def test_faults_get_rows_of_their_own(tmp_path):
    out = tmp_path / "macro"
    make_run(out / "spec" / "power" / "tt", 60)
    make_run(out / "faults" / "header_narrow" / "run" / "spec" / "power" / "tt", 30, "Transient iterations = 7\n")
    make_run(out / "faults" / "header_narrow" / "run" / "spec" / "power" / "ss_cold", 90, "Transient iterations = 8\n")
    done = budget(out)
    assert done.returncode == 0, done.stderr
    cells = [cell.strip() for cell in row(done.stdout, "fault header_narrow")]
    assert cells[2:] == ["2", "15", "2.0", "1.5"]
    total = [cell.strip() for cell in row(done.stdout, "all")]
    assert total[2] == "3" and total[4] == "3.0"


def test_a_fault_without_simulations_is_timed_from_its_patch(tmp_path):
    out = tmp_path / "array"
    make_run(out / "spec" / "array_split" / "tt", 60)
    fault = out / "faults" / "array_strap_spacing"
    fault.mkdir(parents=True)
    for name, when in (("patch.log", 1000.0), ("run.log", 1300.0)):
        (fault / name).write_text("")
        os.utime(fault / name, (when, when))
    cells = [cell.strip() for cell in row(budget(out).stdout, "fault array_strap_spacing")]
    assert cells[2:] == ["1", "not printed", "5.0", "5.0"]


def test_a_fault_without_logs_fails(tmp_path):
    out = tmp_path / "array"
    make_run(out / "spec" / "array_split" / "tt", 60)
    (out / "faults" / "array_strap_spacing").mkdir(parents=True)
    assert budget(out).returncode == 2


def test_drawn_checks_are_one_row_timed_from_the_report(tmp_path):
    out = tmp_path / "slice"
    make_run(out / "spec" / "slice" / "tt", 60, "Transient iterations = 2000\n")
    make_report(out, {"lock": {"status": "pass", "seconds": 0.2},
                      "drc": {"status": "pass", "seconds": 30.0},
                      "lvs": {"status": "pass", "seconds": 60.0},
                      "pex": {"status": "pass", "seconds": 90.0},
                      "lef": {"status": "n/a", "seconds": 0.0},
                      "spec": {"status": "pass", "seconds": 70.0}})
    done = budget(out)
    assert done.returncode == 0, done.stderr
    cells = [cell.strip() for cell in row(done.stdout, "drc, lvs, pex")]
    assert cells == ["slice", "drc, lvs, pex", "3", "not printed", "3.0", "1.5"]
    total = [cell.strip() for cell in row(done.stdout, "all")]
    assert total[2] == "4" and total[4] == "4.0"


def test_a_folder_without_report_fails(tmp_path):
    out = tmp_path / "macro"
    make_run(out / "spec" / "read" / "tt", 10)
    assert budget(out, report=False).returncode == 2


def test_a_drawn_check_without_seconds_fails(tmp_path):
    out = tmp_path / "array"
    make_run(out / "spec" / "array_split" / "tt", 60)
    make_report(out, {"drc": {"status": "pass"}})
    assert budget(out).returncode == 2
