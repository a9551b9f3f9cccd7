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
extracted array, so SAE tracks the slowest column.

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

The table below gives the worst figure of each locked row over its corners and
temperatures, from `signoff run signoff/sram16x16.toml` in the CI run of
commit de7d1bb (`bash .ci/run` in a fresh clone; report in
build/signoff/sram16x16/). Every figure is from the schematic with estimated
wire loads, on transistors. No figure comes from an extracted layout or from
the model yet, because neither exists.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Read access, clock to last DOUT bit | at most 5 ns | 3.71 ns | ss_cold, -40 C | schematic |
| Hold SNM, RWL on, mean - 3 sigma | at least 25% of VDD | 30.89% | ff_hot, 85 C | schematic, 30 samples |
| Write margin, mean - 3 sigma | at least 100 mV | 285.4 mV | sf_hot, -40 C | schematic, 30 samples |
| Wake-up, PD falling to first correct read | at most 20 ns | 14.08 ns | ss_cold, 85 C | schematic |
| Power-down leakage, ff, 1.32 V, 85 C | at most 1 uA | 0.560 uA | ff_hot | schematic |
| Supply current, 50 MHz, reads and writes | at most 200 uA | 121.7 uA | tt | schematic |
| March of 80 operations | passes | passes at every corner (tt, ss_cold, ff_hot, sf_hot, fs_cold) | every corner | schematic |
| Pattern of four words, typical | 0 errors | 0 | tt | schematic |
| Pattern of four words | 0 errors | 0 | every corner | schematic |
| Sense margin, split at SAE minus own offset | at least 0 mV | 468.0 mV | sf_hot, 85 C | schematic, 30 samples |
| Sense amplifier offset, one sigma (stretch) | reported | 9.43 mV | ff_hot (5.81 to 9.43 over the corners) | schematic, 30 samples |
| Retention with VDDA at 0.7 V (stretch) | 0 errors | 0 | ss_cold, ff_hot, both ends | schematic |
| Model against extracted array | within 15% | not built | | |
| Self-test bench, reset test, flow | | not built | | |

The supply current splits into 98.8 uA from VDD and 22.9 uA from VDDA. The
leakage splits into 187 nA from VDD and 374 nA from VDDA, with VDDP at 0.1 mV
and the bitlines settled at 16 mV and 220 mV. The leakage figure is for all
words at 0x0000; other data patterns have not been run. The items still open
are listed in signoff/pending, which CI prints.

Figure 1 shows a read of word 0 at tt and -40 C, made by
`python3 scripts/plot_read.py build/signoff/sram16x16/spec/read/tt_temp_-40 doc/read_tt.png`
from the same run.

![Read waveforms at tt](doc/read_tt.png)

## 5 Sign-off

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

## 6 Set-up and use

Two commands do all the set-up on a fresh machine with the kit, ngspice,
Magic, Netgen, KLayout, Yosys and signoff installed. The first runs the main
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

The read plot of section 4 needs matplotlib (`python3 -m pip install
matplotlib`), which CI does not use.

## 7 Simulation budget

Every whole-macro deck prints ngspice's transient iteration count
(`Transient iterations`) in its run log. The macro with its bench buffers has
about 4,900 transistors, 882 of them in the self-test logic, and one iteration
costs about 30 ms, almost all of it in the device models. The march is held to
35,000 iterations at one corner, and this is not met. MATS+ needs at least 82
cycles, and over the 863 ns transient each 10 ns cycle of the whole macro took
about 720 to 920 iterations, so in the CI run the march took 62,540 iterations
at ss_cold, 64,302 at sf_hot, 67,385 at fs_cold, 75,096 at tt and 79,203 at
ff_hot (build/signoff/sram16x16/spec/march/CORNER/run.log); this stands in
signoff/pending. The march at fs_cold had stopped with "Timestep too small"
until its deck took a 10 aF shunt on every node and Gear integration
(doc/failures/collapsed_periphery_timestep.md); it now runs through and passes.

The whole CI run (`bash .ci/run` in a fresh clone with an empty HOME) took 69
minutes (4,118 s) on 8 cores, of which the specification check took 63 minutes
and the planted fault 5.4 minutes. That is well over the aim of 30 minutes, and
the march sets it: its five corners ran side by side for 35 to 44 minutes each,
as the times of their run folders and logs show.

## 8 Documents

The design review record is doc/design_review.rst, the bitcell's sizing and
leakage record doc/bitcell.md, the record of the corner crossings
doc/crossings.md, and every design failure met so far has a short note in
doc/failures/.
