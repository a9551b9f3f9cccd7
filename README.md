# sram16x16: 16-word by 16-bit 10T SRAM macro on IHP SG13G2

## 1 Design

sram16x16 is a synchronous single-port SRAM of 16 words by 16 bits for a
power-management chip, built at transistor level from the sg13_lv devices of
IHP SG13G2 for 1.08 to 1.32 V and -40 to 85 C. Every word is one row of 16
differential-read 10T cells. A cell writes through its 6T core on WWL and reads
through two NMOS stacks on RWL, one gated by each storage node, so a read
discharges BL or BLB without touching the storage nodes. Every column has its
own precharge, write driver, latch sense amplifier and output latch, and a
replica column times the sense amplifiers.

The periphery runs from VDDP, which an on-macro PMOS header switches from VDD.
In power-down the header is off, VDDP is discharged to 0 V, the array stays on
VDDA, every wordline is clamped low, the precharge gates are held off, SAE is
held low, and DOUT, DONE and PASS are forced low, all from a small always-on
part on VDD. A MATS+ self-test, the only logic of the macro, runs while TEST
is high and reports on DONE and PASS.

The bitcell array is drawn in Magic and simulated from its extracted netlist
in every whole-macro testbench. The periphery and the replica column are
schematics with estimated wire loads, and the replica's loads follow the
extracted array, so SAE tracks the slowest column. A real-number
SystemVerilog model of the macro takes its timing from block simulations at
each corner and is held against the transistor read (section 5), and the
macro's datasheet is doc/datasheet.md.

```
            CLK EN WE ADDR DIN         TEST           PD
                 |                       |             |
          +------v-----------------------v---+   +-----v---------------+
          | sram_bist: port mux, MATS+ march |   | sram_power (VDD)    |
          +------+---------------------------+   | header, VDDP        |
                 |                               | discharge, ready,   |
          +------v----------------------+        | clamps, isolation,  |
          | sram_control: clock gate,   |<-------| precharge hold      |
          | registers, RDP WRP PCHOFF   |        +---+---------+-------+
          +---+-------------------+-----+            |         |
              |                   |                 PCHB     CLAMP, ISO
   +----------v--------+   +------v--------------------v--------+
   | sram_decoder      |   | sram_precharge, sram_write_driver   |
   | RWL/WWL drivers   |   | (16 columns)                        |
   +------+------------+   +------+-------------------------------+
          | RWL WWL (clamped by sram_wl_clamp)    | BL BLB
   +------v-----------------------------------------v--+   +-------------+
   | sram_array: 16 x 16 sram_bitcell on VDDA          |   | sram_replica|
   +-----------------------------------------------+---+   +------+------+
                                                   |              | SAE
                         +-------------------------v--------------v-+
                         | sram_sense_amp, sram_dout (16 columns)   |---> DOUT
                         +------------------------------------------+
```

## 2 Ports

The macro has the ports below. A rising CLK edge samples EN, WE, ADDR and DIN
and starts one access.

| Port | Direction | Function |
|---|---|---|
| CLK | in | Rising edge starts an access |
| EN | in | Access enable. EN must be low at every CLK edge from PD rising until t_PDCLK after PD falls |
| WE | in | High writes DIN, low reads |
| ADDR[3:0] | in | Word address |
| DIN[15:0] | in | Write data |
| DOUT[15:0] | out | Read data, held until the next read, low in power-down |
| PD | in | Power-down, asynchronous, active high |
| TEST | in | High runs the march, low holds the self-test logic in reset |
| DONE | out | March finished |
| PASS | out | March passed, valid while DONE is high |
| VDD | supply | Periphery and always-on logic, 1.08 to 1.32 V |
| VDDA | supply | Array, equal to VDD in operation, down to 0.7 V in power-down |
| VSS | ground | Common ground |

The timing rules below hold at every corner. The minimum cycle is the one that
every whole-macro testbench runs at every corner; a shorter one is not
simulated. The access flag's delay chain also delays its falling edge, so at
ss_cold edges closer than about 6 to 7 ns can give a runt wordline.

| Parameter | Value | Note |
|---|---|---|
| Minimum cycle | 10 ns | read, pattern, march and wake-up testbenches |
| Cycle at the supply current row | 20 ns | 50 MHz, reads and writes alternating |
| t_PDCLK | 10.5 ns | PD falling to the first CLK edge that may carry EN high |

The wake-up testbench clocks its first read at t_PDCLK after PD falls.

## 3 Layout

The bitcell array is drawn by layout/sram_array.tcl from the kit's Magic
device generators (`make layout` writes build/layout/sram_array.gds). One
bitcell is drawn once, with its two halves mirror images of each other, and
placed 16 by 16 with every second row mirrored, so neighbouring rows share
their VDDA and VSS rails and their N-well. Bitlines run vertically on Metal2
and wordlines horizontally on Metal3. Five strap columns, at both edges and
after every fourth column, carry the substrate ties on VSS, the N-well ties
on VDDA and vertical Metal2 straps of both supplies. The array's own
configuration, signoff/sram_array.toml, holds it to the kit's DRC deck, to
LVS against spice/sram_array.sp and to one row of its own (the bitline split
0.8 ns after RWL).

The dimensions below are those of the drawn layout.

| Item | Value |
|---|---|
| Bitcell | 5.40 um by 3.56 um, 19.2 um2 |
| Strap column | 1.60 um wide, 5 in all |
| Array, bounding box | 94.40 um by 57.32 um, 5,411 um2 |
| Bitline capacitance, extracted | 12.8 fF inside, 14.7 fF beside a strap |
| Wordline capacitance, extracted | 17.7 to 23.3 fF |

`make kit-rules` measures two of the kit's rules on the drawn GDS with the
project's own script (scripts/kit_rules.py): every N+ area outside a well
lies within 20 um of a substrate tie (LU.b), and the space beside a wide line
on Metal1 to Metal5 and TopMetal2. The array's worst distance to a tie is
10.7 um, and it has no line wide enough for the wide-line rules.

Figures 1 and 2 show the array and one bitcell, made by `python3
scripts/plot_layout.py build/layout/sram_array.gds`.

![Bitcell array](doc/array_layout.png)

![Bitcell](doc/bitcell_layout.png)

## 4 Results

The table below gives the worst figure of each row over its corners,
temperatures and samples, from `signoff run` in the CI run of commit cf4e437
(`bash .ci/run` in a fresh clone with an empty HOME, which ended SIGNOFF PASS
on both configurations; the tables are build/signoff/NAME/spec/table.md).
The whole-macro rows simulate the array from its extracted netlist, with the
periphery and the replica column as schematics. The cell, column and power
rows simulate schematics, whose wire loads are the extracted ones where the
array sets them. The model rows come from the real-number model with the
parameters of its block simulations at the same corner (section 5), and the
self-test rows from Icarus and the OpenROAD flow (section 6).

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Read access, clock to last DOUT bit | at most 5 ns | 4.22 ns | ss_cold, -40 C | extracted array |
| Hold SNM, RWL on, mean - 3 sigma | at least 25% of VDD | 30.89% | ff_hot, 85 C | schematic, 30 samples |
| Write margin, mean - 3 sigma | at least 100 mV | 285.4 mV | sf_hot, -40 C | schematic, 30 samples |
| Wake-up, PD falling to first correct read | at most 20 ns | 14.62 ns | ss_cold, -40 C | extracted array |
| Power-down leakage, ff, 1.32 V, 85 C, mixed columns | at most 1 uA | 0.560 uA | ff_hot | extracted array |
| Supply current, 50 MHz, reads and writes | at most 200 uA | 125.7 uA | tt | extracted array |
| March of 80 operations | passes | passes at every corner | every corner | extracted array |
| Pattern of four words, typical | 0 errors | 0 | tt | extracted array |
| Pattern of four words | 0 errors | 0 | every corner | extracted array |
| Sense margin, split at SAE minus own offset | at least 0 mV | 395.1 mV | sf_hot, 85 C | schematic, 30 samples |
| Column reads and writes, every sample | 1 | 1 | every sample | schematic, 30 samples |
| Write time, WWL to the cell node at half VDDA | at most 0.95 ns | 0.62 ns | ss_cold, -40 C | schematic |
| Retention SNM at 0.7 V, mean - 3 sigma | at least 175 mV | 252.5 mV | fs_cold, 85 C | schematic, 30 samples |
| Ready after PD falls | at most 6 ns | 4.21 ns | ss_cold, 85 C | schematic |
| Bitline split 0.8 ns after RWL (array) | at least 60 mV | 629.6 mV | ss_cold, 85 C | extracted array |
| Sense amplifier offset, one sigma (stretch) | reported | 9.43 mV | ff_hot (5.81 to 9.43 over the corners) | schematic, 30 samples |
| Retention with VDDA at 0.7 V (stretch) | 0 errors | 0 | ss_cold, ff_hot, both ends | extracted array |
| Model read access against the extracted array | within 15% | 6.12% | ss_cold | model and extracted array |
| Model read access (project row) | at most 5 ns | 4.00 ns | ss_cold | model |
| Self-test bench around the model | 0 failures | 0 | netlist and RTL | logic, Icarus |
| Self-test outputs unknown after reset | 0 | 0 | netlist and RTL | logic, Icarus |
| Self-test setup slack, 5% derate | at least 0 ns | 2.849 ns | slow Liberty | routed logic |
| Self-test hold slack, 5% derate | at least 0 ns | 0.124 ns | fast Liberty | routed logic |
| Self-test routing and DRC violations | 0 | 0 | | routed logic |

Every figure of the transistor rows is the one of the CI run of commit
f41d3ce, to the digits printed, although the read, pattern, wake-up, current
and retention decks now end at the clock edge after their last access
instead of a cycle later (section 9). The leakage testbench stores eight ones
and eight zeros in every column, and
gives 0.560 uA (0.594 uA in the CI run of commit 3cdaa03; of the two changes
since then, only the replica's load cells, which no longer carry storage inverters
on VDDA, touch a supply that is on in power-down). The same deck with other
data, run outside CI at ff_hot on commit a23ee9b (doc/crossings.md), gave
0.528 uA with all zeros or all ones and 0.552 uA with four ones in every
column, and 2 us of power-down instead of 100 ns changed the figure by 0.012%.
In power-down VDDP sits at 0.2 mV and DONE
and PASS below 0.1 mV. The array's configuration passes DRC and LVS, and its
split row is met at every corner. The items still open are listed in
signoff/pending, which CI prints.

The sense margin's worst moved from 435.9 mV in the CI run of commit 3cdaa03
to 395.1 mV, both at sf_hot and 85 C. The likely cause is the replica's load
cells: the replica's discharge stacks and detector follow them in its
netlist, and with 112 devices fewer ahead of them they take other mismatch
values at the same fixed seeds; without mismatch the SAE delay of the column
testbench at tt moved by 0.03 ps (452.89 to 452.92 ps). In one of the 300
column runs (ss_cold, -40 C, sample 24) one operating point converged only
through ngspice's transient fallback, which signoff notes; that run's figures
(margin 571.1 mV, column_ok 1) lie among the others.

The write time row is the write driver's own testbench (benches/write.sp): one
column with the extracted loads writes a 1 and then a 0 into its cell, with a
kit buf_1 on WWL as in the column testbench, and the limit is three quarters of
the shortest write wordline pulse that the control gives, 1.27 ns at ff_hot
(measured on word 3 in a run of the ff_hot pattern deck of the CI run of
commit 2cda56f, with the wordline and write phase widths added as measures). The planted write driver with
its data swapped fails this row: its cell never takes the written state, so no
write time is printed.

The crossings in doc/crossings.md ran outside CI. All but the march ran on
commit a23ee9b, whose circuit is that of the CI run above, and every row they
hold is met. The five march crossings ran on commit cf4e437: ff_cold, fs_hot
and tt_cold pass, and ss_hot and sf_cold stopped with "Timestep too small" at
785.9 ns and 424.4 ns (doc/failures/march_crossing_timestep.md). They had all
passed on commit 82602c9. signoff/pending lists the two.

Figure 3 shows a read of word 0 at tt and -40 C, made by
`python3 scripts/plot_read.py build/signoff/sram16x16/spec/read/tt_temp_-40 doc/read_tt.png`
from the CI run of commit de7d1bb, with the schematic array of the first cut.
It has not been made again from the extracted array.

![Read waveforms at tt](doc/read_tt.png)

## 5 Model

model/sram16x16.sv is a real-number SystemVerilog model of the macro with the
macro's ports, the supplies VDD, VDDA and VSS as `real` inputs. It holds the
16 words, instantiates the self-test logic, and models power-down, the
periphery's ready, t_PDCLK, retention and the supply currents. DOUT goes to X
when a port rule is broken (an access before t_PDCLK, or an unknown EN, WE or
ADDR at an edge) and after a wake until the first read, since the output
latches come up in any state.

The read access is the sum of four delays:

```
t_access  = t_clock_wordline + t_bitline + t_sense(split) + t_output
t_bitline = t_replica_edge + t_wordline_rise / 2
          + integral from v_trip to VDDA of c_replica dV / (2 i_cell(V))
          + t_detector
split     = integral over t_bitline of i_cell(v_bl) / c_bitline dt
```

The replica's two read stacks discharge its bitline at twice a cell's rate
until the detector trips, and the bitline voltages are integrated as `real`
quantities in 1 ps steps. t_sense is interpolated in the logarithm of the
split, and the rising and falling DOUT bits take their own output delays. A
split below the smallest one that the sense deck resolved in both
polarities gives X.

The model bench (benches/model.py, command bench `model`) takes every timing
parameter from block simulations of the same corner, through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, which hold the extracted array. Its
decks are listed below.

| Deck | Blocks | Parameters |
|---|---|---|
| model_row | sram_power, sram_control, sram_decoder, sram_wl_clamp, the extracted array, the replica, one column's precharge, write driver, sense amplifier and output | t_clock_wordline, t_wordline_rise, t_replica_edge, v_trip, t_detector, i_cell(V) at nine bitline voltages (BLB of columns 0 to 8 on sources), c_bitline (10 uA drawn from BLB of column 15 while the precharge is off) |
| model_sense | sram_power (VDDP through its header), the replica, 16 sense amplifiers and output latches with their DOUT loads | c_replica (10 uA drawn from its bitline), t_sense at splits of 25 to 800 mV in both polarities (the slower taken), t_output rising and falling |
| power | benches/power.sp | t_ready |
| read | benches/read.sp | the transistor read access at the same corner |

The bench runs the model in Icarus (model/model_read.sv, the read deck's
schedule), and prints the model's read access, the transistor read access
and read_error_pct. A second command bench, model_read, runs the same block
decks and the model without the transistor read, and its model read access
is held to the specification's 5 ns at every corner by the project row
model_read_access. The planted model fault reruns that bench alone.

The figures of the model bench in the CI run of commit cf4e437 are given
below, each at the corner's own temperature.

| Corner | Model read access | Transistor read access | Error |
|---|---|---|---|
| tt, 25 C | 2.397 ns | 2.496 ns | 3.97% |
| ss_cold, -40 C | 3.997 ns | 4.258 ns | 6.12% |
| ff_hot, 85 C | 1.663 ns | 1.674 ns | 0.68% |
| sf_hot, 85 C | 2.961 ns | 3.123 ns | 5.18% |
| fs_cold, -40 C | 3.130 ns | 3.329 ns | 5.98% |

The model reads short at every corner. Part of it is the header: the row
deck carries only the control, decoder and replica on VDDP, and the sense
deck only the sense amplifiers and outputs, while in the macro all of them
draw on VDDP together (doc/failures/model_ideal_vddp.md). The bench's own
transistor read at ss_cold and -40 C gave 4.258 ns, 0.8% above the read
row's 4.223 ns from the same deck at the same point. The two runs take their
cell netlists as signoff writes them for a command and for a deck, and the
difference was not traced further.

With the planted output pull-up, the sense deck gave a rising output delay of
0.97 ns (ff_hot) to 1.91 ns (ss_cold), and the model read access rose to
2.33 to 5.19 ns, so model_read_access failed at ss_cold (faults run of the
CI run of commit cf4e437). The margin of that catch is 0.19 ns. Weaker slips
were tried on the block decks at ss_cold first and moved the model read
access too little to fail the row: the sense amplifier's tail drawn at
0.06 um or at ten times its length (4.31 to 4.35 ns), the output pull-up alone
at 0.15 um (4.35 ns), the control's clock tree on a buf_1 (4.40 ns), and the
address setup delay on a dlygate4sd3 (4.25 ns). A row driver's series pull-up
at 0.14 um kept the read wordline below half supply within its phase at
ss_cold, so the row deck measured nothing and the bench stopped, which is no
catch.
The defaults of the model's parameters are the bench's figures at tt and
25 C. Its supply currents are not simulated by the bench: they take the
leakage and supply current rows of the CI run of commit f41d3ce.

## 6 Self-test logic

rtl/sram_bist.sv is synthesised by Yosys to kit cells (scripts/synth_bist.ys,
build/sram_bist.v), and scripts/verilog_to_spice.py writes the SPICE
subcircuit that every whole-macro testbench simulates. Yosys's own
`write_spice` was tried on the same netlist and gives the same 97 cells and
connections only after about 250 per-design commands, because it cannot do
what the converter does: take each cell's pin order from the kit's SPICE
library, connect every cell's VDD and VSS to VDDP and VSS, name bus bits as
the top subcircuit's ports (ADDR_I0), and fail on undriven nets, multiple
drivers, unknown cells or pins and open inputs. It also wires a constant or
an open output straight to a supply net where the converter places a kit tie
cell or names the net. The converter stays.

The self-test logic has two Icarus testbenches around the model, run by
scripts/bist_sim.py (command bench `bist_sim`) on the synthesised netlist and
on the RTL, whose counts are added.

| Testbench | Checks |
|---|---|
| model/bist_bench.sv | The 80 operations of MATS+ one by one at the core's side of the multiplexer (address, read or write, data); TEST raised at ten phases of CLK, each giving the whole sequence from word 0; TEST high through three power-downs; two stuck-at bits and two coupling faults in the model's words, each clearing PASS with DONE still rising; the external port with TEST low |
| model/bist_reset.sv | From power-up with X on every input, no output of the self-test logic and neither flag at the pins is X or Z after the reset, with TEST low and with TEST high from power-up |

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
insertion. The figures of
the CI run of commit cf4e437 are given below, in ns.

| Figure | Slow | Fast |
|---|---|---|
| Clock insertion, largest and smallest | 0.331, 0.327 | 0.156, 0.142 |
| Register setup and hold | 0.158, -0.070 | 0.070, -0.030 |
| Minimum and maximum output delay | -0.261, -0.170 | -0.126, -0.071 |

The routed logic has 0 violations, a worst setup slack of 2.849 ns and a
worst hold slack of 0.124 ns. The worst hold path is inside the logic, from
the first to the second flop of the TEST synchroniser at the fast corner. The
flow takes about 8 minutes on one core.

## 7 Sign-off

The project is judged by `signoff`, a sign-off command that the project needs
and that is installed on the development machines (`signoff help`). Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
item that failed is listed in signoff/pending, with its reason. The limits are
the specification's, in the project's copies of the locked files, which
`signoff run` compares with the lock. There are two configurations.

| Configuration | Kind | Judges |
|---|---|---|
| signoff/sram16x16.toml | models | Every row of the macro on transistors, with the array from its extracted netlist |
| signoff/sram_array.toml | analog | DRC, LVS and extraction of the drawn array, and its read_split row |

The planted faults below are patches that signoff applies to a copy of the
project, each of which must turn a passing row into a failing one.

| Fault | Slip | Row it fails |
|---|---|---|
| tests/faults/write_driver_data_swapped.patch | The write driver's data and its complement swapped | write_time |
| tests/faults/header_narrow.patch | The periphery header drawn with one finger instead of ten | power_ready |
| tests/faults/dout_pullup_narrow.patch | The output stage's series pull-up pair drawn at 0.15 um instead of 1.5 um | model_read_access, through the model's output delay from its sense deck (at ss_cold) |
| tests/faults/bist_descending_order.patch | The descending element of the march not inverting the address | bist_bench |
| tests/faults/array_strap_spacing.patch (sram_array) | The strap columns placed after every eighth column instead of every fourth, so diffusions lie more than 20 um from a tie | the array's DRC |

## 8 Set-up and use

Two commands do all the set-up on a fresh machine with the kit, ngspice,
Magic, Netgen, KLayout, Yosys, Icarus, OpenROAD with its flow scripts
($FLOW_HOME) and signoff installed. The first runs the main
job, the read testbench at the typical corner on the extracted array, and the
second passes the tests that CI runs:

```
make read
bash .ci/run
```

The make targets are listed below.

| Target | What it does |
|---|---|
| `make` | Synthesises the self-test logic to kit cells (build/sram_bist.sp), draws the array (build/layout/sram_array.gds) and checks that the generated netlists and decks match their generators (spice/generate.py, benches/generate.py) |
| `make test` | The project's own tests |
| `make kit-rules` | LU.b and the wide-line space rules on the drawn array |
| `make signoff` | `signoff run` on every configuration in signoff/, side by side |
| `make crossings` | The corner crossings outside CI, recorded in doc/crossings.md |
| `make sweeps` | Read access over supply and temperature and leakage over temperature, outside CI, recorded in doc/sweep_read.csv and doc/sweep_leakage.csv |
| `make pin-timing` | Setup and hold of the input pins at four corners, outside CI, recorded in doc/pin_timing.csv |
| `make curves` | The datasheet's curves from the sweep records and from build/signoff/sram16x16 |

The plots (the read plot of section 4 and `make curves`) need matplotlib
(`python3 -m pip install matplotlib`), which CI does not use.

## 9 Simulation budget

Every whole-macro testbench prints ngspice's transient iteration count
(`Transient iterations`) in its run log. The macro with its bench buffers has
5,212 transistors in the march deck without the bench's buffers, 820 of
them in the self-test logic, and
with the extracted array almost all of an iteration's cost is in the device
models (86% of the transient of a 150 ns run of the march deck of commit
2cda56f at tt was spent loading the devices). The table below is made by
`python3 scripts/budget.py build/signoff/sram16x16 build/signoff/sram_array`
from the CI run of commit cf4e437 (`bash .ci/run` in a fresh clone with an
empty HOME, 8 cores). A run's CPU time is taken as the wall time of its
single-threaded ngspice run, or of a command bench's command, from the
writing of its deck or command line to the last write of its log, so it
grows when the machine is loaded. A command bench's iterations are those of
its own ngspice decks. The planted faults' runs are not in the table.

| Configuration | Bench | Runs | Iterations | CPU-minutes | Longest run (min) |
|---|---|---|---|---|---|
| sram16x16 | bist_flow | 1 | not printed | 8.3 | 8.3 |
| sram16x16 | bist_sim | 1 | not printed | 0.1 | 0.1 |
| sram16x16 | column | 300 | not printed | 56.6 | 0.3 |
| sram16x16 | current | 1 | 7,403 | 4.6 | 4.6 |
| sram16x16 | hold_snm | 300 | not printed | 9.8 | 0.1 |
| sram16x16 | leakage | 1 | 1,560 | 2.1 | 2.1 |
| sram16x16 | march | 5 | 336,357 | 200.4 | 43.5 |
| sram16x16 | model | 5 | 39,357 | 15.7 | 3.6 |
| sram16x16 | model_read | 5 | 22,175 | 4.1 | 0.9 |
| sram16x16 | pattern | 5 | 37,837 | 23.3 | 5.2 |
| sram16x16 | power | 10 | 13,754 | 0.2 | 0.0 |
| sram16x16 | read | 10 | 33,895 | 27.1 | 3.1 |
| sram16x16 | retention | 4 | 6,955 | 8.8 | 2.5 |
| sram16x16 | retention_snm | 300 | not printed | 3.8 | 0.0 |
| sram16x16 | sa_offset | 150 | not printed | 7.3 | 0.1 |
| sram16x16 | wakeup | 10 | 15,643 | 19.0 | 2.2 |
| sram16x16 | write | 10 | not printed | 0.3 | 0.0 |
| sram16x16 | write_margin | 300 | not printed | 8.1 | 0.0 |
| sram_array | array_split | 10 | 8,301 | 7.6 | 0.9 |
| all | all | 1428 | | 407.1 | |

The whole CI run took 54 minutes (3,250 s) on 8 cores: 51.5 minutes of
sign-off runs and 2.6 minutes of planted faults. That is under the 60-minute
bound of the plan and over the specification's aim of 30 minutes and 250
CPU-minutes. The march sets it: its five runs started 7.7 to 9.3 minutes in,
after the runs of the locked rows listed before it, and took 37.8 to 43.5
minutes each (63,290 at ss_cold, 63,631 at sf_hot, 64,682 at fs_cold, 71,774
at tt and 72,980 at ff_hot iterations, about 35 ms an iteration). The march
is held to 35,000 iterations at one corner, and this is not met; it stands in
signoff/pending. The model, model_read, bist_sim and bist_flow benches added
28 CPU-minutes to the run of commit f41d3ce.

The first CI run with the model and the self-test flow, of commit 75ae702,
took about 67 minutes and failed (doc/failures/ci_over_an_hour.md,
model_ready_rounding.md and flow_parallel_make.md). The changes below were
made for the run of commit cf4e437.

| Change | Effect |
|---|---|
| The model's own read access is judged on a bench of its own, model_read, which runs the block decks and the model without the transistor read | the planted model fault took about 2.5 minutes at the end of the run instead of 7.5 |
| The read, pattern, wake-up, current and retention decks end at the clock edge after their last access, 0.2 ns after its strobe, instead of one idle cycle later | iterations 11.5% fewer in read, 20.7% in wakeup, 5.5% in pattern, 8.0% in current and 19.1% in retention; every figure of these rows as in the run of commit f41d3ce |
| Nothing else runs on the machine during CI | with the two changes above, the march took 37.8 to 43.5 minutes a corner instead of 44 to 50 |

Earlier, against the CI run of commit 3cdaa03 (69 minutes, 537 CPU-minutes),
two changes were made to the circuit for the run of commit f41d3ce, each
judged by its figures at every corner in that run. The iteration counts compare exactly; the CPU-minutes also
follow the machine, which ran the march decks at 48 ms an iteration in that
run and at about 34 ms in that of commit f41d3ce, with about 3% fewer transistors. With
both changes the march took from 0.01% fewer (ff_hot) to 1.1% more (ss_cold)
iterations than in that run, and DONE rose at 822.2 to 823.1 ns over the five
corners (822.2 to 823.2 ns in the CI run of commit 2cda56f).

| Change | Effect |
|---|---|
| The replica's 16 load cells keep only the three devices each that touch its bitline (write access, read access, read data), tied as a stored one, in place of whole bitcells | 112 transistors fewer in every deck with the replica; one column run at tt took 9.2 s instead of 14.8 s outside CI, and the column testbench 56.6 CPU-minutes instead of 114.4 in CI; SAE at tt without mismatch moved by 0.03 ps; leakage 0.560 uA instead of 0.594 uA; the sense margin's worst 395.1 mV instead of 435.9 mV (section 4) |
| The self-test compare takes its read cycle from write_phase and its expected value from the element, in place of two pipeline registers | 66 transistors fewer in the self-test logic (886 to 820) |

Tried and taken out again, with their notes in doc/failures/:

- Light input registers (an 18-transistor static register in place of 21 of
  the kit's 32-transistor flip-flops, 472 transistors fewer with the two
  changes above) with a 1 ns maximum step in the march: the march took 2% to
  4% fewer iterations where it ran through, but stopped with "Timestep too
  small" at ss_cold, at sf_hot once its node shunt was raised to 0.1 fF, and
  in the crossing at ff_cold (cold_march_timestep.md).
- chgtol raised to 3e-14 or 1e-13, a sine clock, slower clock edges, itl4,
  abstol, vntol, gmin and node shunts, on the first 62 to 300 ns of the march
  (loose_tolerance.md): none cut the iterations without stopping a run.

Earlier, against the CI run of commit 2cda56f (71 minutes, 4,269 s), the changes
below were made, each judged by its figures at every corner; the iteration
counts are exact, while the CPU-minutes of the two runs differ also with the
machine's load (the same march decks took 40 ms an iteration when run side
by side outside CI, and 48 ms in the CI run of commit 3cdaa03).

| Change | Effect |
|---|---|
| Bench inputs that hold one level are tied to their rail instead of driven by a kit buffer | 92 transistors fewer in the march deck; read figures moved by at most 0.25% |
| Powered testbenches start from zero with PD high and wake at 1 ns, instead of powering up and taking a PD pulse from 1 to 8 ns; the first access is at 12 ns instead of 20 | read 8% to 14% fewer iterations, pattern 4% to 7%, current 4%; read figures moved by at most 0.25% |
| The self-test reset is buffered (doc/failures/slow_self_test_reset.md), the march stops 16 ns earlier and takes a 0.2 ns maximum step | march iterations from 3% more (ss_cold) to 5.4% fewer (ff_hot); DONE within 8 ps of its earlier time at every corner |
| The column testbench's offset search takes seven steps over +-64 mV instead of eight over +-128 mV, with the same 1 mV bracket | the worst sense margin stays at 435.9 mV |
| The wake-up and retention testbenches carry a 1 POhm shunt on every node, since their operating points in power-down are singular at the floating read-stack nodes | the retention run at ss_cold and -40 C took 148 s instead of 508 s; wake-up times moved by at most 0.13%, and its iterations by -0.2% to +3.4% |
| The write driver's planted fault is aimed at the write testbench's row instead of the whole-macro pattern at tt | the faults took 9 s instead of six minutes after the other runs |
| `make check` runs the tests and the kit rules beside the sign-off | about a minute |

The 0.2 ns maximum step of the march saved no iterations that could be told
from the other changes. It stays because it is the setting with which the
buffered march ran at all five corners; with the default step and without the
buffer the march had passed, and with a larger step or looser truncation it
stopped (doc/failures/loose_tolerance.md). Gear integration at reltol = 1e-3
stays in every whole-macro deck. The cost that remains is the march's: about
63,000 to 73,000 iterations of 5,212 transistors. In the 150 ns run
named above ngspice took 4.4 Newton iterations a time point and rejected one
time point in five at the truncation test. In the first 80 ns of the same
deck with a 1 ns maximum step, each active cycle took about 120 time points:
about 20 at each clock edge and 70 in the 4.5 ns of the access, and only a few
in the idle rest of the cycle.

## 10 Documents

The macro's datasheet is doc/datasheet.md. The design review record is
doc/design_review.rst, the bitcell's sizing and
leakage record doc/bitcell.md, the record of the corner crossings
doc/crossings.md, and every design failure met so far has a short note in
doc/failures/.
