#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py: stock OpenROAD flow and sign-off figures of the self-test logic
# ------------------------------------------------------------------------------

import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
DESIGN = "ihp-sg13g2/sram_bist/base"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"


class FlowError(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise FlowError(f"${name} is not set")
    return value


def run(command, log, cwd=ROOT, env=None):
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"{command[0]} exited with {done.returncode}; see {log}")
    return Path(log).read_text()


def number(pattern, text, where):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise FlowError(f"{where}: expected one line matching {pattern!r}, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise FlowError(f"{where}: {found[0]!r} is not a number")
    return value


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The flow's slow and fast corners and the simulations behind their port delays.
# The model sections of the typical header are swapped for the kit's ss and ff
# ones, with the passive and bipolar sections at their worst and best speed.

CORNERS = {
    "slow": {"process": "ss", "vdd": 1.08, "liberty": "sg13g2_stdcell_slow_1p08V_125C.lib",
             "sections": {"mos_tt": "mos_ss", "res_typ": "res_wcs", "cap_typ": "cap_wcs",
                          "hbt_typ": "hbt_wcs", "dio_tt": "dio_ss"}},
    "fast": {"process": "ff", "vdd": 1.32, "liberty": "sg13g2_stdcell_fast_1p32V_m40C.lib",
             "sections": {"mos_tt": "mos_ff", "res_typ": "res_bcs", "cap_typ": "cap_bcs",
                          "hbt_typ": "hbt_bcs", "dio_tt": "dio_ff"}},
}
TEMPERATURES = (-40, 85)


def corner_header(typical, corner, temperature):
    sections = CORNERS[corner]["sections"]
    vdd = CORNERS[corner]["vdd"]
    lines, swapped = [], set()
    for line in typical.split("\n"):
        words = line.split()
        if words[:1] == [".lib"] and len(words) == 3 and words[2] in sections:
            swapped.add(words[2])
            line = f".lib {words[1]} {sections[words[2]]}"
        elif words[:1] == [".lib"]:
            raise FlowError(f"the typical header holds a model section with no {corner} name: {line}")
        elif re.match(r"\.temp\s", line):
            line = f".temp {temperature}"
        elif re.match(r"\.param\s+(vdd|vdda)\s*=", line):
            line = re.sub(r"=.*", f"={vdd}", line)
        lines.append(line)
    if swapped != set(sections):
        raise FlowError(f"the typical header lacks the model sections {sorted(set(sections) - swapped)}")
    text = "\n".join(lines)
    for pattern in (r"^\.temp\s", r"^\.param\s+vdd\s*="):
        if not re.search(pattern, text, re.M):
            raise FlowError(f"the typical header has no line matching {pattern!r}")
    return text


def write_spiceinit(folder):
    root = environment("PDK_ROOT")
    kit = Path(root, "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    models = [line.replace("$PDK_ROOT", root).replace("$PDK", "ihp-sg13g2")
              for line in kit.read_text().split("\n") if line.startswith("osdi")]
    if not models:
        raise FlowError(f"{kit} names no osdi models")
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *models]) + "\n")


# ------------------------------------------------------------------------------
# Control block timing
# ------------------------------------------------------------------------------
# One transient clocks sram_control twice through a kit buffer on its CLK pin.
# The first edge loads four input registers, and at the second each takes a
# data edge at its own offset from the edge on its CLK pin (rclk): DIN0 rising
# and DIN1 falling for setup, DIN2 falling and DIN3 rising for hold.
#
# A pure capture test would give setup and hold of one polarity as the same
# instant, so both carry a margin. A setup register passes if its Q has crossed
# half supply within 110% of the clock-to-Q that it shows with its data 0.6 ns
# early. A hold register passes if its Q stays within 10% of supply of the old
# level from the second edge to the end. Each offset is bisected from a 1 ns
# bracket in eight steps, to about 4 ps, and the time kept is the passing
# side's, measured at half supply on D and rclk.

DECK = """\
* register timing of sram_control, {corner} at {temperature} C
.include {header}
.include {netlist}

* supply, reset, clock enable
vvdd vdd 0 {vdd}
vrst rstb 0 pwl(0 0 0.30n 0 0.35n {vdd})

* clock pin, rising at 1 ns and 3 ns
vclk clk_s 0 pwl(0 0 1.00n 0 1.05n {vdd} 2.00n {vdd} 2.05n 0 3.00n 0 3.05n {vdd})
xbclk clk clk_s vdd 0 sg13g2_buf_4

* data pins
{data}

xdut clk 0 0 0 0 0 0 din0 din1 din2 din3 0 0 0 0 0 0 0 0 0 0 0 0 rstb vdd
+ a0 a1 a2 a3 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 rdp wrp pchoff vdd 0 sram_control

.control
tran 1p {stop}n 0 10p uic
meas tran t_pin when v(clk)={half} td=2.5n rise=1
meas tran t_clock when v(xdut.rclk)={half} td=2.5n rise=1
{measures}
.endc

.end
"""

# register: (check, data level before the second edge)
TESTS = {0: ("setup", 0), 1: ("setup", 1), 2: ("hold", 1), 3: ("hold", 0)}
BRACKET = (-0.6, 0.4)
STEPS = 8
CLOCK_EDGE = 3.0
END_AFTER = 1.3
PUSHOUT = 1.1
GLITCH = 0.1


def simulate(folder, name, corner, temperature, offsets, expected):
    vdd, half = CORNERS[corner]["vdd"], CORNERS[corner]["vdd"] / 2
    stop = expected["clock"] + END_AFTER
    data, measures = [], []
    for register, (check, first) in TESTS.items():
        start = expected["clock"] + offsets[register] - expected["buffer"] - 0.025
        low, high = first * vdd, (1 - first) * vdd
        data.append(f"vd{register} d{register}_s 0 pwl(0 {low} {start:.4f}n {low} {start + 0.05:.4f}n {high})")
        data.append(f"xbd{register} din{register} d{register}_s vdd 0 sg13g2_buf_1")
        measures.append(f"meas tran t_data{register} when v(din{register})={half} cross=last")
        measures.append(f"meas tran t_source{register} when v(d{register}_s)={half} cross=last")
        if check == "setup" and register in expected["read"]:
            measures.append(f"meas tran q{register} find v(q{register}) at={expected['read'][register]:.4f}n")
        elif check == "setup":
            measures.append(f"meas tran t_q{register} when v(q{register})={half} td={CLOCK_EDGE}n cross=1")
        else:
            extreme = "min" if first else "max"
            measures.append(f"meas tran q{register} {extreme} v(q{register}) from={CLOCK_EDGE}n to={stop:.4f}n")
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(corner=corner, temperature=temperature, header=folder / "header.spice",
                                netlist=environment("SIGNOFF_NETLIST"), vdd=vdd, half=half, stop=f"{stop:.4f}",
                                data="\n".join(data), measures="\n".join(measures)))
    env = dict(os.environ, SPICE_USERINIT_DIR=environment("SIGNOFF_DIR"))
    log = folder / f"{name}.log"
    text = run(["ngspice", "-b", deck.name], log, cwd=folder, env=env)
    if re.search(r"(?im)^\s*error\b|timestep too small|failed!", text):
        raise FlowError(f"ngspice reported an error or a failed measure; see {log}")
    names = re.findall(r"(?m)^meas tran (\w+)", deck.read_text())
    value = {key: number(rf"^{key}\s*=\s*(\S+)", text, str(log)) for key in names}

    result = {"insertion": 1e9 * (value["t_clock"] - value["t_pin"]), "clock": 1e9 * value["t_clock"],
              "buffer": 1e9 * (value["t_data0"] - value["t_source0"]), "read": {}}
    for register, (check, first) in TESTS.items():
        result[f"offset{register}"] = 1e9 * (value[f"t_data{register}"] - value["t_clock"])
        if f"t_q{register}" in value:
            result["read"][register] = result["clock"] + PUSHOUT * (1e9 * value[f"t_q{register}"] - result["clock"])
            result[f"pass{register}"] = True
        elif check == "setup":
            result[f"pass{register}"] = (value[f"q{register}"] > half) != bool(first)
        else:
            result[f"pass{register}"] = abs(value[f"q{register}"] - first * vdd) < GLITCH * vdd
    return result


def characterise(corner, temperature):
    folder = Path(environment("SIGNOFF_DIR"), "spice", f"{corner}_{temperature}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(
        corner_header(Path(environment("SIGNOFF_HEADER")).read_text(), corner, temperature))
    expected = {"clock": CLOCK_EDGE + 0.3, "buffer": 0.05, "read": {}}
    bounds = {register: list(BRACKET) for register in TESTS}
    kept, insertions = {}, []

    # The bracket must hold: setup passes at its early end and hold at its late
    # end. The early run also gives the clock-to-Q that the pushout counts from.
    for side, name in ((0, "early"), (1, "late")):
        ends = {register: BRACKET[side] for register in TESTS}
        result = simulate(folder, name, corner, temperature, ends, expected)
        expected = {"clock": result["clock"], "buffer": result["buffer"], "read": expected["read"] | result["read"]}
        insertions.append(result["insertion"])
        for register, (check, _) in TESTS.items():
            if result[f"pass{register}"] != ((check == "setup") == (side == 0)):
                raise FlowError(f"register {register} does not change from pass to fail across the {check} bracket "
                                f"{BRACKET} ns at {corner}, {temperature} C; see {folder}")
            if result[f"pass{register}"]:
                kept[register] = result[f"offset{register}"]

    for step in range(STEPS):
        middle = {register: sum(bounds[register]) / 2 for register in TESTS}
        result = simulate(folder, f"step{step}", corner, temperature, middle, expected)
        insertions.append(result["insertion"])
        for register, (check, _) in TESTS.items():
            passed = result[f"pass{register}"]
            bounds[register][(check == "setup") != passed] = middle[register]
            if passed:
                kept[register] = result[f"offset{register}"]

    setup = max(-kept[register] for register, test in TESTS.items() if test[0] == "setup")
    hold = max(kept[register] for register, test in TESTS.items() if test[0] == "hold")
    return {"insertion_min": min(insertions), "insertion_max": max(insertions), "setup": setup, "hold": hold}


def control_timing():
    folder = Path(environment("SIGNOFF_DIR"))
    write_spiceinit(folder)
    points = [(corner, temperature) for corner in CORNERS for temperature in TEMPERATURES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        found = dict(zip(points, pool.map(lambda point: characterise(*point), points)))
    timing = {}
    for corner in CORNERS:
        each = [found[(corner, temperature)] for temperature in TEMPERATURES]
        timing[corner] = {"insertion_min": min(point["insertion_min"] for point in each),
                          "insertion_max": max(point["insertion_max"] for point in each),
                          "setup": max(point["setup"] for point in each),
                          "hold": max(point["hold"] for point in each)}
    return timing


def write_port_delays(timing, path):
    lines = ["# Port delays toward sram_control, written by flow/run.py", "set core_ports {"]
    for corner, value in timing.items():
        output_min = -(value["insertion_max"] + value["hold"])
        output_max = value["setup"] - value["insertion_min"]
        lines.append(f"  {corner} {{output_min {output_min:.4f} output_max {output_max:.4f}}}")
    path.write_text("\n".join(lines + ["}"]) + "\n")


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

# The stock Makefile must run serially. Under `make -j` of the project its
# jobserver reaches it through MAKEFLAGS, and then make looks for
# 2_1_floorplan.sdc, which has no rule of its own, before the floorplan step
# has written it.
def flow_environment(delays):
    inherited = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return dict(inherited, PROJECT_ROOT=str(ROOT), BIST_PORT_DELAYS=str(delays),
                BIST_SDC_FILE=str(FLOW / "sram_bist.sdc"))


def run_flow(delays):
    flow_home = environment("FLOW_HOME")
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}", "NUM_CORES=1", "-j1"],
        WORK / "orfs.log", env=flow_environment(delays))
    results = WORK / "results" / DESIGN
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {results / name}")


def report(delays):
    results = WORK / "results" / DESIGN
    figures = {}
    for corner, setting in CORNERS.items():
        env = flow_environment(delays) | {"BIST_RESULTS": str(results), "BIST_CORNER": corner,
                                           "BIST_LIBERTY": str(Path(environment("PDK_ROOT"), LIBERTY, setting["liberty"]))}
        log = WORK / f"report_{corner}.log"
        text = run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "report.tcl")], log, env=env)
        for name in ("setup_slack_ns", "hold_slack_ns", "unrouted_nets", "antenna_nets"):
            figures[(name, corner)] = number(rf"^figure {name} = (\S+)$", text, str(log))

    drc = WORK / "reports" / DESIGN / "5_route_drc.rpt"
    log = WORK / "logs" / DESIGN / "5_2_route.log"
    for path in (drc, log):
        if not path.is_file():
            raise FlowError(f"the flow wrote no {path}")
    return figures, drc_violations(drc.read_text(), log.read_text())


def drc_violations(report, log):
    """Violations left by detailed routing, from its report and checked against its log."""
    # The report holds one "violation type" block for each violation.
    count = len(re.findall(r"(?m)^\s*violation type", report))
    if not re.search(r"(?m)^\[INFO DRT-0198\] Complete detail routing", log):
        raise FlowError("the detailed-route log does not say that routing completed")
    last = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)", log)
    if not last or int(last[-1]) != count:
        raise FlowError(f"the detailed-route log and report disagree: {last[-1:] or 'none'} against {count}")
    return count


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def main():
    WORK.mkdir(parents=True, exist_ok=True)
    timing = control_timing()
    delays = WORK / "port_delays.tcl"
    write_port_delays(timing, delays)
    run_flow(delays)
    figures, drc_count = report(delays)

    # Violations: detailed-route DRC, unrouted signal nets and antenna nets,
    # the last two counted on the final layout.
    violations = drc_count + figures[("unrouted_nets", "slow")] + figures[("antenna_nets", "slow")]
    print(f"setup_slack_ns = {min(figures[('setup_slack_ns', corner)] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(figures[('hold_slack_ns', corner)] for corner in CORNERS):.4f}")
    print(f"violations = {violations:.0f}")
    for corner, value in timing.items():
        print(f"core_insertion_max_ns_{corner} = {value['insertion_max']:.4f}")
        print(f"core_insertion_min_ns_{corner} = {value['insertion_min']:.4f}")
        print(f"register_setup_ns_{corner} = {value['setup']:.4f}")
        print(f"register_hold_ns_{corner} = {value['hold']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"run.py: {error}", file=sys.stderr)
        sys.exit(1)
