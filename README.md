# sram16x16: 16-word by 16-bit 10T SRAM macro on IHP SG13G2

sram16x16 is a synchronous single-port SRAM of 16 words by 16 bits for a
power-management chip, built at transistor level from the sg13_lv devices of
IHP SG13G2 for 1.08 to 1.32 V and -40 to 85 C. Every word is one row of 16
differential-read 10T cells, and every column has its own precharge, write
driver, latch sense amplifier and output latch, timed by a replica column.
The periphery runs from VDDP behind an on-macro PMOS header, which is off in
power-down while the array keeps its data on VDDA. A MATS+ self-test, the
only logic of the macro, runs while TEST is high. The bitcell array is drawn
in Magic and simulated from its extracted netlist, and the periphery and the
replica column are schematics. A real-number SystemVerilog model takes its
timing from block simulations at each corner. The datasheet is
[doc/datasheet.md](doc/datasheet.md).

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

## 1 Results

The table below gives the worst figure of each row over its corners,
temperatures and samples, from `signoff run` in the CI run of commit a179d4d
(a fresh clone with an empty HOME). That run failed because its model benches
stopped at sf_hot on a measure that commit fb84be8 mends
(doc/failures/model_replica_glitch.md), so the model rows take sf_hot from
`signoff sim` outside CI on fb84be8. Every other figure equals that of the CI
run of commit cf4e437, and the array's configuration ended SIGNOFF PASS. The
whole-macro rows simulate the extracted array with the periphery and replica
as schematics, and the cell, column and power rows schematics with the
array's extracted loads (doc/model.md and doc/self_test.md describe the rest).

| Row | Limit | Worst | Where | Source | Run |
|---|---|---|---|---|---|
| Read access, clock to last DOUT bit | at most 5 ns | 4.22 ns | ss_cold, -40 C | extracted array | CI run of commit a179d4d, read |
| Hold SNM, RWL on, mean - 3 sigma | at least 25% of VDD | 30.89% | ff_hot, 85 C | schematic, 30 samples | CI run of commit a179d4d, hold_snm |
| Write margin, mean - 3 sigma | at least 100 mV | 285.4 mV | sf_hot, -40 C | schematic, 30 samples | CI run of commit a179d4d, write_margin |
| Wake-up, PD falling to first correct read | at most 20 ns | 14.62 ns | ss_cold, -40 C | extracted array | CI run of commit a179d4d, wakeup |
| Power-down leakage, ff, 1.32 V, 85 C, mixed columns | at most 1 uA | 0.560 uA | ff_hot | extracted array | CI run of commit a179d4d, leakage |
| Supply current, 50 MHz, reads and writes | at most 200 uA | 125.7 uA | tt | extracted array | CI run of commit a179d4d, current |
| March of 80 operations | passes | passes at every corner | every corner | extracted array | CI run of commit a179d4d, march |
| Pattern of four words, typical | 0 errors | 0 | tt | extracted array | CI run of commit a179d4d, pattern |
| Pattern of four words | 0 errors | 0 | every corner | extracted array | CI run of commit a179d4d, pattern |
| Sense margin, split at SAE minus own offset | at least 0 mV | 395.1 mV | sf_hot, 85 C | schematic, 30 samples | CI run of commit a179d4d, column |
| Column reads and writes, every sample | 1 | 1 | every sample | schematic, 30 samples | CI run of commit a179d4d, column |
| Write time, WWL to the cell node at half VDDA | at most 0.95 ns | 0.62 ns | ss_cold, -40 C | schematic | CI run of commit a179d4d, write |
| Retention SNM at 0.7 V, mean - 3 sigma | at least 175 mV | 252.5 mV | fs_cold, 85 C | schematic, 30 samples | CI run of commit a179d4d, retention_snm |
| Ready after PD falls | at most 6 ns | 4.21 ns | ss_cold, 85 C | schematic | CI run of commit a179d4d, power |
| Bitline split 0.8 ns after RWL (array) | at least 60 mV | 629.6 mV | ss_cold, 85 C | extracted array | CI run of commit a179d4d, array_split |
| Sense amplifier offset, one sigma (stretch) | reported | 9.43 mV | ff_hot (5.81 to 9.43 over the corners) | schematic, 30 samples | CI run of commit a179d4d, sa_offset |
| Retention with VDDA at 0.7 V (stretch) | 0 errors | 0 | ss_cold, ff_hot, both ends | extracted array | CI run of commit a179d4d, retention |
| Model read access against the extracted array | within 15% | 5.83% | ss_cold | model and extracted array | CI run of commit a179d4d, model; sf_hot (5.79%) outside CI on fb84be8 |
| Model read access (project row) | at most 5 ns | 3.98 ns | ss_cold | model | CI run of commit a179d4d, model_read; sf_hot (2.93 ns) outside CI on fb84be8 |
| Self-test bench around the model | 0 failures | 0 | netlist and RTL | logic, Icarus | CI run of commit a179d4d, bist_sim |
| Self-test outputs unknown after reset | 0 | 0 | netlist and RTL | logic, Icarus | CI run of commit a179d4d, bist_sim |
| Self-test setup slack, 5% derate | at least 0 ns | 2.849 ns | slow Liberty | routed logic | CI run of commit a179d4d, bist_flow |
| Self-test hold slack, 5% derate | at least 0 ns | 0.124 ns | fast Liberty | routed logic | CI run of commit a179d4d, bist_flow |
| Self-test routing and DRC violations | 0 | 0 | | routed logic | CI run of commit a179d4d, bist_flow |

The array's configuration passed DRC and LVS in the same run. The notes on
these rows and the records of earlier runs are in doc/ci_history.md, and the
items still open are listed in signoff/pending, which CI prints.

## 2 Set-up and use

On a machine with the kit, ngspice, Magic, Netgen, KLayout, Yosys, Icarus,
OpenROAD with its flow scripts ($FLOW_HOME) and signoff, the first command
runs the read testbench at tt on the extracted array and the second CI:

```
make read
bash .ci/run
```

The ports and timing rules of the macro are given in sections 2 and 3 of the
datasheet. The make targets are listed below.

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

The plots (scripts/plot_read.py and `make curves`) need matplotlib
(`python3 -m pip install matplotlib`), which CI does not use.

## 3 Sign-off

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
| tests/faults/header_narrow.patch | The periphery header drawn with one finger instead of thirty | power_ready |
| tests/faults/dout_pullup_narrow.patch | The output stage's series pull-up pair drawn at a keeper's size, 0.15 by 0.20 um, instead of 1.5 um wide | model_read_access, through the model's output delay from its sense deck (at ss_cold) |
| tests/faults/bist_descending_order.patch | The descending element of the march not inverting the address | bist_bench |
| tests/faults/array_strap_spacing.patch (sram_array) | The strap columns placed after every eighth column instead of every fourth, so diffusions lie more than 20 um from a tie | the array's DRC |

## 4 Simulation budget

The table below is made by `python3 scripts/budget.py
build/signoff/sram16x16 build/signoff/sram_array` from the CI run of commit
a179d4d (8 cores), with the planted faults' runs in rows of their own. A
run's CPU time is the wall time of its single-threaded ngspice run or
command, so it grows when the machine is loaded. The model row lacks the
supply deck's iterations, whose log that run overwrote (mended in 5e03b02).

| Configuration | Bench | Runs | Iterations | CPU-minutes | Longest run (min) |
|---|---|---|---|---|---|
| sram16x16 | bist_flow | 1 | not printed | 14.3 | 14.3 |
| sram16x16 | bist_sim | 1 | not printed | 0.1 | 0.1 |
| sram16x16 | column | 300 | not printed | 105.2 | 0.5 |
| sram16x16 | current | 1 | 7,403 | 7.1 | 7.1 |
| sram16x16 | hold_snm | 300 | not printed | 13.5 | 0.1 |
| sram16x16 | leakage | 1 | 1,560 | 2.8 | 2.8 |
| sram16x16 | march | 5 | 336,357 | 316.8 | 70.4 |
| sram16x16 | model | 5 | 35,345 | 33.6 | 8.4 |
| sram16x16 | model_read | 5 | 21,528 | 10.1 | 2.2 |
| sram16x16 | pattern | 5 | 37,837 | 36.4 | 8.1 |
| sram16x16 | power | 10 | 13,754 | 0.3 | 0.0 |
| sram16x16 | read | 10 | 33,895 | 38.4 | 4.4 |
| sram16x16 | retention | 4 | 6,955 | 12.5 | 3.4 |
| sram16x16 | retention_snm | 300 | not printed | 4.9 | 0.0 |
| sram16x16 | sa_offset | 150 | not printed | 10.5 | 0.1 |
| sram16x16 | wakeup | 10 | 15,643 | 27.6 | 3.5 |
| sram16x16 | write | 10 | not printed | 0.6 | 0.1 |
| sram16x16 | write_margin | 300 | not printed | 12.6 | 0.1 |
| sram16x16 | fault bist_descending_order | 1 | not printed | 0.1 | 0.1 |
| sram16x16 | fault dout_pullup_narrow | 5 | 21,725 | 9.1 | 2.0 |
| sram16x16 | fault header_narrow | 10 | 14,137 | 0.3 | 0.0 |
| sram16x16 | fault write_driver_data_swapped | 10 | not printed | 0.5 | 0.1 |
| sram_array | array_split | 10 | 8,301 | 10.3 | 1.5 |
| sram_array | fault array_strap_spacing | 1 | not printed | 0.4 | 0.4 |
| all | all | 1455 | | 667.8 | |

The run took 87 minutes (5,237 s) on 8 cores, and its 666.1 CPU-minutes
take at least 167 minutes (666.1 / 4) on 4 cores, over the plan's 60 minutes
on 8 cores and CI's 120. Every deck shared with the CI run of commit cf4e437
took the same iterations and about 1.5 times its CPU time (the march 336,357
in 316.8 CPU-minutes against 200.4), so the machine set most of it. The
model's supply deck adds about 14.5 CPU-minutes (doc/model.md, section 3).
The march sets the wall time, and its 35,000 iterations at one corner are
not met (signoff/pending). Earlier runs are in doc/ci_history.md.

## 5 Documents

The model, the self-test logic, the layout and the records of earlier CI runs
are described in the documents below, beside the datasheet.

| Document | Contents |
|---|---|
| [doc/model.md](doc/model.md) | The real-number model, its equations and block decks, its figures at each corner and its planted fault |
| [doc/self_test.md](doc/self_test.md) | The self-test logic, its converter to SPICE, its Icarus testbenches and the OpenROAD flow with its figures |
| [doc/layout.md](doc/layout.md) | The drawn bitcell array, its dimensions and its figures |
| [doc/ci_history.md](doc/ci_history.md) | Notes on the rows of the CI run of commit a179d4d, earlier CI runs, the budget's history and the changes tried and taken out |
| [doc/crossings.md](doc/crossings.md) | The corner crossings outside CI |
| [doc/bitcell.md](doc/bitcell.md) | The bitcell's sizing and leakage |
| [doc/design_review.rst](doc/design_review.rst) | The design review record |
| [doc/failures/](doc/failures/) | A short note on every design failure met so far |
