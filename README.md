# sram16x16: 16-word by 16-bit 10T SRAM macro on IHP SG13G2

sram16x16 is a synchronous single-port SRAM of 16 words by 16 bits for a
power-management chip, built at transistor level from the sg13_lv devices of
IHP SG13G2 for 1.08 to 1.32 V and -40 to 85 C. Every word is one row of 16
differential-read 10T cells, and every column has its own precharge, write
driver, latch sense amplifier and output latch, timed by a replica column.
The periphery runs from VDDP behind an on-macro PMOS header with a MIM
decoupling capacitor, which is off in power-down while the array keeps its
data on VDDA. A MATS+ self-test, the only logic of the macro, runs while TEST
is high. The array, the column slices and the replica column are drawn in
Magic and simulated extracted; the control, decoder, clamps and power block
are schematics. A real-number SystemVerilog model takes its timing from block
simulations at each corner. The datasheet is [doc/datasheet.md](doc/datasheet.md).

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
              |                   | D, WRP          PCHB     CLAMP, ISO
   +----------v--------+          |            (to the slices and the replica)
   | sram_decoder      |          |
   | RWL/WWL drivers   |          |
   +------+------------+          |
          | RWL WWL (clamped by sram_wl_clamp)
   +------v-----------------------------------------+   +--------------+
   | sram_array: 16 x 16 sram_bitcell on VDDA       |   | sram_replica |
   +------+-----------------------------------------+   +------+-------+
          | BL BLB                                             | SAE
   +------v----------------------------------------------------v-------+
   | sram_column x16: precharge, write driver, sense amplifier and     |---> DOUT
   | output latch of one column                                        |
   +-------------------------------------------------------------------+
```

## 1 Results

The worst figure of each row over its corners, temperatures and samples,
from `signoff run` in the CI run of commit 6ff978f (a fresh clone with an
empty HOME, 8 cores), in which all four configurations ended SIGNOFF PASS.
Source says which views a row simulates: the drawn array, column slices and
replica from their extracted netlists, the rest as schematics.

| Row | Limit | Worst | Where | Source | Run |
|---|---|---|---|---|---|
| Read access, clock to last DOUT bit | at most 5 ns | 3.89 ns | ss_cold, -40 C | extracted array, slices, replica | CI 6ff978f, read |
| Hold SNM, RWL on, mean - 3 sigma | at least 25% of VDD | 30.89% | ff_hot, 85 C | schematic, 30 samples | CI 6ff978f, hold_snm |
| Write margin, mean - 3 sigma | at least 100 mV | 285.4 mV | sf_hot, -40 C | schematic, 30 samples | CI 6ff978f, write_margin |
| Wake-up, PD falling to first correct read | at most 20 ns | 14.33 ns | ss_cold, -40 C | extracted array, slices, replica | CI 6ff978f, wakeup |
| Power-down leakage, ff, 1.32 V, 85 C, mixed columns | at most 1 uA | 0.646 uA | ff_hot | extracted array, slices, replica | CI 6ff978f, leakage |
| Supply current, 50 MHz, reads and writes | at most 200 uA | 137.8 uA | tt | extracted array, slices, replica | CI 6ff978f, current |
| March of 80 operations | passes | passes | every corner | extracted array, slices, replica | CI 6ff978f, march |
| Pattern of four words, typical | 0 errors | 0 | tt | extracted array, slices, replica | CI 6ff978f, pattern |
| Pattern of four words | 0 errors | 0 | every corner | extracted array, slices, replica | CI 6ff978f, pattern |
| Sense margin, split at SAE minus own offset, neighbours falling | at least 0 mV | 280.8 mV | sf_hot, 85 C | extracted slice and replica, 30 samples | CI 6ff978f, column |
| Column reads and writes, every sample | 1 | 1 | every sample | extracted slice and replica, 30 samples | CI 6ff978f, column |
| Write time, WWL to the cell node at half VDDA | at most 0.95 ns | 0.648 ns | ss_cold, -40 C | extracted slice, schematic cell | CI 6ff978f, write |
| Retention SNM at 0.7 V, mean - 3 sigma | at least 175 mV | 252.5 mV | fs_cold, 85 C | schematic, 30 samples | CI 6ff978f, retention_snm |
| Ready after PD falls | at most 6 ns | 3.67 ns | ss_cold, 85 C | schematic | CI 6ff978f, power |
| VDDP lowest over a read cycle, share of VDD (project row) | at least 0.90 | 0.917 | ss_cold, -40 C | extracted array, slices, replica | CI 6ff978f, read |
| Bitline split 0.8 ns after RWL (array) | at least 60 mV | 629.6 mV | ss_cold, 85 C | extracted array | CI 6ff978f, array_split |
| SAE to DOUT of one slice (project row) | at most 1.2 ns | 0.922 ns | ss_cold, 85 C | extracted slice | CI 6ff978f, slice |
| RWLR to SAE of the replica (project row) | at most 1.2 ns | 0.711 ns | ss_cold, -40 C | extracted replica | CI 6ff978f, replica |
| Sense amplifier offset, one sigma (stretch) | reported | 10.78 mV | ff_hot (6.55 to 10.78 over the corners) | extracted slice, amplifier on VDDP, 30 samples | CI 6ff978f, sa_offset |
| Retention with VDDA at 0.7 V (stretch) | 0 errors | 0 | ss_cold, ff_hot, both ends | extracted array, slices, replica | CI 6ff978f, retention |
| Model read access against the extracted macro | within 15% | 7.03% | ss_cold | model and extracted array, slices, replica | CI 6ff978f, model |
| Model read access (project row) | at most 5 ns | 3.62 ns | ss_cold | model | CI 6ff978f, model_read |
| Self-test bench around the model | 0 failures | 0 | netlist and RTL | logic, Icarus | CI 6ff978f, bist_sim |
| Self-test outputs unknown after reset | 0 | 0 | netlist and RTL | logic, Icarus | CI 6ff978f, bist_sim |
| Self-test setup slack, 5% derate | at least 0 ns | 2.849 ns | slow Liberty | routed logic | CI 6ff978f, bist_flow |
| Self-test hold slack, 5% derate | at least 0 ns | 0.124 ns | fast Liberty | routed logic | CI 6ff978f, bist_flow |
| Self-test routing and DRC violations | 0 | 0 | | routed logic | CI 6ff978f, bist_flow |

The array, the column slice, the assembled core and the replica passed DRC
and LVS in the same run, and the five planted faults were caught. The notes
on these rows and the records of earlier runs are in doc/ci_history.md; the
items still open are in signoff/pending, which CI prints.

## 2 Set-up and use

With the kit, ngspice, Magic, Netgen, KLayout, Yosys, Icarus, OpenROAD with
its flow scripts ($FLOW_HOME) and signoff, the first command runs the read
testbench at tt on the extracted views and the second CI:

```
make read
bash .ci/run
```

The datasheet's sections 2 and 3 give the ports and timing rules.

| Target | What it does |
|---|---|
| `make` | Synthesises the self-test logic to kit cells (build/sram_bist.sp), draws the array, the column slice, the replica and the assembled core (build/layout) and checks that the generated netlists and decks match their generators (spice/generate.py, benches/generate.py) |
| `make test` | The project's own tests |
| `make kit-rules` | LU.b and the wide-line space rules on the drawn array |
| `make signoff` | `signoff run` on every configuration in signoff/, side by side |
| `make crossings` | The corner crossings outside CI, recorded in doc/crossings.md |
| `make sweeps` | Read access over supply and temperature and leakage over temperature, outside CI, recorded in doc/sweep_read.csv and doc/sweep_leakage.csv |
| `make pin-timing` | Setup and hold of the input pins at four corners, outside CI, recorded in doc/pin_timing.csv |
| `make curves` | The datasheet's curves from the sweep records and from build/signoff/sram16x16, with matplotlib, which CI does not use |

## 3 Sign-off

The project needs `signoff`, the sign-off command installed on the
development machines (`signoff help`). Only a run whose last line is SIGNOFF
PASS is signed off; SIGNOFF OPEN means that all that failed is listed in
signoff/pending. The limits are the specification's, in the project's copies
of the locked files, which `signoff run` compares with the lock.

| Configuration | Kind | Judges |
|---|---|---|
| signoff/sram16x16.toml | models | Every row of the macro on transistors, with the array, column slices and replica from their extracted netlists |
| signoff/sram_array.toml | analog | DRC, LVS and extraction of the drawn array, and its read_split row |
| signoff/sram_column.toml | analog | DRC, LVS and extraction of the column slice and of the assembled core, and the slice's sense_to_output row |
| signoff/sram_replica.toml | analog | DRC, LVS and extraction of the replica column, and its replica_timing row |

Each planted fault below is a patch that signoff applies to a copy of the
project, and must turn a passing row into a failing one.

| Fault | Slip | Row it fails |
|---|---|---|
| tests/faults/write_driver_data_swapped.patch | The write driver's data and its complement swapped, in the slice's layout and schematic | write_time |
| tests/faults/header_narrow.patch | The periphery header drawn with one finger instead of thirty | power_ready |
| tests/faults/dout_pullup_narrow.patch | The output stage's series pull-up pair drawn at a keeper's size, 0.15 by 0.20 um, instead of 1.5 um wide, in the slice's layout and schematic | model_read_access, through the model's output delay from its sense deck (at ss_cold) |
| tests/faults/bist_descending_order.patch | The descending element of the march not inverting the address | bist_bench |
| tests/faults/array_strap_spacing.patch (sram_array) | The strap columns placed after every eighth column instead of every fourth, so diffusions lie more than 20 um from a tie | the array's DRC |

## 4 Simulation budget

Made by `python3 scripts/budget.py build/signoff/sram16x16
build/signoff/sram_array build/signoff/sram_column build/signoff/sram_replica`
from the CI run of commit 6ff978f (8 cores), planted faults in rows of their
own. A run's CPU time is the wall time of its single-threaded run, so it
grows when the machine is loaded; drawn checks are timed from the report.

| Configuration | Bench | Runs | Iterations | CPU-minutes | Longest run (min) |
|---|---|---|---|---|---|
| sram16x16 | bist_flow | 1 | not printed | 12.2 | 12.2 |
| sram16x16 | bist_sim | 1 | not printed | 0.1 | 0.1 |
| sram16x16 | column | 300 | not printed | 106.9 | 1.6 |
| sram16x16 | current | 1 | 7,293 | 6.7 | 6.7 |
| sram16x16 | hold_snm | 300 | not printed | 12.8 | 0.1 |
| sram16x16 | leakage | 1 | 1,544 | 2.2 | 2.2 |
| sram16x16 | march | 5 | 333,381 | 268.5 | 57.4 |
| sram16x16 | model | 5 | 48,603 | 34.0 | 7.1 |
| sram16x16 | model_read | 5 | 22,580 | 8.4 | 1.8 |
| sram16x16 | pattern | 5 | 37,574 | 32.5 | 7.2 |
| sram16x16 | power | 10 | 13,865 | 0.2 | 0.0 |
| sram16x16 | read | 10 | 33,628 | 38.1 | 4.6 |
| sram16x16 | retention | 4 | 6,873 | 9.0 | 2.5 |
| sram16x16 | retention_snm | 300 | not printed | 5.1 | 0.0 |
| sram16x16 | sa_offset | 150 | not printed | 14.5 | 0.1 |
| sram16x16 | wakeup | 10 | 15,583 | 23.1 | 2.5 |
| sram16x16 | write | 10 | not printed | 0.4 | 0.1 |
| sram16x16 | write_margin | 300 | not printed | 12.7 | 0.1 |
| sram16x16 | fault bist_descending_order | 1 | not printed | 0.1 | 0.1 |
| sram16x16 | fault dout_pullup_narrow | 5 | 22,712 | 8.9 | 1.9 |
| sram16x16 | fault header_narrow | 10 | 14,388 | 0.2 | 0.0 |
| sram16x16 | fault write_driver_data_swapped | 10 | not printed | 0.4 | 0.1 |
| sram_array | array_split | 10 | 8,301 | 11.0 | 1.4 |
| sram_array | drc, lvs, pex | 3 | not printed | 0.8 | 0.6 |
| sram_array | fault array_strap_spacing | 1 | not printed | 0.5 | 0.5 |
| sram_column | slice | 10 | 22,960 | 2.9 | 0.7 |
| sram_column | drc, lvs, pex | 3 | not printed | 1.1 | 0.6 |
| sram_replica | replica | 10 | 8,282 | 0.8 | 0.2 |
| sram_replica | drc, lvs, pex | 3 | not printed | 0.4 | 0.4 |
| all | all | 1484 | | 614.6 | |

The run took 80 minutes (4,799 s) on 8 cores and 594.2 CPU-minutes of user
time (`times` in .ci/run), at least 149 minutes on 4 cores, against 420
CPU-minutes and 60 minutes on 8 cores and CI's 120 minutes: no bound is met
(ci_budget in signoff/pending). The march sets the wall time: its runs start
11 to 13 minutes in and take up to 57.4 minutes (48.3 ms an iteration). The
cuts so far are below; doc/ci_history.md has the budget's history.

| Cut | Measured saving |
|---|---|
| A bench that starts from an operating point holds only each cell's true node (doc/failures/held_node_operating_point.md) | 23 s of a 75 s run of the wake-up deck's operating point at tt, outside CI, with every figure the same; retention took 10.2 CPU-minutes against 12.5 in the CI run of commit 3e61c98 |
| The column bench's neighbours are one bitline each with a cell's read stack, not whole columns | 23.0 s a run against 26.9 s at tt outside CI, about 19 CPU-minutes over 300 runs; the neighbours still add about 8 CPU-minutes |

## 5 Documents

Beside the datasheet, [doc/model.md](doc/model.md) gives the real-number
model and its block decks, [doc/self_test.md](doc/self_test.md) the self-test
logic and its flow, [doc/layout.md](doc/layout.md) the drawn leaves and the
core, [doc/ci_history.md](doc/ci_history.md) the records of CI runs, the
budget's history and the changes tried, [doc/crossings.md](doc/crossings.md)
the corner crossings outside CI, [doc/bitcell.md](doc/bitcell.md) the
bitcell's sizing, [doc/design_review.rst](doc/design_review.rst) the design
review record, and [doc/failures/](doc/failures/) a note on every design
failure met so far.
