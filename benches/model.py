#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py: model parameters, model read and transistor read
# ------------------------------------------------------------------------------
"""Command bench of the real-number model, run by signoff at one corner.

Usage: python3 benches/model.py [--model-only]

Simulates the blocks of the read path through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, and the whole macro in power-down, idle and in a write, runs
model/sram16x16.sv in Icarus with the parameters found, runs the transistor
read deck of the same corner, and prints read_error_pct. With --model-only it
simulates the read path's blocks alone and prints the model's read figures.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import generate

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
          "sram_sense_amp", "sram_dout", "sram_precharge", "sram_write_driver", "sram_column", "sram_replica"}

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
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDA", "SIGNOFF_TEMP", "PDK_ROOT"]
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


def latch_node(env, column, node):
    """A node of a column slice's output latch. An extracted slice is flat, so the
    schematic's xdout.q is the net xdout_q there."""
    text = Path(env["SIGNOFF_NETLIST"]).read_text().lower()
    body = text[text.index(".subckt sram_column "):]
    body = body[:body.index(".ends")]
    joiner = "." if re.search(r"(?m)^xdout\s", body) else "_"
    return f"{column}.xdout{joiner}{node}"


def leaf_wires(*nodes):
    """The top netlist's estimated loads on these wires between leaves, with VSS as ground."""
    lines = (ROOT / "spice/sram16x16.sp").read_text().splitlines()
    start = lines.index("* wires between leaves")
    found = []
    for line in lines[start + 1:]:
        if not line.strip():
            break
        words = line.split()
        if {words[1], words[2]} & set(nodes):
            found.append(re.sub(r"\bVSS\b", "0", line))
    if len(found) < len(nodes):
        raise BenchError(f"the top netlist has no load on some of {', '.join(nodes)}")
    return found


def closed(lines, env):
    """A deck's text with the corner's supplies set again after its body.

    The last .param of a name wins, so a deck's own vdd or vdda would otherwise
    override the corner's from the header.
    """
    corner = [f".param vdd={env['SIGNOFF_VDD']}", f".param vdda={env['SIGNOFF_VDDA']}"]
    return "\n".join(list(lines) + corner + [".end"]) + "\n"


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
    lines.append("")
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
    lines += leaf_wires("rwlr", "sae", "pchb", "wrp", "clamp", "iso")
    lines.append("")

    # bitlines on sources
    for bit in range(BITS - 1):
        lines.append(f"vbl{bit} bl{bit} 0 {{vdda}}")
        lines.append(f"vblb{bit} blb{bit} 0 {{vdda*{cell_share(bit):.4f}}}")

    # column 15 with its own loads
    lines.append("xcolumn15 bl15 blb15 pchb wrp sae iso d15 dout15 vdda vddp vdd 0 sram_column")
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
    latch = [latch_node(env, "xcolumn15", node) for node in ("q", "qb")]
    lines.append(f".ic v({latch[0]})=0 v({latch[1]})={{vdd}} v(bl15)={{vdda}} v(blb15)={{vdda}} v(xreplica.rbl)={{vdda}}")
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
    return closed(lines, env)


# ------------------------------------------------------------------------------
# Sense deck: sense amplifier delay and output delay
# ------------------------------------------------------------------------------
# Every column has its bitlines on the extracted array with all wordlines low,
# its own precharge, write driver, sense amplifier and output latch, and SAE
# comes from the replica's driver with all 16 sense amplifiers on it. One read
# stack, sized as a cell's, discharges the low bitline of each column from its
# own wordline, which rises early enough to reach the column's split when SAE
# fires and stays high until the latch has resolved. The wordlines are placed
# from the replica deck's SAE time and the row deck's cell current. The splits
# are measured as SAE starts to rise (10% of VDD), so the table holds what the
# bitlines gave the sense amplifiers, and their kickback is in the delay.
# The output latches start in the opposite state, so that every output changes.

SENSE_PRECHARGE_OFF = 1.0    # ns, pin edge of the precharge gate
SENSE_RWLR = 3.0             # ns, pin edge of the replica wordline
EDGE = 0.1                   # ns, source edges

# The sense and replica decks start (uic) with VDDP up. The kit's MIM capacitor on
# VDDP has an inner node behind its series resistor, which would start at 0 V and
# pull VDDP down to about 0.15 V, and VDDP would then still be charging when SAE
# fires, so that node is held as well.
VDDP_UP = ["v(vddp)={vdd}", "v(xpower.xcdcp.1)={vdd}"]


def sense_columns():
    """(bit, target split in mV, reads one) of all 16 columns.

    Each split is read as a one in an even column and as a zero in the odd
    column after it. BLB of a column lies beside BL of the next, so the two low
    bitlines of a pair fall side by side at the same rate, as in a read, and
    every other pair of neighbours holds two high bitlines.
    """
    columns = []
    for bit in range(BITS):
        index = min(bit // 2, len(SPLITS_MV) - 1)
        columns.append((bit, SPLITS_MV[index], 1 - bit % 2))
    return columns


def sense_deck(env, timing):
    """timing: c_bitline_ff and i_cell_ua from the row deck, t_rwlr_sae_ns and t_wordline_ns from the replica deck."""
    vdd = float(env["SIGNOFF_VDD"])
    columns = sense_columns()
    sae_expected = SENSE_RWLR + EDGE / 2 + timing["t_rwlr_sae_ns"]
    release = sae_expected + 2.0
    stop = sae_expected + 3.5

    lines = ["* model_sense: sense amplifier and output delays on driven bitlines"] + header_lines(env)
    lines.append("")
    lines += ["vvdd vdd 0 {vdd}", "vvdda vdda 0 {vdda}", "vvio vio 0 {vdd}", tied("low", "low", 0), ""]

    # VDDP through the periphery header, which drops as the sense amplifiers fire
    lines.append("xpower low low vddp pchb_power clamp_power iso_power rstb_power cken_power vdd 0 sram_power")
    lines.append("")

    # precharge, replica wordline and the column wordlines
    lines.append(f"vpch pch_s 0 pwl(0 0 {SENSE_PRECHARGE_OFF}n 0 {SENSE_PRECHARGE_OFF + 0.1}n {{vdd}} "
                 f"{release + 0.3:.3f}n {{vdd}} {release + 0.4:.3f}n 0)")
    lines.append("xbpch pchb pch_s vio 0 sg13g2_buf_4")
    lines.append(f"vrwl rwl_s 0 pwl(0 0 {SENSE_RWLR}n 0 {SENSE_RWLR + 0.1}n {{vdd}} {release:.3f}n {{vdd}} {release + 0.1:.3f}n 0)")
    lines.append("xbrwl rwlr rwl_s vio 0 sg13g2_buf_1")
    lines.append(tied("ckhi", "cken", "{vdd}"))
    lines.append("xreplica rwlr pchb cken low sae vdda vddp 0 sram_replica")
    lines += leaf_wires("rwlr", "sae")
    lines.append("")

    # array as the bitline load, every wordline low
    bl = " ".join(f"bl{bit}" for bit in range(BITS))
    blb = " ".join(f"blb{bit}" for bit in range(BITS))
    lows = " ".join(["low"] * (2 * WORDS))
    lines.append(f"xarray {bl} {blb} {lows} vdda 0 sram_array")
    lines.append("")

    # columns
    for bit, split, one in columns:
        low_side = f"blb{bit}" if one else f"bl{bit}"
        lead = timing["c_bitline_ff"] * split * 1e-3 / timing["i_cell_ua"]
        rise = max(sae_expected - lead - timing["t_wordline_ns"] - EDGE / 2, SENSE_PRECHARGE_OFF + 0.5)
        lines.append(f"vcw{bit} cw{bit}_s 0 pwl(0 0 {rise:.3f}n 0 {rise + 0.1:.3f}n {{vdda}} {release:.3f}n {{vdda}} {release + 0.1:.3f}n 0)")
        lines.append(f"xbcw{bit} cw{bit} cw{bit}_s vdda 0 sg13g2_buf_1")
        lines.append(f"xra{bit} {low_side} cw{bit} rs{bit} 0 sg13_lv_nmos w=0.30u l=0.13u   $ a cell's read stack")
        lines.append(f"xrd{bit} rs{bit} vdda 0 0 sg13_lv_nmos w=0.30u l=0.13u")
        lines.append(f"xcolumn{bit} bl{bit} blb{bit} pchb low sae low low dout{bit} vdda vddp vdd 0 sram_column")
        lines.append(f"xload{bit} dload{bit} dout{bit} vio 0 sg13g2_buf_1")
        lines.append(f"xwire{bit} dout{bit} 0 cparasitic c=10f")
    lines.append("")

    # initial states: bitlines precharged, array holding zeros, latches holding the other value
    nodes = [f"v(bl{bit})={{vdda}} v(blb{bit})={{vdda}}" for bit in range(BITS)]
    nodes += [f"v({latch_node(env, f'xcolumn{bit}', 'q')})={'0' if one else '{vdd}'} "
              f"v({latch_node(env, f'xcolumn{bit}', 'qb')})={'{vdd}' if one else '0'}"
              for bit, _, one in columns]
    nodes += [f"v(xarray.xcell{word}_{bit}_q)=0 v(xarray.xcell{word}_{bit}_qb)={{vdda}}"
              for word in range(WORDS) for bit in range(BITS)]
    nodes += ["v(xreplica.rbl)={vdda}", *VDDP_UP]
    for first in range(0, len(nodes), 4):
        lines.append(".ic " + " ".join(nodes[first:first + 4]))
    lines.append("")

    saves = ["v(sae)"]
    for bit, _, _ in columns:
        saves += [f"v(bl{bit})", f"v(blb{bit})", f"v(xcolumn{bit}.setb)", f"v(xcolumn{bit}.rstb)", f"v(dout{bit})"]
    lines.append(".save " + " ".join(saves))
    lines.append(".options method=gear reltol=1e-3 klu")
    lines.append("")

    half = vdd / 2
    lines += [".control", f"tran 0.05n {stop:.3f}n uic", "rusage traniter", f"let half = {half}"]
    lines.append(f"meas tran sae_start when v(sae)={0.1 * vdd} td={SENSE_RWLR}n rise=1")
    for bit, split, one in columns:
        node = f"xcolumn{bit}.setb" if one else f"xcolumn{bit}.rstb"
        high, low = (f"bl{bit}", f"blb{bit}") if one else (f"blb{bit}", f"bl{bit}")
        lines.append(f"meas tran high{bit} find v({high}) at=sae_start")
        lines.append(f"meas tran low{bit} find v({low}) at=sae_start")
        lines.append(f"meas tran sense{bit} trig v(sae) val=$&half td={SENSE_RWLR}n rise=1 targ v({node}) val=$&half td={SENSE_RWLR}n fall=1")
        lines.append(f"meas tran level{bit} find v(dout{bit}) at={stop - 0.1:.3f}n")
    top_one = 2 * (len(SPLITS_MV) - 1)
    top_zero = top_one + 1
    lines.append(f"meas tran out_rise trig v(xcolumn{top_one}.setb) val=$&half td={SENSE_RWLR}n fall=1 "
                 f"targ v(dout{top_one}) val={0.9 * vdd} td={SENSE_RWLR}n rise=1")
    lines.append(f"meas tran out_fall trig v(xcolumn{top_zero}.rstb) val=$&half td={SENSE_RWLR}n fall=1 "
                 f"targ v(dout{top_zero}) val={0.1 * vdd} td={SENSE_RWLR}n fall=1")
    lines.append(".endc")
    return closed(lines, env), columns


# ------------------------------------------------------------------------------
# Replica deck: sense enable timing and replica load
# ------------------------------------------------------------------------------
# The replica, with 16 sense amplifiers on SAE, is timed from the same pin
# edges as in the sense deck to SAE at 10% of VDD, together with a column
# wordline's buffer into one read gate. The precharge then restores the
# replica bitline, and a fixed current drawn from it with the precharge off and
# RWLR low gives its load.

def replica_deck(env):
    vdd = float(env["SIGNOFF_VDD"])
    lines = ["* model_replica: sense enable timing and replica load"] + header_lines(env)
    lines.append("")
    lines += ["vvdd vdd 0 {vdd}", "vvdda vdda 0 {vdda}", "vvio vio 0 {vdd}", tied("low", "low", 0), ""]
    lines.append("xpower low low vddp pchb_power clamp_power iso_power rstb_power cken_power vdd 0 sram_power")
    lines.append(f"vpch pch_s 0 pwl(0 0 {SENSE_PRECHARGE_OFF}n 0 {SENSE_PRECHARGE_OFF + EDGE}n {{vdd}} "
                 f"6.0n {{vdd}} 6.1n 0 7.0n 0 7.1n {{vdd}})")
    lines.append("xbpch pchb pch_s vio 0 sg13g2_buf_4")
    lines.append(f"vrwl rwl_s 0 pwl(0 0 {SENSE_RWLR}n 0 {SENSE_RWLR + EDGE}n {{vdd}} 5.5n {{vdd}} 5.6n 0)")
    lines.append("xbrwl rwlr rwl_s vio 0 sg13g2_buf_1")
    lines.append(tied("ckhi", "cken", "{vdd}"))
    lines.append("xreplica rwlr pchb cken low sae vdda vddp 0 sram_replica")
    lines += leaf_wires("rwlr", "sae")
    for bit in range(BITS):
        lines.append(f"xcolumn{bit} vdda vdda low low sae low low dout{bit} vdda vddp vdd 0 sram_column")
    lines.append(f"vcw cw_s 0 pwl(0 0 {SENSE_RWLR}n 0 {SENSE_RWLR + EDGE}n {{vdda}})")
    lines.append("xbcw cw cw_s vdda 0 sg13g2_buf_1")
    lines.append("xra vdda cw rs 0 sg13_lv_nmos w=0.30u l=0.13u")
    lines.append("xrd rs vdda 0 0 sg13_lv_nmos w=0.30u l=0.13u")
    lines.append(f"iload xreplica.rbl 0 pwl(0 0 7.5n 0 7.51n {INJECTED_UA}u)")
    lines.append(".ic v(xreplica.rbl)={vdda} " + " ".join(VDDP_UP))
    lines.append(".save v(xreplica.rbl) v(rwl_s) v(sae) v(cw_s) v(cw)")
    lines.append(".options method=gear reltol=1e-3 klu")
    lines += [".control", "tran 0.05n 8.6n uic", "rusage traniter", f"let half = {vdd / 2}"]
    # The buffers' outputs start from zero with their inputs low, so they can cross half supply
    # once near 0 ns; the targets are taken only after the pin edges.
    lines.append(f"meas tran rwlr_sae trig v(rwl_s) val=$&half rise=1 targ v(sae) val={0.1 * vdd} td={SENSE_RWLR}n rise=1")
    half_array = float(env["SIGNOFF_VDDA"]) / 2
    lines.append(f"meas tran wordline trig v(cw_s) val={half_array} rise=1 "
                 f"targ v(cw) val={half_array} td={SENSE_RWLR}n rise=1")
    lines.append("meas tran vload_from find v(xreplica.rbl) at=7.5n")
    lines.append("meas tran vload_to find v(xreplica.rbl) at=8.5n")
    lines.append(".endc")
    return closed(lines, env)


# ------------------------------------------------------------------------------
# Supply deck: power-down leakage, idle current and charge per access
# ------------------------------------------------------------------------------
# The whole macro from an operating point in power-down with the leakage
# bench's data, so the power-down state is settled at once. PD falls at 6 ns,
# and the clock stays low until t_PDCLK later. Word 0 is written with its
# complement at 17 ns, the edge at 27 ns carries EN low, and the clock then
# stops. Each charge is taken over the cycle from 1 ns before its edge, less
# the idle current over the same time. The idle current is averaged twice, so
# that the log shows how far it has settled. Steps of up to 0.2 ns carry the
# quiet stretches, as in the march.

SUPPLY_RELEASE = 6.0         # ns
SUPPLY_EDGE = 17.0           # ns, the write's CLK edge, t_PDCLK after the release
SUPPLY_WINDOWS = {"leak": (1.0, 5.5), "write": (16.0, 26.0), "clock": (26.0, 36.0),
                  "settle": (35.0, 38.0), "idle": (38.0, 41.0)}


def supply_bench():
    bench = generate.Bench("supply", "power-down leakage, idle current and charge per write")
    bench.preset = dict(generate.LEAKAGE_PATTERNS["half"])
    bench.powered = False
    bench.strobe = False
    bench.release = SUPPLY_RELEASE
    bench.pd = [(0.0, 1), (SUPPLY_RELEASE, 0)]
    bench.first_edge = SUPPLY_EDGE
    bench.accesses = [generate.Access(True, True, 0, bench.preset[0] ^ 0xFFFF), generate.Access()]
    bench.stop = SUPPLY_WINDOWS["idle"][1] + 0.5
    bench.tmax = "0.2n"
    # The operating point goes straight to gmin stepping: the first Newton attempt fails at the
    # floating read-stack nodes and cost about a quarter of the operating point at ss_cold.
    bench.options += " noopiter"
    for name, (start, stop) in SUPPLY_WINDOWS.items():
        kind = "avg" if name in ("leak", "settle", "idle") else "integ"
        bench.extra += [f"meas tran {name}_vdd {kind} i(vvdd) from={start}n to={stop}n",
                        f"meas tran {name}_vdda {kind} i(vvdda) from={start}n to={stop}n"]
    return bench


def stopped_clock(lines, first, stop):
    """The bench's clock as a PWL that rises first at or after first and falls for the last time before stop."""
    for number, line in enumerate(lines):
        match = re.match(r"^vclk clk_s 0 pulse\(0 \{vdd\} ([0-9.]+)n ([0-9.]+)n ([0-9.]+)n ([0-9.]+)n ([0-9.]+)n\)$", line)
        if match:
            start, edge, _, width, period = (float(value) for value in match.groups())
            points, rise = ["0 0"], start
            while rise < first - 1e-9:
                rise += period
            while rise + edge + width + edge < stop:
                points.append(f"{rise:.3f}n 0 {rise + edge:.3f}n {{vdd}} {rise + edge + width:.3f}n {{vdd}} {rise + 2 * edge + width:.3f}n 0")
                rise += period
            lines[number] = f"vclk clk_s 0 pwl({' '.join(points)})"
            return lines
    raise BenchError("the supply deck has no clock source")


def supply_deck(env):
    bench = supply_bench()
    lines = stopped_clock(generate.deck(bench), SUPPLY_RELEASE + generate.T_PDCLK, SUPPLY_EDGE + 15.5)
    return macro_deck(env, lines)


# ------------------------------------------------------------------------------
# Plain decks: power-down release and the transistor read
# ------------------------------------------------------------------------------

def macro_deck(env, source):
    """A whole-macro deck of benches/ with the netlist in place of the listed blocks' own files."""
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
    while lines and lines[-1].strip() in ("", ".end"):
        lines.pop()
    return closed(lines, env)


def bench_deck(env, name, measures=()):
    """A plain deck of benches/, with more measures and the nodes they read where asked."""
    lines = (ROOT / f"benches/{name}.sp").read_text().splitlines()
    if measures:
        saves = [number for number, line in enumerate(lines) if line.startswith(".save ")]
        ends = [number for number, line in enumerate(lines) if line.strip() == ".endc"]
        if len(saves) != 1 or len(ends) != 1:
            raise BenchError(f"benches/{name}.sp has no single .save and .endc")
        probes = [f"{kind}({node})" for line in measures for kind, node in re.findall(r"\b([vi])\(([^)]+)\)", line)]
        lines[saves[0]] += " " + " ".join(dict.fromkeys(probes))
        lines[ends[0]:ends[0]] = list(measures)
    return macro_deck(env, lines)


# Charge of the second read of the read deck, word 0 after word 15, from 1 ns
# before its edge to 1 ns before the next, so every output changes.
READ_WINDOW = (21.0, 31.0)


def read_charge_measures():
    start, stop = READ_WINDOW
    return [f"meas tran read_vdd integ i(vvdd) from={start}n to={stop}n",
            f"meas tran read_vdda integ i(vvdda) from={start}n to={stop}n"]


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

def run_model(folder, bench, parameters, names):
    """One testbench of model/ around the model, with the parameters as plusargs."""
    kit = Path(os.environ["PDK_ROOT"]) / KIT_VERILOG
    bist = ROOT / "build/sram_bist.v"
    if not bist.exists():
        raise BenchError("build/sram_bist.v is missing: run make bist")
    binary = folder / f"{bench}.vvp"
    sources = [ROOT / f"model/{bench}.sv", ROOT / "model/sram16x16.sv", bist,
               kit / "sg13g2_stdcell.v", kit / "sg13g2_udp.v"]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in sources],
                              capture_output=True, text=True)
    noise = [line for line in compiled.stderr.splitlines() if "sorry: ifnone" not in line]
    (folder / f"{bench}.iverilog.log").write_text(compiled.stderr)
    if compiled.returncode != 0 or noise:
        raise BenchError("iverilog failed: " + " | ".join(noise[:3]))
    supplies = {"vdd_v": float(os.environ["SIGNOFF_VDD"]), "vdda_v": float(os.environ["SIGNOFF_VDDA"])}
    plusargs = [f"+{name}={value:.6g}" for name, value in {**supplies, **parameters}.items()]
    result = subprocess.run(["vvp", "-n", str(binary)] + plusargs, capture_output=True, text=True)
    (folder / f"{bench}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{bench} failed (see {bench}.log)")
    values = figures(result.stdout, prefix="model")
    require(values, names, bench)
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


def sense_timing(parameters, replica_log):
    """What the sense deck needs to place its column wordlines, from the row and replica decks."""
    values = measured(replica_log, {"rwlr_sae", "wordline"})
    timing = {"c_bitline_ff": parameters["c_bitline_ff"], "i_cell_ua": parameters["i_cell0_ua"],
              "t_rwlr_sae_ns": 1e9 * values["rwlr_sae"], "t_wordline_ns": 1e9 * values["wordline"]}
    # Both delays follow their pin edges, and SAE must come before the sense deck releases it.
    if not 0 < timing["t_wordline_ns"] < 1 or not 0 < timing["t_rwlr_sae_ns"] < 3:
        raise BenchError(f"replica deck timing out of range: {timing['t_rwlr_sae_ns']:.4g} ns to SAE, "
                         f"{timing['t_wordline_ns']:.4g} ns through the column wordline buffer")
    return timing


def sense_parameters(log, columns, vdd):
    """The delay table in measured splits, and the output delays.

    Each point of the table takes the smaller split and the slower delay of its two
    polarities, and the points are ordered by split. The offset that the model
    holds a split to is the smallest split that both polarities resolved; a
    column that read wrong has no delay.
    """
    names = {"out_rise", "out_fall", "sae_start"}
    for bit, _, _ in columns:
        names |= {f"high{bit}", f"low{bit}", f"level{bit}"}
    values = measured(log, names)
    right = {bit: (values[f"level{bit}"] > 0.9 * vdd) if one else (values[f"level{bit}"] < 0.1 * vdd)
             for bit, _, one in columns}
    delays = measured(log, {f"sense{bit}" for bit, _, _ in columns if right[bit]})
    count = len(SPLITS_MV)
    points = []
    for index in range(count):
        pair = (2 * index, 2 * index + 1)
        split = 1e3 * min(values[f"high{bit}"] - values[f"low{bit}"] for bit in pair)
        resolved = all(right[bit] for bit in pair)
        points.append((split, 1e9 * worst(delays[f"sense{bit}"] for bit in pair) if resolved else None))
    points.sort()
    splits = [split for split, _ in points]
    if splits[0] <= 0 or any(later - earlier < 0.1 for earlier, later in zip(splits, splits[1:])):
        raise BenchError("the measured splits are not distinct and positive: " + ", ".join(f"{split:.1f}" for split in splits))
    resolved = [time is not None for _, time in points]
    if not any(resolved):
        raise BenchError("no split of the table was resolved in both polarities")
    first = resolved.index(True)
    if not all(resolved[first:]):
        raise BenchError("a split larger than the smallest resolved one read wrong")
    parameters = {"t_output_rise_ns": 1e9 * values["out_rise"], "t_output_fall_ns": 1e9 * values["out_fall"]}
    for index, (split, time) in enumerate(points):
        parameters[f"sense_split{index}_mv"] = split
        parameters[f"t_sense{index}_ns"] = time if time is not None else points[first][1]
    parameters["v_offset_mv"] = splits[first] * 0.999
    return parameters


def replica_parameters(log):
    values = measured(log, {"vload_from", "vload_to"})
    drop = values["vload_from"] - values["vload_to"]
    if drop <= 0.01:
        raise BenchError(f"replica load not measured: its bitline fell {drop:.4f} V")
    return {"c_replica_ff": 1e15 * INJECTED_UA * 1e-6 * 1e-9 / drop}


def supply_parameters(supply_log, read_log):
    """Currents in uA and charges in pC, VDD and VDDA together.

    The charges of an access and of a clock edge without one are taken above the
    idle current over the same time.
    """
    names = {f"{window}_{pin}" for window in SUPPLY_WINDOWS for pin in ("vdd", "vdda")}
    values = measured(supply_log, names)
    values.update(measured(read_log, {"read_vdd", "read_vdda"}))
    total = {window: -(values[f"{window}_vdd"] + values[f"{window}_vdda"]) for window in [*SUPPLY_WINDOWS, "read"]}
    idle_ua = 1e6 * total["idle"]
    parameters = {"i_leakage_ua": 1e6 * total["leak"], "i_idle_ua": idle_ua}
    windows = {**SUPPLY_WINDOWS, "read": READ_WINDOW}
    for kind in ("read", "write", "clock"):
        start, stop = windows[kind]
        parameters[f"q_{kind}_pc"] = 1e12 * total[kind] - idle_ua * (stop - start) * 1e-3
    wrong = [name for name, value in parameters.items() if value <= 0]
    if wrong:
        raise BenchError("not positive: " + ", ".join(f"{name} = {parameters[name]:.4g}" for name in wrong))
    return parameters, {"i_idle_early_ua": 1e6 * total["settle"]}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, env["PDK_ROOT"])
    vdd = float(env["SIGNOFF_VDD"])
    vdda = float(env["SIGNOFF_VDDA"])
    whole = "--model-only" not in sys.argv[1:]

    # read path blocks
    row_log = run_ngspice(folder, "model_row", row_deck(env))
    parameters, checks = row_parameters(row_log, vdda)
    replica_log = run_ngspice(folder, "model_replica", replica_deck(env))
    parameters.update(replica_parameters(replica_log))
    deck, columns = sense_deck(env, sense_timing(parameters, replica_log))
    parameters.update(sense_parameters(run_ngspice(folder, "model_sense", deck), columns, vdd))
    power_log = run_ngspice(folder, "power", bench_deck(env, "power"))
    parameters["t_ready_ns"] = measured(power_log, {"t_ready_ns"})["t_ready_ns"]

    # supplies and the transistor read, whole macro
    if whole:
        supply_log = run_ngspice(folder, "supply", supply_deck(env))
        read_log = run_ngspice(folder, "read", bench_deck(env, "read", read_charge_measures()))
        supply, early = supply_parameters(supply_log, read_log)
        parameters.update(supply)
        checks.update(early)

    model = run_model(folder, "model_read", parameters, ["t_access_ns", "t_bitline_ns", "split_mv", "read_errors"])
    if model["read_errors"] != 0:
        raise BenchError(f"the model read {model['read_errors']:.0f} bits wrong")
    for name, value in {**parameters, **checks}.items():
        print(f"{name} = {value:.6g}")
    print(f"t_sense_enable_model_ns = {model['t_bitline_ns']:.6g}")
    print(f"split_model_mv = {model['split_mv']:.6g}")
    print(f"t_access_model_ns = {model['t_access_ns']:.6g}")
    if not whole:
        return

    supply = run_model(folder, "model_supply", parameters, ["i_pd_ua", "i_avg_ua"])
    print(f"i_pd_model_ua = {supply['i_pd_ua']:.6g}")
    print(f"i_avg_model_ua = {supply['i_avg_ua']:.6g}")

    # A transistor read with wrong bits prints no access time, so read_error_pct
    # is left out and its row fails.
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
