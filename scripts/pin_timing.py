#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pin_timing.py: setup and hold of the macro's input pins
# ------------------------------------------------------------------------------

import argparse
import concurrent.futures
import hashlib
import importlib.util
import math
import os
import re
import shlex
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "sram16x16.limits.toml"
WORK = ROOT / "build" / "pin_timing"
RECORD = ROOT / "doc" / "pin_timing.csv"
NETLISTS = [ROOT / "spice" / "sram_power.sp", ROOT / "spice" / "sram_control.sp", ROOT / "build" / "sram_bist.sp"]
CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
KIT_SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# what the simulated circuit is made from
SOURCES = ["spice", "rtl", "scripts/synth_bist.ys", "scripts/verilog_to_spice.py"]


class PinTimingError(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise PinTimingError(f"${name} is not set")
    return value


# ------------------------------------------------------------------------------
# Points and pins
# ------------------------------------------------------------------------------

POINTS = [("ss_cold", -40), ("ff_hot", 85), ("ss_cold", 85), ("ff_hot", -40)]

# pin: register output, as a node of the deck
PINS = {"EN": "xcontrol.act", "WE": "xcontrol.wer", "ADDR0": "a0", "ADDR3": "a3", "DIN0": "d0", "DIN15": "d15"}

# The access flag is cleared by its own phase end, so it is low before every
# edge whatever EN was at the edge before.
SELF_CLEARING = {"EN"}


def corner_table(name):
    for corner in tomllib.loads(LIMITS.read_text())["corner"]:
        if corner["name"] == name:
            missing = [key for key in ("process", "vdd", "res", "cap", "hbt") if key not in corner]
            if missing:
                raise PinTimingError(f"corner {name} of {LIMITS.name} names no {', '.join(missing)}")
            return corner
    raise PinTimingError(f"{LIMITS.name} holds no corner {name}")


def model_header(corner, temperature, kit):
    models = Path(kit, MODELS)
    process = corner["process"]
    sections = [("cornerMOSlv.lib", f"mos_{process}"), ("cornerMOShv.lib", f"mos_{process}"),
                ("cornerRES.lib", f"res_{corner['res']}"), ("cornerCAP.lib", f"cap_{corner['cap']}"),
                ("cornerHBT.lib", f"hbt_{corner['hbt']}"), ("cornerDIO.lib", f"dio_{process}")]
    lines = [f"* run at {process}, {corner['vdd']} V, {temperature} C, res {corner['res']}, "
             f"cap {corner['cap']}, hbt {corner['hbt']}"]
    for library, section in sections:
        path = models / library
        if not re.search(rf"(?im)^\.lib\s+{section}\s*$", path.read_text()):
            raise PinTimingError(f"{path} holds no section {section}")
        lines.append(f".lib {path} {section}")
    lines += [f".include {models / 'sg13g2_bondpad.lib'}", f".temp {temperature}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines)


def write_spiceinit(folder, kit):
    text = Path(kit, KIT_SPICEINIT).read_text()
    models = [line.replace("$PDK_ROOT", kit).replace("$PDK", "ihp-sg13g2")
              for line in text.split("\n") if line.startswith("osdi")]
    if not models:
        raise PinTimingError(f"{Path(kit, KIT_SPICEINIT)} names no osdi models")
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *models]) + "\n")


# ------------------------------------------------------------------------------
# Tests and their criteria
# ------------------------------------------------------------------------------
# Every pin takes its four tests in turn, one at every second clock edge, and
# the edge between two tests loads the old level of the next one. The first
# test follows the reset of power-up, which leaves every register low. A
# register whose output must change at its test edge passes if it has crossed
# half supply within 110% of the clock-to-Q that it shows at the passing end of
# the bracket. One whose output must keep its level passes if it stays within
# 10% of supply of its rail for 2 ns after the edge. A high output is measured
# from VDDP, not from VDD, because VDDP dips behind its header by up to about
# 0.1 V around the clock edges at ss_cold, and a high Q dips with it.

SEQUENCE = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"))
PUSHOUT = 1.1
GLITCH = 0.1


@dataclass(frozen=True)
class Test:
    pin: str
    check: str
    edge: str

    @property
    def index(self):
        return SEQUENCE.index((self.check, self.edge))

    @property
    def old(self):
        return 0 if self.edge == "rise" else 1

    @property
    def before(self):
        """Register output just ahead of the test edge."""
        return 0 if self.pin in SELF_CLEARING else self.old

    @property
    def wanted(self):
        """Register output after the test edge when the check passes."""
        return 1 - self.old if self.check == "setup" else self.old

    @property
    def switches(self):
        return self.wanted != self.before

    @property
    def name(self):
        return f"{self.pin.lower()}_{self.index}"


class Search:
    """Bisection of one test's data edge offset against the clock edge, in ns."""

    def __init__(self, test, bracket):
        self.test = test
        self.bounds = list(bracket)
        self.kept = None
        self.failed = False

    @property
    def passing_end(self):
        return self.bounds[0] if self.test.check == "setup" else self.bounds[1]

    @property
    def failing_end(self):
        return self.bounds[1] if self.test.check == "setup" else self.bounds[0]

    def middle(self):
        return sum(self.bounds) / 2

    def take(self, target, offset, passed):
        """Narrow the bracket from a run with the edge aimed at target and found at offset."""
        if not self.bounds[0] <= target <= self.bounds[1]:
            raise PinTimingError(f"{self.test.pin} {self.test.check} {self.test.edge}: {target} ns lies outside "
                                 f"the bracket {self.bounds}")
        if passed:
            self.kept = offset
        else:
            self.failed = True
        self.bounds[0 if (self.test.check == "setup") == passed else 1] = target

    def check_end(self, target, offset, passed, passing):
        if passed != passing:
            side = "passing" if passing else "failing"
            raise PinTimingError(f"{self.test.pin} {self.test.check} of its {self.test.edge} edge "
                                 f"{'fails' if passing else 'passes'} at the {side} end of the bracket "
                                 f"({target:.3f} ns), so the bracket does not hold")
        if passed:
            self.kept = offset
        else:
            self.failed = True

    def result(self):
        if self.kept is None or not self.failed:
            raise PinTimingError(f"{self.test.pin} {self.test.check} {self.test.edge}: the bisection holds no "
                                 f"{'passing' if self.kept is None else 'failing'} run")
        return -self.kept if self.test.check == "setup" else self.kept


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# The power block starts from zero with PD low, so VDDP, RSTB and CKEN are up
# before the first clock edge. Every pin is driven from a 100 ps source edge
# through a kit buffer on the bench supply, as in the macro's testbenches.
# The register outputs carry no decoder or write driver load, which the
# criteria do not see because each is relative to the output's own clock-to-Q.
#
# EN is taken low 3 ns after a test edge and back high 3 ns after the load edge
# where the next test starts high. An access at the load edge would only add
# run time, since the access flag clears itself anyway.

FIRST_EDGE = 8.0
PERIOD = 10.0
AWAY = 3.0
CLOCK_HIGH = 5.0
RAMP = 0.1
SETTLE = 2.0
READY_BEFORE = 0.5
BUFFER_GUESS = 0.1
TRAN = "tran 10p {stop}n 0 100p uic"
OPTIONS = ".options seed=1 method=gear reltol=1e-3 klu"

CONTROL_PINS = (["EN", "WE"] + [f"ADDR{bit}" for bit in range(4)] + [f"DIN{bit}" for bit in range(16)])

BLOCKS = """\
* blocks
xpower pd pchoff vddp pchb clamp iso rstb cken vdd 0 sram_power
xbist clk test rstb en we addr0 addr1 addr2 addr3 {pins_din}
+ {dout} en_core we_core addr_core0 addr_core1 addr_core2 addr_core3
+ {core_din} done_core pass_core vddp 0 sram_bist
xcontrol clk en_core we_core addr_core0 addr_core1 addr_core2 addr_core3
+ {core_din} rstb cken
+ a0 a1 a2 a3 {registers} rdp wrp pchoff vddp 0 sram_control

* wires between leaves, as in the top netlist
{wires}
"""

# the wires of the top netlist (spice/generate.py) that this deck's blocks drive
WIRED = ("pchb", "wrp", "clamp", "iso")


def leaf_wires():
    """Loads of WIRED, taken from the top netlist's generator so that the two cannot drift."""
    spec = importlib.util.spec_from_file_location("top_netlist", ROOT / "spice" / "generate.py")
    top = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(top)
    found = {node: f"{name} {node} 0 cparasitic c={value}" for name, node, value, _ in top.WIRES if node in WIRED}
    missing = [node for node in WIRED if node not in found]
    if missing:
        raise PinTimingError(f"the top netlist has no wire load on {', '.join(missing)}")
    return "\n".join(found[node] for node in WIRED)


def test_edge(index):
    return FIRST_EDGE + 2 * index * PERIOD


@dataclass
class Calibration:
    clock_pin: dict
    clock: dict
    buffer: dict


def first_guess():
    edges = range(len(SEQUENCE))
    return Calibration(clock_pin={index: test_edge(index) + RAMP / 2 + BUFFER_GUESS for index in edges}, clock={},
                       buffer={})


def pwl(points):
    return " ".join(f"{time:.4f}n {level:.4g}" if time else f"0 {level:.4g}" for time, level in points)


def deck(title, header, tests, targets, calibration, references, vdd, kit):
    half = vdd / 2
    last = max(test.index for test in tests)
    stop = test_edge(last) + SETTLE
    ready = FIRST_EDGE - READY_BEFORE
    pins = sorted({test.pin for test in tests}, key=list(PINS).index)
    lines = [f"* {title}", header, f".include {Path(kit, CELLS)}"]
    lines += [f".include {path}" for path in NETLISTS]

    lines += ["", "* supplies", f"vvdd vdd 0 {vdd}", f"vvio vio 0 {vdd}"]

    lines += ["", "* held pins", "vpd pd 0 0", "vtest test 0 0"]
    lines += [f"v{pin.lower()} {pin.lower()} 0 0" for pin in CONTROL_PINS if pin not in pins]

    clock = [(0, 0)]
    for cycle in range(2 * last + 1):
        edge = FIRST_EDGE + cycle * PERIOD
        clock += [(edge, 0), (edge + RAMP, vdd), (edge + CLOCK_HIGH, vdd), (edge + CLOCK_HIGH + RAMP, 0)]
    lines += ["", "* clock pin", f"vclk clk_s 0 pwl({pwl(clock)})", "xbclk clk clk_s vio 0 sg13g2_buf_4"]

    lines += ["", "* data pins"]
    for pin in pins:
        level, points = 0, [(0, 0)]
        for test in sorted((test for test in tests if test.pin == pin), key=lambda test: test.index):
            if test.old != level:
                raise PinTimingError(f"{pin}: the {test.check} test of its {test.edge} edge does not start from "
                                     f"the level that the test before leaves")
            load = test_edge(test.index) - PERIOD
            if pin in SELF_CLEARING and level and test.index:
                points += [(load - PERIOD + AWAY, vdd), (load - PERIOD + AWAY + RAMP, 0),
                           (load + AWAY, 0), (load + AWAY + RAMP, vdd)]
            edge = calibration.clock_pin[test.index]
            start = edge + targets[test] - calibration.buffer.get((pin, test.edge), BUFFER_GUESS) - RAMP / 2
            if abs(start - edge) > PERIOD / 4:
                raise PinTimingError(f"{pin}: a data edge at {start:.3f} ns lies too far from its clock edge")
            level = 1 - level
            points += [(start, test.old * vdd), (start + RAMP, level * vdd)]
        lines.append(f"v{pin.lower()} {pin.lower()}_s 0 pwl({pwl(points)})")
        lines.append(f"xb{pin.lower()} {pin.lower()} {pin.lower()}_s vio 0 sg13g2_buf_2")

    lines += ["", BLOCKS.format(pins_din=" ".join(f"din{bit}" for bit in range(16)),
                                dout=" ".join("0" for _ in range(16)),
                                core_din=" ".join(f"din_core{bit}" for bit in range(16)),
                                registers=" ".join(f"d{bit}" for bit in range(16)),
                                wires=leaf_wires())]

    measures = [f"meas tran vddp_ready find v(vddp) at={ready}n",
                f"meas tran rstb_ready find v(rstb) at={ready}n",
                f"meas tran cken_ready find v(cken) at={ready}n",
                f"meas tran vddp_low min v(vddp) from={FIRST_EDGE}n to={stop}n"]
    for index in sorted({test.index for test in tests}):
        edge = test_edge(index)
        measures += [f"meas tran t_clock_pin_{index} when v(clk)={half} td={edge - 1}n rise=1",
                     f"meas tran t_clock_{index} when v(xcontrol.rclk)={half} td={edge - 1}n rise=1"]
    vectors = []
    for test in tests:
        node, pin, edge = PINS[test.pin], test.pin.lower(), test_edge(test.index)
        measures += [f"meas tran t_data_{test.name} when v({pin})={half} td={edge - PERIOD / 4}n cross=1",
                     f"meas tran t_source_{test.name} when v({pin}_s)={half} td={edge - PERIOD / 4}n cross=1",
                     f"meas tran before_{test.name} find v({node}) at={edge}n"]
        if test.switches and test not in references:
            measures.append(f"meas tran t_q_{test.name} when v({node})={half} td={edge}n cross=1")
        elif test.switches:
            measures.append(f"meas tran q_{test.name} find v({node}) at={references[test]:.5f}n")
        elif test.wanted:
            vectors.append(f"let rail_{test.name} = v({node}) - v(vddp)")
            measures.append(f"meas tran q_{test.name} min rail_{test.name} from={edge}n to={edge + SETTLE}n")
        else:
            measures.append(f"meas tran q_{test.name} max v({node}) from={edge}n to={edge + SETTLE}n")

    lines += ["", "* analysis", OPTIONS, "", ".control", TRAN.format(stop=stop), *vectors, *measures, ".endc",
              "", ".end"]
    return "\n".join(lines) + "\n", [line.split()[2] for line in measures]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

FAILURES = r"(?im)^\s*error\b|timestep too small|\bfailed\b|\bno convergence|^\s*fatal"


def measures(text, names, where):
    """{name: value} of the measures that an ngspice log prints, each exactly once."""
    bad = re.search(FAILURES, text)
    if bad:
        raise PinTimingError(f"{where}: ngspice reported '{bad.group(0).strip()}'")
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)(.*)$", text)
        if len(found) != 1:
            raise PinTimingError(f"{where}: expected one value of {name}, found {len(found)}")
        number, rest = found[0]
        try:
            value = float(number)
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or not re.fullmatch(r"(\s+at\s*=\s*\S+)?\s*", rest):
            raise PinTimingError(f"{where}: unparsed value of {name}: {number}{rest}")
        values[name] = value
    return values


def judge(tests, values, vdd, references, where):
    """({test: (offset in ns, passed)}, calibration, {test: read time in ns}) of one run."""
    for name in ("vddp_ready", "rstb_ready", "cken_ready"):
        if values[name] < (1 - GLITCH) * vdd:
            raise PinTimingError(f"{where}: {name.split('_')[0]} is at {values[name]:.3f} V before the first edge")
    indices = {test.index for test in tests}
    calibration = Calibration(clock_pin={index: 1e9 * values[f"t_clock_pin_{index}"] for index in indices},
                              clock={index: 1e9 * values[f"t_clock_{index}"] for index in indices}, buffer={})
    found, reads = {}, {}
    for test in tests:
        before = values[f"before_{test.name}"]
        if abs(before - test.before * vdd) > GLITCH * vdd:
            raise PinTimingError(f"{where}: the {test.pin} register holds {before:.3f} V ahead of its "
                                 f"{test.check} test of the {test.edge} edge")
        data = 1e9 * values[f"t_data_{test.name}"]
        calibration.buffer[(test.pin, test.edge)] = data - 1e9 * values[f"t_source_{test.name}"]
        clock = calibration.clock[test.index]
        if f"t_q_{test.name}" in values:
            reads[test] = clock + PUSHOUT * (1e9 * values[f"t_q_{test.name}"] - clock)
            passed = True
        elif test.switches:
            passed = (values[f"q_{test.name}"] > vdd / 2) == bool(test.wanted)
        else:
            passed = abs(values[f"q_{test.name}"]) < GLITCH * vdd
        found[test] = (data - calibration.clock_pin[test.index], passed)
    return found, calibration, reads


class Point:
    def __init__(self, corner_name, temperature, kit, resume=False):
        self.corner = corner_table(corner_name)
        self.resume = resume
        self.digest = hashlib.sha256(b"".join(path.read_bytes() for path in NETLISTS)).hexdigest()[:16]
        self.corner_name = corner_name
        self.name = f"{corner_name}_{temperature}"
        self.temperature = temperature
        self.vdd = float(self.corner["vdd"])
        self.kit = kit
        self.folder = WORK / self.name
        self.folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.folder, kit)
        self.header = model_header(self.corner, temperature, kit)
        self.vddp_low = math.inf

    def simulate(self, name, tests, targets, calibration, references):
        title = (f"pin timing of sram16x16, {self.corner['process']} at {self.vdd} V and {self.temperature} C, "
                 f"generated by scripts/pin_timing.py")
        text, names = deck(title, self.header, tests, targets, calibration, references, self.vdd, self.kit)
        # A log is reused only for the same deck on the same netlists.
        text = text.replace("\n", f"\n* netlists {self.digest}\n", 1)
        path = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        where = str(log.relative_to(ROOT))
        done = self.folder / f"{name}.done"
        if not (self.resume and path.is_file() and path.read_text() == text and done.is_file()):
            done.unlink(missing_ok=True)
            path.write_text(text)
            env = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder))
            with open(log, "w") as output:
                run = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=output,
                                     stderr=subprocess.STDOUT, env=env)
            if run.returncode != 0:
                raise PinTimingError(f"{where}: ngspice exited with {run.returncode}")
            done.write_text("0\n")
        values = measures(log.read_text(), names, where)
        self.vddp_low = min(self.vddp_low, values["vddp_low"])
        return judge(tests, values, self.vdd, references, where)


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------
# The data edge is aimed at an offset from the clock edge at the pins, and the
# offset found at half supply is the one kept. Every search starts from the
# same 2 ns bracket and takes nine steps, to about 4 ps. The first run is at
# the passing ends, for the clock-to-Q that the pushout counts from. The
# failing ends are run only when a search has not failed within its steps.

BRACKET = (-1.0, 1.0)
STEPS = 9


def characterise(point, pins):
    tests = [Test(pin, check, edge) for pin in pins for check, edge in SEQUENCE]
    searches = {test: Search(test, BRACKET) for test in tests}

    failing = {test: searches[test].failing_end for test in tests}
    targets = {test: searches[test].passing_end for test in tests}
    found, calibration, references = point.simulate("pass", tests, targets, first_guess(), {})
    for test, (offset, passed) in found.items():
        searches[test].check_end(targets[test], offset, passed, True)

    for step in range(STEPS):
        targets = {test: searches[test].middle() for test in tests}
        found, _, _ = point.simulate(f"step{step}", tests, targets, calibration, references)
        for test, (offset, passed) in found.items():
            searches[test].take(targets[test], offset, passed)

    # A search that never failed has not shown its failing end yet.
    if not all(search.failed for search in searches.values()):
        found, _, _ = point.simulate("fail", tests, failing, calibration, references)
        for test, (offset, passed) in found.items():
            searches[test].check_end(failing[test], offset, passed, False)

    return {test: searches[test].result() for test in tests}


def run_all(points, pins, jobs, kit, resume):
    prepared = [Point(corner, temperature, kit, resume) for corner, temperature in points]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda point: characterise(point, pins), prepared))
    for point in prepared:
        print(f"{point.corner_name} at {point.temperature} C: VDDP at least {point.vddp_low:.3f} V "
              f"after the first clock edge")
    table = {}
    for pin in pins:
        for edge in ("rise", "fall"):
            for point, result in zip(prepared, results):
                table[(pin, edge, point)] = {check: result[Test(pin, check, edge)] for check in ("setup", "hold")}
    return table


# ------------------------------------------------------------------------------
# Record and summary
# ------------------------------------------------------------------------------

RULE = "# " + "-" * 78


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", *SOURCES], cwd=ROOT,
                           capture_output=True, text=True)
    if head.returncode != 0 or not head.stdout.strip():
        raise PinTimingError("git rev-parse failed")
    return head.stdout.strip() + (" with uncommitted changes to the circuit" if dirty.stdout.strip() else "")


def rows(table):
    for (pin, edge, point), value in table.items():
        yield (pin, edge, point.corner_name, point.corner["process"], point.vdd, point.temperature,
               value["setup"], value["hold"])


def write_record(table, command):
    lines = [RULE, f"# {RECORD.name}: setup and hold of the input pins", RULE,
             f"# generated by scripts/pin_timing.py (make pin-timing) on commit {commit()}: {command}",
             "# data edge against CLK rising, both at half supply on the pins, bisected in "
             f"{STEPS} steps from a {BRACKET[1] - BRACKET[0]:.0f} ns bracket",
             "# a register passes if its output switches within 110% of its own clock-to-Q, "
             "or keeps within 10% of supply of its level",
             "pin,edge,corner,process,vdd_v,temp_c,setup_ns,hold_ns"]
    for pin, edge, corner, process, vdd, temperature, setup, hold in rows(table):
        lines.append(f"{pin},{edge},{corner},{process},{vdd:.2f},{temperature},{setup:.4f},{hold:.4f}")
    RECORD.write_text("\n".join(lines) + "\n")


def summary(table):
    lines = [f"{'pin':<6} {'edge':<5} {'corner':<8} {'vdd':>5} {'temp':>5} {'setup_ns':>9} {'hold_ns':>9}"]
    for pin, edge, corner, _, vdd, temperature, setup, hold in rows(table):
        lines.append(f"{pin:<6} {edge:<5} {corner:<8} {vdd:>5.2f} {temperature:>5} {setup:>9.4f} {hold:>9.4f}")
    every = list(rows(table))
    setup = max(every, key=lambda row: row[6])
    hold = max(every, key=lambda row: row[7])
    lines.append(f"worst setup {setup[6]:.4f} ns: {setup[0]} {setup[1]} at {setup[2]}, {setup[5]} C")
    lines.append(f"worst hold  {hold[7]:.4f} ns: {hold[0]} {hold[1]} at {hold[2]}, {hold[5]} C")
    return "\n".join(lines)


def parse_points(text):
    points = []
    for item in text.split(","):
        corner, _, temperature = item.partition(":")
        try:
            points.append((corner, int(temperature)))
        except ValueError:
            raise PinTimingError(f"a point is written CORNER:TEMP, not {item!r}") from None
    return points


def main():
    parser = argparse.ArgumentParser(description="Setup and hold of the macro's input pins.")
    parser.add_argument("--points", default=",".join(f"{corner}:{temp}" for corner, temp in POINTS))
    parser.add_argument("--pins", default=",".join(PINS))
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--resume", action="store_true", help="reuse the log of a run whose deck is unchanged")
    arguments = parser.parse_args()

    pins = arguments.pins.split(",")
    unknown = [pin for pin in pins if pin not in PINS]
    if unknown:
        raise PinTimingError(f"no register is mapped for {', '.join(unknown)}")
    for path in NETLISTS:
        if not path.is_file():
            raise PinTimingError(f"{path.relative_to(ROOT)} is missing (make bist)")

    table = run_all(parse_points(arguments.points), pins, arguments.jobs, environment("PDK_ROOT"), arguments.resume)
    write_record(table, shlex.join(["python3", "scripts/pin_timing.py", *sys.argv[1:]]))
    print(summary(table))


if __name__ == "__main__":
    try:
        main()
    except (PinTimingError, OSError) as error:
        print(f"pin_timing.py: {error}", file=sys.stderr)
        sys.exit(1)
