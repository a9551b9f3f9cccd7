# sram16x16 self-test logic

## 1 Logic and netlist

rtl/sram_bist.sv is synthesised by Yosys to kit cells (scripts/synth_bist.ys,
build/sram_bist.v), and scripts/verilog_to_spice.py writes the SPICE
subcircuit that every whole-macro testbench simulates. The march that it runs
and its pins are described in section 7 of doc/datasheet.md.

Yosys's own `write_spice` was tried on the same netlist, outside CI on a
commit that is not recorded, and gives the same 97 cells and connections only
after about 250 per-design commands, because it cannot do what the converter
does: take each cell's pin order from the kit's SPICE library, connect every
cell's VDD and VSS to VDDP and VSS, name bus bits as the top subcircuit's
ports (ADDR_I0), and fail on undriven nets, multiple drivers, unknown cells
or pins and open inputs. It also wires a constant or an open output straight
to a supply net where the converter places a kit tie cell or names the net.
The converter stays.

## 2 Testbenches

The self-test logic has two Icarus testbenches around the model, run by
scripts/bist_sim.py (command bench `bist_sim`) on the synthesised netlist and
on the RTL, whose counts are added. They are listed below.

| Testbench | Checks |
|---|---|
| model/bist_bench.sv | The 80 operations of MATS+ one by one at the core's side of the multiplexer (address, read or write, data); TEST raised at ten phases of CLK, each giving the whole sequence from word 0; TEST high through three power-downs; two stuck-at bits and two coupling faults in the model's words, each clearing PASS with DONE still rising; the external port with TEST low |
| model/bist_reset.sv | From power-up with X on every input, no output of the self-test logic and neither flag at the pins is X or Z after the reset, with TEST low and with TEST high from power-up |

## 3 Flow

flow/run.py (command bench `bist_flow`) runs the stock OpenROAD flow of
$FLOW_HOME on the RTL for ihp-sg13g2 with the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty of the kit, the nearest to the macro's supply ends,
and a 5% derate, and prints the worst setup and hold slack over both corners
and the routing violations (detailed-route DRC, unrouted and antenna nets).

Before the flow it simulates the control block from $SIGNOFF_NETLIST at ss
1.08 V and ff 1.32 V, each at -40 and 85 C: the clock insertion from the CLK
pin to its input registers and their setup and hold time, each found by a
bisection of eight steps from a 1 ns bracket. The minimum output delay on
the self-test outputs is minus the sum of the largest insertion and the hold
time at each corner, and the maximum is the setup time minus the smallest
insertion.

The figures of the CI run of commit cf4e437 are given below, in ns.

| Figure | Slow | Fast |
|---|---|---|
| Clock insertion, largest and smallest | 0.331, 0.327 | 0.156, 0.142 |
| Register setup and hold | 0.158, -0.070 | 0.070, -0.030 |
| Minimum and maximum output delay | -0.261, -0.170 | -0.126, -0.071 |

In the same run the routed logic had 0 violations, a worst setup slack of
2.849 ns and a worst hold slack of 0.124 ns. The worst hold path is inside
the logic, from the first to the second flop of the TEST synchroniser at the
fast corner. The flow took about 8 minutes on one core (8.3 CPU-minutes in
the budget table of that run).
