# sram16x16 real-number model

## 1 Design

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
polarities gives X. That threshold is not yet the sense amplifier's 3-sigma
offset at the corner, and signoff/pending lists it (model_offset_threshold).

The supply charge of VDD and VDDA together is integrated as below, and a
testbench reads it as a `real` (charge_pc) after calling settle_charge.

```
Q(t) = integral of I_leakage in power-down and of I_idle while powered
     + Q_read, Q_write or Q_clock at every CLK edge once ready
```

Q_clock is the charge of an edge with EN low, and every charge is taken
above the idle current over its cycle.

## 2 Model bench

The model bench (benches/model.py, command bench `model`) takes every timing
parameter from block simulations of the same corner, through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, which hold the extracted array. Its
decks are listed below.

| Deck | Blocks | Parameters |
|---|---|---|
| model_row | sram_power, sram_control, sram_decoder, sram_wl_clamp, the extracted array, the replica, one column's precharge, write driver, sense amplifier and output | t_clock_wordline, t_wordline_rise, t_replica_edge, v_trip, t_detector, i_cell(V) at nine bitline voltages (BLB of columns 0 to 8 on sources), c_bitline (10 uA drawn from BLB of column 15 while the precharge is off) |
| model_replica | sram_power (VDDP through its header), the replica with 16 sense amplifiers on SAE, one column wordline buffer | RWLR pin to SAE and the column wordline's delay, which place the sense deck's wordlines; c_replica (10 uA drawn from its bitline while the precharge is off) |
| model_sense | sram_power (VDDP through its header), the replica, the extracted array with every wordline low as the bitline load, 16 columns of precharge, write driver, sense amplifier and output latch with their DOUT loads, one read stack sized as a cell's on the low bitline of each column | t_sense at measured splits from about 25 to 800 mV in both polarities (the smaller split and the slower delay taken), t_output rising and falling |
| power | benches/power.sp | t_ready |
| supply | the whole macro from an operating point in power-down with the leakage bench's data | I_leakage (1 to 5.5 ns of power-down), Q_write (word 0 written with its complement after a wake), Q_clock (an edge with EN low), I_idle (6 to 9 ns after the clock stops, with the 3 ns before printed as i_idle_early_ua) |
| read | benches/read.sp | the transistor read access at the same corner, and Q_read (the read of word 0 after word 15, every output changing) |

No ideal source sits on a bitline of the sense deck. Each column's low
bitline is discharged by its read stack, whose wordline rises early enough
for the column's split and stays high until the latch has resolved, so the
kickback of the sense amplifier and the bitline's own discharge while SAE
rises are in t_sense. The wordlines are placed from the SAE time of the
replica deck and the cell current and bitline load of the row deck, and the
split of each column is measured as SAE starts to rise (10% of VDD). Its
first points land a few millivolts from their aim (17.2 and 47.5 mV for 25
and 50 mV at ss_cold, 13.6 and 38.4 mV at ff_hot, in `signoff sim` runs
outside CI on commit 6584447), since a wordline placed a few
picoseconds off moves the split by that much at the cell current of those
corners, so the table is kept in the measured splits.

The bench runs the model in Icarus (model/model_read.sv, the read deck's
schedule), and prints the model's read access, the transistor read access
and read_error_pct. It also runs model/model_supply.sv, the supply current
testbench's schedule after 40 ns of power-down, and prints the model's
leakage and its average current with reads and writes alternating at
50 MHz (i_pd_model_ua and i_avg_model_ua). A second command bench,
model_read, runs the read path's block decks and the model without the
supply deck and the transistor read, and its model read access is held to
the specification's 5 ns at every corner by the project row
model_read_access. The planted model fault reruns that bench alone. Every
deck of both benches ends with the corner's vdd and vdda, after its body and
outside its control block, since the last definition of a parameter wins and
the read and power decks set their own.

The defaults of the model's read path are the bench's figures at tt and
25 C on the circuit of commit f41d3ce. The run that gave them is not
recorded beyond that. The defaults of its supply figures are MODEL_SUPPLY_DEFAULTS_RUN.

## 3 Figures of the CI runs of commits a179d4d and 6ff978f

The figures of the model bench in the CI run of commit a179d4d are given
below, each at the corner's own temperature. In that run the bench stopped at
sf_hot, because the replica deck's measure of the column wordline buffer took
a glitch of the buffer's output near 0 ns for its edge, which placed the sense
deck's wordlines after their release. Commit fb84be8 takes that measure and
the SAE measure only after the pin edges and stops the bench on a delay out
of range, and its sf_hot figures come from `signoff sim` outside CI. A
`signoff sim` of both model benches at all five corners on commit 73b7c38,
outside CI, gave the same figures at every corner, 49,161 iterations for the
model bench and 22,949 for model_read. The bench's transistor read is that of
the read row at the same corner and temperature.

| Corner | Model read access | Transistor read access | Error | Run |
|---|---|---|---|---|
| tt, 25 C | 2.375 ns | 2.496 ns | 4.86% | CI a179d4d |
| ss_cold, -40 C | 3.977 ns | 4.223 ns | 5.83% | CI a179d4d |
| ff_hot, 85 C | 1.647 ns | 1.689 ns | 2.48% | CI a179d4d |
| sf_hot, 85 C | 2.931 ns | 3.111 ns | 5.79% | outside CI, fb84be8 |
| fs_cold, -40 C | 3.117 ns | 3.271 ns | 4.72% | CI a179d4d |

In the CI run of commit 6ff978f, with the 30 um header, the VDDP capacitor
and the column slices and replica extracted, the same benches gave the
figures below. The model's current at 50 MHz at tt was 136.8 uA against the
supply current row's 137.75 uA, and its leakage at ff_hot 0.6458 uA against
the row's 0.6459 uA. The CI run of commit 3e61c98, with the periphery and
the replica as schematics, gave 2.149 ns (tt) to 3.582 ns (ss_cold) against
2.263 to 3.820 ns on transistors, with errors of 3.96% to 6.24%.

| Corner | Model read access | Transistor read access | Error | Run |
|---|---|---|---|---|
| tt, 25 C | 2.194 ns | 2.317 ns | 5.31% | CI 6ff978f |
| ss_cold, -40 C | 3.617 ns | 3.891 ns | 7.03% | CI 6ff978f |
| ff_hot, 85 C | 1.540 ns | 1.602 ns | 3.89% | CI 6ff978f |
| sf_hot, 85 C | 2.735 ns | 2.900 ns | 5.67% | CI 6ff978f |
| fs_cold, -40 C | 2.864 ns | 3.038 ns | 5.72% | CI 6ff978f |

The model reads short at every corner. Part of it is the header: the row
deck carries only the control, decoder and replica on VDDP, and the sense
deck only the sense amplifiers and outputs, while in the macro all of them
draw on VDDP together (doc/failures/model_ideal_vddp.md).

The supply figures of the same run are given below, VDD and VDDA together.
The model's average current is that of model/model_supply.sv, reads and
writes alternating at 50 MHz, which the supply current row measures on
transistors at tt.

| Corner | Leakage (uA) | Idle (uA) | Idle 3 ns earlier (uA) | Q_read (pC) | Q_write (pC) | Q_clock (pC) | Model at 50 MHz (uA) | Run |
|---|---|---|---|---|---|---|---|---|
| tt, 25 C | 0.0113 | 0.270 | 0.295 | 3.417 | 2.046 | 0.542 | 136.8 | CI 6ff978f |
| ss_cold, -40 C | 0.000519 | 0.167 | 0.285 | 2.974 | 1.796 | 0.478 | 119.4 | CI 6ff978f |
| ff_hot, 85 C | 0.6458 | 2.66 | 2.70 | 3.967 | 2.369 | 0.636 | 161.1 | CI 6ff978f |
| sf_hot, 85 C | 0.1205 | 0.780 | 0.821 | 3.077 | 1.856 | 0.491 | 124.1 | CI 6ff978f |
| fs_cold, -40 C | 0.00315 | 0.184 | 0.225 | 3.017 | 1.815 | 0.485 | 121.0 | CI 6ff978f |

The model's average current at tt, 136.8 uA, lies within 0.7% of the
supply current row's 137.75 uA on transistors in the same run (in the CI run
of commit a179d4d, 126.0 uA against 125.67 uA). The power-down leakage at
ff_hot, 0.6458 uA, equals the leakage row's figure to 0.1%, taken 1 to 5.5 ns
after the operating point in power-down instead of 50 to 99 ns. The
idle current is still settling 6 to 9 ns after the clock stops at every
corner but ff_hot (the column "3 ns earlier" shows by how much), so it is an
upper bound there, and it is small beside the charge of one access at any
clock rate. A read costs more than a write because every DOUT bit and the
full swing of one bitline in each column are charged. In the CI run of
commit 6ff978f the supply deck took 2.15 (tt), 2.11 (ss_cold), 2.00 (ff_hot),
2.27 (sf_hot) and 2.24 (fs_cold) CPU-minutes, 10.8 in all, from the writing
of its deck to the last write of its log.

## 4 Figures of the CI run of commit cf4e437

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
row's 4.223 ns from the same deck at the same point, because the bench then
placed the read deck's own vdda and the power deck's own vdd, both 1.2 V,
after the corner's header, and the last definition wins. Every deck of the
bench now ends with the corner's supplies.

## 5 Planted fault

The planted fault (tests/faults/dout_pullup_narrow.patch) draws the output
stage's series pull-up pair at a keeper's size, 0.15 um wide and 0.20 um
long. Outside CI on commit 1984de1, `signoff sim ... model_read --corner
ss_cold` on a patched copy gave a rising output delay of 2.177 ns against
0.506 ns and a model read access of 5.172 ns, so model_read_access fails at
ss_cold with a margin of 0.17 ns.

The slip was first the pair at 0.15 um wide with their own lengths. It failed
the row at ss_cold with 5.19 ns (faults run of the CI run of commit cf4e437)
until the 30 um header and the VDDP capacitor made the read faster: on commit
1984de1 it gave 4.867 ns, under the row. Both lengths at ten times (2.0 and
1.3 um) slowed DOUT so far that the sense deck resolved no split in both
polarities within its window, and the bench stopped, which is no catch.

Weaker slips were tried on the block decks at ss_cold first, outside CI on a
commit that is not recorded, and moved the model read access too little to
fail the row: the sense amplifier's tail drawn at 0.06 um or at ten times its
length (4.31 to 4.35 ns), the output pull-up alone at 0.15 um (4.35 ns), the
control's clock tree on a buf_1 (4.40 ns), and the address setup delay on a
dlygate4sd3 (4.25 ns). A row driver's series pull-up at 0.14 um kept the read
wordline below half supply within its phase at ss_cold, so the row deck
measured nothing and the bench stopped, which is no catch.
