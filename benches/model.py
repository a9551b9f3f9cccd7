#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py: model parameters, model read and transistor read
# ------------------------------------------------------------------------------
"""Command bench of the real-number model, run by signoff at one corner.

Usage: python3 benches/model.py [--model-only]

Simulates the blocks of the read path through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, runs model/sram16x16.sv in Icarus with the parameters found,
runs the transistor read deck of the same corner, and prints read_error_pct.
With --model-only it stops after the model and prints its figures alone.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORDS = 16
BITS = 16
RULE = "* " + "-" * 78

# Bitline voltages of the cell current table, as shares of VDDA
CELL_POINTS = 9
# Splits of the sense amplifier delay table, mV
SPLITS_MV = [25, 50, 100, 200, 400, 800]
# Current drawn from the bitline and the replica bitline while measuring their load
INJECTED_UA = 10.0

# Decks of the read deck's includes that the netlist replaces
LISTED = {"sram_array", "sram_control", "sram_decoder", "sram_wl_clamp", "sram_power", "sram_flag",
          "sram_sense_amp", "sram_dout", "sram_precharge", "sram_write_driver"}

KIT_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I)


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------------------

def figures(text, prefix):
    """Values printed as 'PREFIX name = number'. A repeated or unparsed line is an error."""
    found = {}
    for line in text.splitlines():
        if not line.startswith(prefix + " "):
            continue
        match = FIGURE.match(line[len(prefix):])
        if not match:
            raise BenchError(f"unparsed line: {line.strip()}")
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"unparsed value: {line.strip()}") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} is {match.group(2)}")
        if name in found:
            raise BenchError(f"{name} printed twice")
        found[name] = value
    return found


def require(values, names, source):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{source} printed no {', '.join(missing)}")


def worst(values):
    """Largest of a list of figures; an empty list is an error."""
    values = list(values)
    if not values:
        raise BenchError("no value to take the worst of")
    return max(values)


def error_pct(model, transistor):
    if transistor <= 0:
        raise BenchError(f"transistor read access {transistor} ns is not positive")
    return 100.0 * abs(model - transistor) / transistor


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def spiceinit(folder, pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*(Error|error):", log, re.M) or "Timestep too small" in log:
        raise BenchError(f"ngspice failed on {name}.sp (see {name}.log)")
    return log


def header_lines(env):
    return [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]


def tied(name, node, level):
    return f"v{name} {node} 0 {level}"


# ------------------------------------------------------------------------------
# Row deck: clock to wordline, cell current, bitline load, replica timing
# ------------------------------------------------------------------------------
# Reads word 0 on the edge at 12 ns. Row 0 holds ones in columns 0 to 14, so
# each of those cells pulls BLB, and their BLB sit on sources at graded
# voltages, which give the cell current table. Column 15 keeps its own
# precharge, write driver, sense amplifier and output, its cell holds a zero
# and pulls BL, and a fixed current drawn from its BLB gives the bitline load
# while the precharge is off.

def cell_share(bit):
    """BLB of column BIT as a share of VDDA: the table's points, then VDDA."""
    return (CELL_POINTS - 1 - bit) / (CELL_POINTS - 1) if bit < CELL_POINTS else 1.0


def row_deck(env):
    vdd = float(env["SIGNOFF_VDD"])
    lines = ["* model_row: clock to wordline, cell current and bitline load"] + header_lines(env)
    lines += [f".include {ROOT / 'spice/sram_replica.sp'}", ""]
    lines += ["vvdd vdd 0 {vdd}", "vvdda vdda 0 {vdda}", "vvio vio 0 {vdd}", ""]

    # pins
    lines.append("vclk clk_s 0 pulse(0 {vdd} 2n 0.1n 0.1n 4.9n 10n)")
    lines.append("xbclk clk clk_s vio 0 sg13g2_buf_4")
    lines.append("ven en_s 0 pwl(0 0 7n 0 7.1n {vdd} 17n {vdd} 17.1n 0)")
    lines.append("xben en en_s vio 0 sg13g2_buf_2")
    for bit in range(4):
        lines.append(f"xbaddr{bit} addr{bit} low vio 0 sg13g2_buf_2")
    lines.append("vpd pd_s 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)")
    lines.append("xbpd pd pd_s vio 0 sg13g2_buf_2")
    lines.append(tied("low", "low", 0))
    lines.append("")

    # blocks
    din = " ".join(["low"] * BITS)
    data = " ".join(f"d{bit}" for bit in range(BITS))
    rwl = " ".join(f"rwl{word}" for word in range(WORDS))
    wwl = " ".join(f"wwl{word}" for word in range(WORDS))
    bl = " ".join(f"bl{bit}" for bit in range(BITS))
    blb = " ".join(f"blb{bit}" for bit in range(BITS))
    lines.append("xpower pd pchoff vddp pchb clamp iso rstb cken vdd 0 sram_power")
    lines.append(f"xcontrol clk en low addr0 addr1 addr2 addr3 {din} rstb cken a0 a1 a2 a3 {data} rdp wrp pchoff vddp 0 sram_control")
    lines.append(f"xdecoder a0 a1 a2 a3 rdp wrp {rwl} {wwl} rwlr vddp 0 sram_decoder")
    lines.append(f"xclamp {rwl} {wwl} rwlr clamp 0 sram_wl_clamp")
    lines.append(f"xarray {bl} {blb} {wwl} {rwl} vdda 0 sram_array")
    lines.append("xreplica rwlr pchb cken clamp sae vdda vddp 0 sram_replica")
    lines.append("")

    # bitlines on sources
    for bit in range(BITS - 1):
        lines.append(f"vbl{bit} bl{bit} 0 {{vdda}}")
        lines.append(f"vblb{bit} blb{bit} 0 {{vdda*{cell_share(bit):.4f}}}")

    # column 15 with its own loads
    lines.append("xpre15 bl15 blb15 pchb vdda sram_precharge")
    lines.append("xwrite15 bl15 blb15 d15 wrp vddp 0 sram_write_driver")
    lines.append("xsense15 bl15 blb15 sae set15 clear15 vddp 0 sram_sense_amp")
    lines.append("xdout15 set15 clear15 iso dout15 vddp vdd 0 sram_dout")
    lines.append("xload15 dload15 dout15 vio 0 sg13g2_buf_1")
    lines.append("xwire15 dout15 0 cparasitic c=10f")
    lines.append(f"iload blb15 0 dc {INJECTED_UA}u")
    lines.append("")

    # stored data: row 0 ones but in column 15, every other cell zero
    nodes = []
    for word in range(WORDS):
        for bit in range(BITS):
            one = word == 0 and bit < BITS - 1
            high, low = ("{vdda}", "0") if one else ("0", "{vdda}")
            nodes.append(f"v(xarray.xcell{word}_{bit}_q)={high} v(xarray.xcell{word}_{bit}_qb)={low}")
    for first in range(0, len(nodes), 4):
        lines.append(".ic " + " ".join(nodes[first:first + 4]))
    lines.append(".ic v(xdout15.q)=0 v(xdout15.qb)={vdd} v(bl15)={vdda} v(blb15)={vdda} v(xreplica.rbl)={vdda}")
    lines.append("")

    saves = ["v(clk)", "v(rwl0)", "v(rwlr)", "v(sae)", "v(xreplica.rbl)", "v(xreplica.det)",
             "v(bl15)", "v(blb15)", "v(vddp)"] + [f"i(vblb{bit})" for bit in range(CELL_POINTS)]
    lines.append(".save " + " ".join(saves))
    lines.append(".options method=gear reltol=1e-3 klu")
    lines.append("")

    half = vdd / 2
    lines += [".control", "tran 0.1n 16n uic", "rusage traniter"]
    lines.append(f"let half = {half}")
    lines.append("meas tran cw0 trig v(clk) val=$&half td=11.5n rise=1 targ v(rwl0) val=$&half rise=1")
    lines.append(f"meas tran rise0 trig v(rwl0) val={0.1 * vdd} rise=1 targ v(rwl0) val={0.9 * vdd} rise=1")
    lines.append("meas tran edge0 trig v(rwl0) val=$&half rise=1 targ v(rwlr) val=$&half td=11.5n rise=1")
    lines.append("meas tran se0 trig v(rwl0) val=$&half rise=1 targ v(sae) val=$&half td=11.5n rise=1")
    lines.append("meas tran trip_at when v(xreplica.det)=$&half td=11.5n rise=1")
    lines.append("meas tran sae_at when v(sae)=$&half td=11.5n rise=1")
    lines.append("meas tran vtrip find v(xreplica.rbl) at=trip_at")
    lines.append("meas tran rwl0_at when v(rwl0)=$&half rise=1")
    lines.append("let sample_at = rwl0_at + 0.5n")
    for bit in range(CELL_POINTS):
        lines.append(f"meas tran icell{bit} find i(vblb{bit}) at=$&sample_at")
    lines.append("meas tran vload_from find v(blb15) at=rwl0_at")
    lines.append("meas tran vload_to find v(blb15) at=sae_at")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Sense deck: replica load, sense amplifier delay and output delay
# ------------------------------------------------------------------------------
# SAE comes from the replica's own driver with every sense amplifier on it. The
# sense amplifiers see fixed splits from sources, reversed in the first access
# so that every output latch changes in the second, measured one.

def sense_deck(env):
    vdd = float(env["SIGNOFF_VDD"])
    lines = ["* model_sense: replica load, sense amplifier and output delays"] + header_lines(env)
    lines += [f".include {ROOT / 'spice/sram_replica.sp'}", ""]
    lines += ["vvdd vdd 0 {vdd}", "vvdda vdda 0 {vdda}", "vvio vio 0 {vdd}", ""]

    # VDDP through the periphery header, which drops as the sense amplifiers fire
    lines.append(tied("low", "low", 0))
    lines.append("xpower low low vddp pchb_power clamp_power iso_power rstb_power cken_power vdd 0 sram_power")
    lines.append("")

    # phases in ns: precharge off 1.0 to 2.4 with the replica load measured from 1.2
    # to 2.2, first access at 3.7, second access at 7.7
    lines.append("vpch pch_s 0 pwl(0 0 1.0n 0 1.1n {vdd} 2.4n {vdd} 2.5n 0 3.4n 0 3.5n {vdd} 6.0n {vdd} 6.1n 0 7.4n 0 7.5n {vdd})")
    lines.append("xbpch pchb pch_s vio 0 sg13g2_buf_4")
    lines.append("vrwl rwl_s 0 pwl(0 0 3.7n 0 3.8n {vdd} 5.7n {vdd} 5.8n 0 7.7n 0 7.8n {vdd})")
    lines.append("xbrwl rwlr rwl_s vio 0 sg13g2_buf_1")
    lines.append(f"iload xreplica.rbl 0 pwl(0 0 1.2n 0 1.21n {INJECTED_UA}u 2.2n {INJECTED_UA}u 2.21n 0)")
    lines.append(tied("ckhi", "cken", "{vdd}"))
    lines.append("xreplica rwlr pchb cken low sae vdda vddp 0 sram_replica")
    lines.append("")

    # sense amplifiers on fixed splits
    columns = []
    for index, split in enumerate(SPLITS_MV):
        columns.append((index, split, 1))
        columns.append((index + len(SPLITS_MV), split, 0))
    while len(columns) < BITS:
        columns.append((len(columns), SPLITS_MV[-1], len(columns) % 2))
    for bit, split, one in columns:
        # one: BLB low in the second access, so the column reads 1
        low_second = f"{{vdda-{split}m}}"
        first_bl, second_bl = (low_second, "{vdda}") if one else ("{vdda}", low_second)
        first_blb, second_blb = second_bl, first_bl
        lines.append(f"vbl{bit} bl{bit} 0 pwl(0 {first_bl} 6.5n {first_bl} 6.6n {second_bl})")
        lines.append(f"vblb{bit} blb{bit} 0 pwl(0 {first_blb} 6.5n {first_blb} 6.6n {second_blb})")
        lines.append(f"xsense{bit} bl{bit} blb{bit} sae set{bit} clear{bit} vddp 0 sram_sense_amp")
        lines.append(f"xdout{bit} set{bit} clear{bit} low dout{bit} vddp vdd 0 sram_dout")
        lines.append(f"xload{bit} dload{bit} dout{bit} vio 0 sg13g2_buf_1")
        lines.append(f"xwire{bit} dout{bit} 0 cparasitic c=10f")
    lines.append(".ic v(xreplica.rbl)={vdda} v(vddp)={vdd}")
    lines.append("")

    saves = ["v(rwlr)", "v(sae)", "v(xreplica.rbl)"]
    for bit, _, _ in columns[:2 * len(SPLITS_MV)]:
        saves += [f"v(set{bit})", f"v(clear{bit})", f"v(dout{bit})"]
    lines.append(".save " + " ".join(saves))
    lines.append(".options method=gear reltol=1e-3 klu")
    lines.append("")

    half = vdd / 2
    lines += [".control", "tran 0.05n 17.7n uic", "rusage traniter", f"let half = {half}"]
    lines.append("meas tran vload_from find v(xreplica.rbl) at=1.2n")
    lines.append("meas tran vload_to find v(xreplica.rbl) at=2.2n")
    lines.append("meas tran sae_at when v(sae)=$&half td=7.6n rise=1")
    for bit, split, one in columns[:2 * len(SPLITS_MV)]:
        node = f"set{bit}" if one else f"clear{bit}"
        lines.append(f"meas tran sense{bit} trig v(sae) val=$&half td=7.6n rise=1 targ v({node}) val=$&half td=7.6n fall=1")
        lines.append(f"meas tran level{bit} find v(dout{bit}) at=17.6n")
    top_one, top_zero = len(SPLITS_MV) - 1, 2 * len(SPLITS_MV) - 1
    lines.append(f"meas tran out_rise trig v(set{top_one}) val=$&half td=7.6n fall=1 targ v(dout{top_one}) val={0.9 * vdd} td=7.6n rise=1")
    lines.append(f"meas tran out_fall trig v(clear{top_zero}) val=$&half td=7.6n fall=1 targ v(dout{top_zero}) val={0.1 * vdd} td=7.6n fall=1")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n", columns


# ------------------------------------------------------------------------------
# Plain decks: power-down release and the transistor read
# ------------------------------------------------------------------------------

def bench_deck(env, name):
    """A plain deck of benches/ with the netlist in place of the blocks' own files."""
    source = (ROOT / f"benches/{name}.sp").read_text().splitlines()
    # The self-test logic's kit cells follow the netlist, whose own copies of
    # the cells that the blocks use come first and stand.
    kit = Path(env["PDK_ROOT"]) / KIT_SPICE
    lines = [source[0]] + header_lines(env) + [f".include {kit}"]
    for line in source[1:]:
        match = re.match(r"^\.include\s+\.\./(\S+)$", line)
        if match:
            path = match.group(1)
            if Path(path).stem in LISTED:
                continue
            line = f".include {ROOT / path}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def measured(log, names):
    """ngspice's own 'name = value' measure lines."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", line, re.I)
        if match and match.group(1).lower() in names:
            values[match.group(1).lower()] = float(match.group(2))
    require(values, names, "ngspice")
    return values


# ------------------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------------------

def run_model(folder, parameters):
    kit = Path(os.environ["PDK_ROOT"]) / KIT_VERILOG
    bist = ROOT / "build/sram_bist.v"
    if not bist.exists():
        raise BenchError("build/sram_bist.v is missing: run make bist")
    binary = folder / "model_read.vvp"
    sources = [ROOT / "model/model_read.sv", ROOT / "model/sram16x16.sv", bist,
               kit / "sg13g2_stdcell.v", kit / "sg13g2_udp.v"]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in sources],
                              capture_output=True, text=True)
    noise = [line for line in compiled.stderr.splitlines() if "sorry: ifnone" not in line]
    (folder / "model_read.iverilog.log").write_text(compiled.stderr)
    if compiled.returncode != 0 or noise:
        raise BenchError("iverilog failed: " + " | ".join(noise[:3]))
    supplies = {"vdd_v": float(os.environ["SIGNOFF_VDD"]),
                "vdda_v": float(os.environ.get("SIGNOFF_VDDA", os.environ["SIGNOFF_VDD"]))}
    plusargs = [f"+{name}={value:.6g}" for name, value in {**supplies, **parameters}.items()]
    result = subprocess.run(["vvp", "-n", str(binary)] + plusargs, capture_output=True, text=True)
    (folder / "model_read.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError("the model read failed (see model_read.log)")
    values = figures(result.stdout, prefix="model")
    require(values, ["t_access_ns", "read_errors"], "the model read")
    return values


# ------------------------------------------------------------------------------
# Parameters from the block decks
# ------------------------------------------------------------------------------

def row_parameters(log, vdda):
    names = ["cw0", "rise0", "edge0", "se0", "vtrip", "trip_at", "sae_at", "rwl0_at", "vload_from", "vload_to"]
    names += [f"icell{bit}" for bit in range(CELL_POINTS)]
    values = measured(log, set(names))
    drop = values["vload_from"] - values["vload_to"]
    if drop <= 0.01:
        raise BenchError(f"bitline load not measured: BLB15 fell {drop:.4f} V")
    parameters = {
        "t_clock_wordline_ns": 1e9 * values["cw0"],
        "t_wordline_rise_ns": 1e9 * values["rise0"],
        "t_replica_edge_ns": 1e9 * values["edge0"],
        "c_bitline_ff": 1e15 * INJECTED_UA * 1e-6 * (values["sae_at"] - values["rwl0_at"]) / drop,
        "v_trip_v": values["vtrip"],
        "t_detector_ns": 1e9 * (values["sae_at"] - values["trip_at"]),
    }
    for bit in range(CELL_POINTS):
        parameters[f"v_cell{bit}_v"] = vdda * cell_share(bit)
        parameters[f"i_cell{bit}_ua"] = -1e6 * values[f"icell{bit}"]
    if parameters["i_cell0_ua"] <= 0:
        raise BenchError("the cell current at VDDA is not positive")
    checks = {"t_sense_enable_ns": 1e9 * values["se0"]}
    return parameters, checks


def sense_parameters(log, columns, vdd):
    names = {"vload_from", "vload_to", "out_rise", "out_fall", "sae_at"}
    for bit, _, _ in columns[:2 * len(SPLITS_MV)]:
        names |= {f"sense{bit}", f"level{bit}"}
    values = measured(log, names)
    drop = values["vload_from"] - values["vload_to"]
    if drop <= 0.01:
        raise BenchError(f"replica load not measured: its bitline fell {drop:.4f} V")
    parameters = {
        "c_replica_ff": 1e15 * INJECTED_UA * 1e-6 * 1e-9 / drop,
        "t_output_rise_ns": 1e9 * values["out_rise"],
        "t_output_fall_ns": 1e9 * values["out_fall"],
    }
    # Each split's delay is the slower of its two polarities. The offset the model
    # holds a split to is the smallest split that both polarities resolved.
    offset = None
    for index, split in enumerate(SPLITS_MV):
        one, zero = index, index + len(SPLITS_MV)
        right = values[f"level{one}"] > 0.9 * vdd and values[f"level{zero}"] < 0.1 * vdd
        if right and offset is None:
            offset = split
        parameters[f"sense_split{index}_mv"] = split
        parameters[f"t_sense{index}_ns"] = 1e9 * worst([values[f"sense{one}"], values[f"sense{zero}"]])
    if offset is None:
        raise BenchError("no split of the table was resolved in both polarities")
    parameters["v_offset_mv"] = offset * 0.999
    return parameters


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, env["PDK_ROOT"])
    vdd = float(env["SIGNOFF_VDD"])
    vdda = float(os.environ.get("SIGNOFF_VDDA", vdd))

    row_log = run_ngspice(folder, "model_row", row_deck(env))
    parameters, checks = row_parameters(row_log, vdda)
    deck, columns = sense_deck(env)
    sense_log = run_ngspice(folder, "model_sense", deck)
    parameters.update(sense_parameters(sense_log, columns, vdd))

    power_log = run_ngspice(folder, "power", bench_deck(env, "power"))
    parameters["t_ready_ns"] = measured(power_log, {"t_ready_ns"})["t_ready_ns"]

    model = run_model(folder, parameters)
    if model["read_errors"] != 0:
        raise BenchError(f"the model read {model['read_errors']:.0f} bits wrong")
    for name, value in {**parameters, **checks}.items():
        print(f"{name} = {value:.6g}")
    print(f"t_sense_enable_model_ns = {model['t_bitline_ns']:.6g}")
    print(f"split_model_mv = {model['split_mv']:.6g}")
    print(f"t_access_model_ns = {model['t_access_ns']:.6g}")
    if "--model-only" in sys.argv[1:]:
        return

    # A transistor read with wrong bits prints no access time, so read_error_pct
    # is left out and its row fails.
    read_log = run_ngspice(folder, "read", bench_deck(env, "read"))
    errors = measured(read_log, {"read_errors"})["read_errors"]
    transistor = measured(read_log, {"t_access_ns"}) if errors == 0 else None

    print(f"read_errors = {errors:.0f}")
    if transistor:
        print(f"t_access_ns = {transistor['t_access_ns']:.6g}")
        print(f"read_error_pct = {error_pct(model['t_access_ns'], transistor['t_access_ns']):.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
