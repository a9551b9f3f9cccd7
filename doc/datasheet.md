# sram16x16: 16-word by 16-bit 10T SRAM macro datasheet

## 1 Description

sram16x16 is a synchronous single-port SRAM of 16 words by 16 bits on IHP
SG13G2, built at transistor level from sg13_lv devices for 1.08 to 1.32 V and
-40 to 85 C. A rising CLK edge starts one read or one write. Each word is one
row of 16 differential-read 10T cells. A cell is written through its 6T core
on WWL and read through two NMOS stacks on RWL, so a read discharges BL or BLB
and cannot disturb the stored value. Every column has its own precharge, write
driver, latch sense amplifier and output latch, and a replica column times the
sense amplifiers.

The periphery runs from VDDP, which an on-macro PMOS header of 30 um switches
from VDD, and the array runs from VDDA. A 2.7 pF MIM capacitor on VDDP, over
the array, keeps VDDP at 90% of VDD or more through every access. In
power-down the header is off and VDDP is discharged to 0 V, while the array
keeps its data on VDDA. An always-on part
on VDD then clamps every wordline low, holds the precharge gates off and SAE
low, and forces DOUT, DONE and PASS low. A MATS+ self-test runs while TEST is
high (section 7).

Every electrical figure in this datasheet is an ngspice simulation with the
kit's models, unless it is given as a figure of the model, of Icarus or of
the OpenROAD flow. The whole-macro testbenches simulate the bitcell array, the
16 column slices and the replica column from their extracted netlists, with
the control, decoder, clamps and power block as schematics and the wires
between leaves as estimates in the top netlist. The column, write, sense
amplifier offset and model testbenches simulate the extracted slice and
replica where they hold their devices, and the cell and power testbenches
simulate schematics. The model's figures come from model/sram16x16.sv with
the parameters of its block simulations at the same corner. Every figure
names its run: the commit, whether it ran in CI or outside it, and the
testbench or make target.

## 2 Ports

The macro has the ports below.

| Port       | Direction | Function                                                                                                         |
|------------|-----------|------------------------------------------------------------------------------------------------------------------|
| CLK        | in        | Rising edge samples EN, WE, ADDR and DIN and starts an access                                                    |
| EN         | in        | Access enable, low at every CLK edge from PD rising until t_PDCLK after PD falls                                 |
| WE         | in        | High writes DIN, low reads                                                                                       |
| ADDR[3:0]  | in        | Word address                                                                                                     |
| DIN[15:0]  | in        | Write data                                                                                                       |
| DOUT[15:0] | out       | Read data, held until the next read, low in power-down, undefined from PD falling until the first read completes |
| PD         | in        | Power-down, asynchronous, active high, rising no earlier than t_CLKPD after the last access's CLK edge           |
| TEST       | in        | High runs the march, low holds the self-test logic in reset                                                      |
| DONE       | out       | March finished                                                                                                   |
| PASS       | out       | March passed, valid while DONE is high                                                                           |
| VDD        | supply    | Periphery and always-on logic, 1.08 to 1.32 V                                                                    |
| VDDA       | supply    | Array, equal to VDD in operation, down to 0.7 V in power-down                                                    |
| VSS        | ground    | Common ground                                                                                                    |

## 3 Timing

The timing below comes from `signoff run` in the CI run of commit 6ff978f,
except setup and hold, which were found outside CI by `make pin-timing` on
commit 75ae702. Each holds at every corner of the configuration (tt, ss_cold,
ff_hot, sf_hot and fs_cold) at -40 and 85 C, and the worst is given with its
corner. Read access is measured from CLK to the last DOUT bit, with every DOUT
loaded by a kit buf_1 and 10 fF of wire.

| Parameter                                                | Value     | Worst at       | Source          | Run                                      |
|----------------------------------------------------------|-----------|----------------|-----------------|------------------------------------------|
| Minimum cycle                                            | 10 ns     | every corner   | extracted array, slices, replica | CI 6ff978f, read, pattern, march, wakeup |
| Read access, CLK to last DOUT bit                        | 3.89 ns   | ss_cold, -40 C | extracted array, slices, replica | CI 6ff978f, read                         |
| t_PDCLK, PD falling to the first CLK edge with EN high   | 10.5 ns   | every corner   | extracted array, slices, replica | CI 6ff978f, wakeup                       |
| t_CLKPD, last access's CLK edge to PD rising             | 10 ns     | ss_cold, -40 C | extracted array | outside CI, make crossings (pd_write)    |
| Wake-up, PD falling to the first correct read            | 14.33 ns  | ss_cold, -40 C | extracted array, slices, replica | CI 6ff978f, wakeup                       |
| Ready after PD falls (internal)                          | 3.67 ns   | ss_cold, 85 C  | schematic       | CI 6ff978f, power                        |
| Write time, WWL to the cell node at half VDDA (internal) | 0.648 ns  | ss_cold, -40 C | extracted slice | CI 6ff978f, write                        |
| Setup of EN, WE, ADDR and DIN to CLK                     | 0.005 ns  | ff_hot, 85 C   | schematic       | outside CI on 75ae702, make pin-timing   |
| Hold of EN, WE, ADDR and DIN after CLK                   | 0.252 ns  | ss_cold, -40 C | schematic       | outside CI on 75ae702, make pin-timing   |

Setup and hold were found outside CI by `make pin-timing`
(scripts/pin_timing.py, recorded in doc/pin_timing.csv) on commit 75ae702,
whose periphery had the 10 um header and no VDDP capacitor. They have not
been run on the circuit of commit af78c78 or later. Each is a bisection of nine steps of the
data edge against the CLK edge, both at half supply on the pins, through the
kit buffers that drive the pins in every testbench, the self-test port
multiplexer with TEST low and the control block's input registers. A
register captures when its output switches within 110% of its normal
clock-to-output delay, and holds when its output stays within 10% of VDDP of
the old level. The worst of each pin and edge at four corners is given
below, in ns. ADDR3 and DIN15 gave the figures of ADDR0 and DIN0. The pins
switch together and interact through VDDP, so each figure holds to about
15 ps. A negative setup means that the data may change after the CLK edge.

| Pin  | Setup, rising | Setup, falling | Hold, rising | Hold, falling |
|------|---------------|----------------|--------------|---------------|
| EN   | -0.036        | -0.067         | 0.110        | 0.252         |
| WE   | -0.003        | -0.038         | 0.053        | 0.141         |
| ADDR | -0.028        | -0.042         | 0.096        | 0.125         |
| DIN  | 0.005         | -0.042         | 0.053        | 0.141         |

The minimum cycle is the one that every whole-macro testbench runs, and a
shorter cycle has not been simulated. The access flag's delay chain also
delays its falling edge, so at ss_cold two CLK edges closer than about 6 to
7 ns can give a runt wordline. That spacing comes from the design review of
the first cut, which re-ran single corners (doc/design_review.rst, R17), and
the commit of that run is not recorded. The supply current of section 5 is
taken at a 20 ns cycle (50 MHz).

The wake-up testbench clocks its first read at t_PDCLK after PD falls, on data
written before power-down. DOUT is undefined from a wake (PD falling) until
the first read completes, because the output latches on VDDP come up in any
state (doc/failures/wake_output_latch_state.md).

PD may rise no earlier than t_CLKPD = 10 ns, one minimum cycle, after the
CLK edge of the last access. At ss_cold and -40 C an access ends when the
precharge turns back on, 4.91 ns after the edge of a write and 4.95 ns after
that of a read, so t_CLKPD leaves about 5 ns of margin. PD rising earlier cuts
the access short, and the accessed word may then hold any mix of its old and
new bits, while every other word keeps its data. In the pd_write testbench
(doc/crossings.md, `make crossings` outside CI on the circuit of commit
a1be857), a write that changed all 16 bits of a word left the word unchanged
with PD 1.0 to 2.4 ns after the edge and fully written with PD 2.45 ns or
later at ss_cold, and the other 15 words read back without error after the
wake in every run. With PD 1 ns after the edge the word kept its old data at
tt and was fully written at ff_hot. The runs have no mismatch, so all 16 bits
switched together, and a mix of old and new bits was not seen. PD inside a
read was not simulated.

## 4 Electrical results

The table below gives the worst figure of every row of the specification and
of the project over its corners, temperatures and mismatch samples, from
`signoff run` in the CI run of commit 6ff978f, in which all four
configurations ended SIGNOFF PASS. A mismatch row is held to its mean minus 3 sigma over 30
samples with fixed seeds.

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
| Model read access | at most 5 ns | 3.62 ns | ss_cold | model | CI 6ff978f, model_read |
| Self-test bench around the model | 0 failures | 0 | netlist and RTL | logic, Icarus | CI 6ff978f, bist_sim |
| Self-test outputs unknown after reset | 0 | 0 | netlist and RTL | logic, Icarus | CI 6ff978f, bist_sim |
| Self-test setup slack, 5% derate | at least 0 ns | 2.849 ns | slow Liberty | routed logic | CI 6ff978f, bist_flow |
| Self-test hold slack, 5% derate | at least 0 ns | 0.124 ns | fast Liberty | routed logic | CI 6ff978f, bist_flow |
| Self-test routing and DRC violations | 0 | 0 | | routed logic | CI 6ff978f, bist_flow |

The configurations of the array, the column slice (with the assembled core)
and the replica passed DRC and LVS in the same run, met their rows at every
corner and ended SIGNOFF PASS.

The model's read access is the sum of the clock-to-wordline delay, the
bitline development that the replica times, the sense amplifier delay at the
split it sees and the output delay, each taken from block simulations at the
same corner (doc/model.md). It is given below against the transistor read
of the same corner, from the model bench of the same run.

| Corner          | Model    | Transistors | Error | Run                  |
|-----------------|----------|-------------|-------|----------------------|
| tt, 25 C        | 2.194 ns | 2.317 ns    | 5.31% | CI 6ff978f, model    |
| ss_cold, -40 C  | 3.617 ns | 3.891 ns    | 7.03% | CI 6ff978f, model    |
| ff_hot, 85 C    | 1.540 ns | 1.602 ns    | 3.89% | CI 6ff978f, model    |
| sf_hot, 85 C    | 2.735 ns | 2.900 ns    | 5.67% | CI 6ff978f, model    |
| fs_cold, -40 C  | 2.864 ns | 3.038 ns    | 5.72% | CI 6ff978f, model    |

Figures 1 and 2 show every mismatch sample of the hold SNM and write margin
rows at each corner and temperature, with the limit of the row. They are made
by `make curves` (`python3 scripts/plot_distributions.py
build/signoff/sram16x16 doc`) from the run folder of the CI run of commit
cf4e437, whose samples the table's run repeats. Each sample is read from its own run log, because spec/values.csv keeps
only the mean minus and plus 3 sigma of each corner and temperature.

![Hold SNM samples](hold_snm_dist.png)

![Write margin samples](write_margin_dist.png)

The items below are open in signoff/pending, each with the best figure
recorded for it where there is one.

| Key                    | Open                                                                                                                                                     | Best figure                                                                                                                                                   |
|------------------------|----------------------------------------------------------------------------------------------------------------------------------------------------------|---------------------------------------------------------------------------------------------------------------------------------------------------------------|
| march_iterations       | The march at one corner is held to 35,000 ngspice iterations and is not met | best 60,790 at ss_cold (CI 2cda56f, march), 63,293 at sf_hot to 71,711 at tt (CI 6ff978f, march) |
| model_offset_threshold | The model reads X below the smallest split that its sense deck resolved in both polarities, not below the sense amplifier's 3-sigma offset at the corner | smallest resolved split 7.6 to 17.8 mV over the corners (CI 6ff978f, model) against a 3-sigma offset of 38.6 mV at ff_hot (CI 6ff978f, sa_offset) |
| column_bench_supply    | The column bench runs its column from an ideal VDDP source and forces the offset search's split through plain resistors, so the sense margin row is not taken behind the header | |
| ci_budget              | CI is held to 420 CPU-minutes of user time and 60 minutes on 8 cores | 594.2 CPU-minutes and 80 minutes (CI 6ff978f, .ci/run) |

## 5 Power and leakage

The supply current and the power-down leakage are given below. The leakage
testbench stores eight ones and eight zeros in every column, holds PD high
from the start and adds the VDD and VDDA currents, averaged from 50 to 99 ns.

| Figure                                               | Value            | Where                | Source          | Run                                   |
|------------------------------------------------------|------------------|----------------------|-----------------|---------------------------------------|
| Supply current, 50 MHz, reads and writes alternating | 137.8 uA         | tt                   | extracted array, slices, replica | CI 6ff978f, current                   |
| Power-down leakage, mixed columns                    | 0.646 uA         | ff_hot, 1.32 V, 85 C | extracted array, slices, replica | CI 6ff978f, leakage                   |
| Power-down leakage, all zeros or all ones            | 0.528 uA         | ff_hot, 1.32 V, 85 C | extracted array | outside CI on a23ee9b, make crossings |
| Power-down leakage, four ones in every column        | 0.552 uA         | ff_hot, 1.32 V, 85 C | extracted array | outside CI on a23ee9b, make crossings |
| VDDP in power-down                                   | 0.18 mV          | ff_hot, 1.32 V, 85 C | extracted array | outside CI on 464cfda, make sweeps    |
| DONE and PASS in power-down                          | 0.044 mV at most | ff_hot, 1.32 V, 85 C | extracted array | outside CI on 464cfda, make sweeps    |

The model takes its own leakage, idle current and charge per read, write and
clock edge from the model bench at each corner, and its average current with
reads and writes alternating at 50 MHz is 136.8 uA at tt, against the supply
current row's 137.8 uA (CI run of commit 6ff978f, doc/model.md, section 3).

With 2 us of power-down instead of 100 ns the leakage changed by 0.012%
(outside CI, `make crossings` on commit a23ee9b, doc/crossings.md).

The leakage over temperature at the fast corner and 1.32 V is given below and
in figure 3. It was run outside CI by `make sweeps` (scripts/sweep.py) on
commit 464cfda, whose circuit is that of commit cf4e437, and is recorded in
doc/sweep_leakage.csv. Each point is `signoff sim signoff/sram16x16.toml
leakage --corner ff_hot --at vdd=1.32 --at vdda=1.32 --at temp=T`.

| Temperature (C)         | -40    | 0      | 25     | 55     | 85     |
|-------------------------|--------|--------|--------|--------|--------|
| Power-down leakage (uA) | 0.0228 | 0.0440 | 0.0826 | 0.2089 | 0.5597 |

The leakage rises about 24 times from -40 to 85 C, and 2.7 times over the
last 30 C. The point at 85 C agreed with the CI figure of its own circuit
(0.560 uA, 190.3 nA from VDD and 369.4 nA from VDDA). The 30 um header of
commit af78c78 raised the VDD share, and the CI run of commit 3e61c98 gives
0.646 uA at 85 C, 276.6 nA from VDD and 369.4 nA from VDDA, with the
bitlines settled at 55.3 mV; the CI run of commit 6ff978f, with the slices and
the replica extracted, gives 276.4 nA from VDD and 369.4 nA from VDDA. The sweep has
not been run again.

![Power-down leakage over temperature](leakage_temp.png)

## 6 Read access over supply and temperature

The read access over supply and temperature is given below and in figure 4.
It was run outside CI by `make sweeps` (scripts/sweep.py) on commit 464cfda,
and is recorded in doc/sweep_read.csv. The sweep predates the 30 um header
and the VDDP capacitor of commit af78c78, which made the read at ss_cold and
-40 C 0.40 ns faster in CI (3.82 ns against 4.22 ns), and it has not been run
again since. Each point is `signoff sim
signoff/sram16x16.toml read --corner C --at vdd=V --at vdda=V --at temp=T`,
so VDD and VDDA move together, and scripts/sweep.py checks that every run
deck sets both. The typical process is swept over the whole supply range, and
ss_cold (ss devices with worst-case wires) runs at its own 1.08 V.

| Corner  | Supply (V) | -40 C (ns) | 25 C (ns) | 85 C (ns) |
|---------|------------|------------|-----------|-----------|
| tt      | 1.08       | 3.234      | 3.177     | 3.138     |
| tt      | 1.20       | 2.450      | 2.496     | 2.494     |
| tt      | 1.32       | 1.976      | 2.033     | 2.090     |
| ss_cold | 1.08       | 4.223      | 4.187     | 4.102     |

![Read access over supply and temperature](read_sweep.png)

The supply sets the access time. At the typical process it grows from
about 2.0 ns at 1.32 V to about 3.2 ns at 1.08 V, while temperature moves it
by at most 0.12 ns at any supply. At 1.08 V the access is slightly faster
hot than cold, and at 1.32 V slightly slower. The ss_cold point at -40 C
matched the worst read of the CI run of that circuit (4.22 ns). The ff_hot
corner has not been swept over temperature.

## 7 Test mode

The self-test logic runs the MATS+ march of the architecture (section 7,
Self-test) on the macro's own core. It is the only logic of the macro, and its
pins are listed below.

| Pin  | Function                                                                                                          |
|------|-------------------------------------------------------------------------------------------------------------------|
| TEST | High runs the march, low holds the self-test logic in reset with DONE and PASS low and the external port selected |
| DONE | Rises after the last operation of the march                                                                       |
| PASS | High while the march runs without a mismatch, falls on the first mismatch and stays low, valid while DONE is high |

TEST is synchronised by two flip-flops, so the self-test logic enters reset
as soon as TEST falls and leaves it on a clock edge after TEST rises. TEST
also gates the self-test clock off while it is low. While the march runs, the
self-test logic drives EN, WE, ADDR and DIN of the core through a
multiplexer, and the external inputs are ignored. Each operation is
launched on one CLK edge for the core to sample on the next, and the read data
is compared on the edge after each read. The march has three elements with
solid data backgrounds (0x0000 and 0xFFFF), 80 operations over the 16 words in
all.

| Element      | Address order | Operations per word | Operations |
|--------------|---------------|---------------------|------------|
| any(w0)      | ascending     | write 0             | 16         |
| up(r0, w1)   | ascending     | read 0, write 1     | 32         |
| down(r1, w0) | descending    | read 1, write 0     | 32         |

In the march testbench, with TEST high, PD released at 1 ns and a 10 ns
cycle, DONE rose at 822.2 to 823.1 ns over the five corners with PASS high
(CI run of commit cf4e437, extracted array).

The self-test logic is also verified on its own, in Icarus around the model,
by scripts/bist_sim.py on both the synthesised netlist and the RTL: every one
of the 80 operations is checked at the core's side of the multiplexer, TEST
is raised at ten phases of CLK and held high through power-downs, and two
stuck-at bits and two coupling faults in the model's words each clear PASS.
After a power-up from unknown inputs no output of the logic is unknown. In
the stock OpenROAD flow with the kit's slow and fast Liberty and a 5% derate,
the routed logic has a worst setup slack of 2.849 ns, a worst hold slack of
0.124 ns and no violation (CI run of commit cf4e437). The hold check on the
outputs into the core's registers takes minus the core's largest clock
insertion plus their hold time as its minimum output delay.

## 8 Layout

The bitcell array, the column slice and the replica column are drawn in Magic
from the kit's device generators, and the assembled core places them by
abutment. Bitlines run on Metal2 and wordlines on Metal3. Every second row is
mirrored, so neighbouring rows share their supply rails and N-well, and five
strap columns carry the substrate and well ties. The row slices, the power
block and the top assembly are not drawn yet. The dimensions are given below;
the areas are those of signoff's LVS in the CI run of commit 6ff978f, and
the array's capacitances come from the extraction of commit 51f5435, whose run
is not recorded.

| Item                            | Value                                  |
|---------------------------------|----------------------------------------|
| Bitcell                         | 5.40 um by 3.56 um, 19.2 um2           |
| Strap column                    | 1.60 um wide, 5 in all                 |
| Array, bounding box             | 94.40 um by 57.32 um, 5,411 um2        |
| Column slice                    | 5.40 um by 34.50 um, 187.1 um2         |
| Replica column                  | 5.40 um by 81.36 um, 440.5 um2         |
| Assembled core                  | 99.80 um by 91.64 um, 9,145.7 um2      |
| Bitline capacitance, extracted  | 12.8 fF inside, 14.7 fF beside a strap |
| Wordline capacitance, extracted | 17.7 to 23.3 fF                        |

Figure 5 shows the assembled core, made by `python3 scripts/plot_layout.py`
from the GDS files of `make layout`. The layout, its edge rules and the
pictures of each leaf are in doc/layout.md.

![Assembled core](core_layout.png)
