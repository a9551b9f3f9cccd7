==============================
sram16x16 design review record
==============================

1 Scope
=======

The plan of the macro was reviewed before design work by reviewers who had no
part in it and read only the specification, the plan and the locked limits.
They worked concrete cases through it on paper and reported only faults that
they could show. A second review of the plan added cases C1 to C3, and a
review of the first cut, which read its netlists, benches and pending list
and re-ran single corners, added R12 to R19. A review of the landed macro,
which read its netlists, benches, model, configurations and the logs of a CI
run, together with a review of the plan for drawing the periphery, added R20
to R32. Each case below names the test or run that covers it now, or says
that it is not yet built or run.

2 Findings
==========

The table lists every finding with its severity and its fix.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - R1
     - A near-minimum cell cannot be written at sf, 1.08 V, -40 C, because a
       narrow pull-up outdrives a narrow access device.
     - blocker
     - The pull-up is 0.15/0.30 um, weakened by length; the access device is
       0.30/0.13 um and the pull-down 0.40/0.13 um.
     - write_margin, 30 samples at every corner and both temperature ends,
       which also prints the access to pull-up current ratio.
   * - R2
     - The bitline split at SAE can be smaller than the sense amplifier's own
       offset in some macros while every locked row passes.
     - serious
     - A replica column times SAE from active replica read stacks sized for a
       weak cell, and the project row sense_margin holds the split minus the
       same sample's offset.
     - sense_margin on the column bench, 30 samples at every corner. The
       split at SAE came out at 550 to 700 mV, far above the planned 50 to
       70 mV, because the read current is 33 uA at ss_cold. A replica with
       half its stacks therefore widens the margin, and the planted fault
       for this row must fire SAE early instead. No such fault is planted,
       since a replica with half its stacks fails nothing. Once the array
       was drawn, the replica's own wire loads were raised to the largest
       extracted ones (doc/failures/replica_tracking.md), so SAE never fires
       ahead of the slowest column.
   * - R3
     - The write margin and SNM benches print no figure for a sample that
       never flips, VDD for one that flips at once, and too high a mean when
       one state is measured.
     - minor
     - The bitline ramps from VDDA to -0.3 V, the state is checked before
       each ramp, and both states are measured, the worse printed.
     - Bench cases in tests/test_bitcell_benches.py. A 2 um pull-up must
       print a negative margin, and a pull-down narrower than the access
       device must not print VDD. A pull-up drawn equal to the access device
       still writes at about 370 mV at tt in the kit's models, so that case
       is kept with a positive margin below the nominal one.
   * - R4
     - The handoff from the self-test logic into the core's registers is
       timed by nothing, with 50 to 120 ps of hold margin at ff.
     - minor
     - The flow constrains the self-test outputs with a minimum output
       delay (see C3 for its sign).
     - bist_flow hold slack at its slow and fast corners with a 5% derate
       (flow/run.py): 0.124 ns in the CI run of commit cf4e437, and 0.299
       ns on the paths into the control block. The march at ff, 1.32 V, -40 C is a case of the
       crossings run (doc/crossings.md).
   * - R5
     - A wake-up bench with a short power-down never wakes from a collapsed
       periphery.
     - serious
     - An always-on NMOS discharges VDDP in power-down, so every wake starts
       from 0 V. All 16 words are checked after the wake.
     - wakeup at every corner and both temperature ends checks every storage
       node of all 16 words after the timed read. The planted header thirty
       times too narrow (tests/faults/header_narrow.patch) fails the
       power_ready row of the short sram_power bench.
   * - R6
     - The leakage bench reads the header and the floating bitlines before
       they settle.
     - serious
     - The bench starts in power-down, so its operating point is the settled
       state. It then runs 100 ns of transient and averages the VDD and VDDA
       currents from 50 to 99 ns, and prints VDDP and bitline levels at 99 ns.
     - leakage at ff_hot. The 2 us transient of the worst pattern outside CI
       (leakage_long, recorded in doc/crossings.md) checks that 100 ns is
       settled.
   * - R7
     - Ready is asynchronous to CLK, so a runt clock or a random register
       state can start an access at wake. TEST released near an edge can skip
       word 0.
     - serious
     - Ready releases the reset and then enables the kit's latch clock gate,
       transparent only while CLK is low. TEST passes two synchronising flops.
     - wakeup runs CLK through the wake with EN low. The case with the clock
       gate's enable rising 50 ps before CLK falls at tt is the wake_phase
       bench, recorded in doc/crossings.md. bist_sim raises TEST at ten
       phases of CLK and checks every run against the whole 80-operation
       sequence from word 0 (model/bist_bench.sv).
   * - R8
     - The crossings of the ranges that no CI corner reaches are never
       simulated.
     - serious
     - `make crossings` runs each block's shortest bench once at the
       corners of crossings/sram16x16.toml, outside CI.
     - doc/crossings.md, with the commit that each case ran on and every
       case that failed.
   * - R9
     - Minimum cells plus the replica and the isolation gates exceed 1 uA of
       power-down leakage.
     - serious
     - Leakage is budgeted per path and the cell's own leakage was measured
       first (doc/bitcell.md). The precharge gates are held off.
     - cell_leakage at ff_hot, and the leakage row with currents per supply.
   * - R10
     - The march and the whole CI run exceed the time budget.
     - blocker
     - Every whole-macro deck prints ngspice's iteration count, and the march
       is held to 35,000 iterations. The march bound is still not met (R19).
     - The iteration counts in each bench log, and the wall time that CI
       prints; the budget table of the README.
   * - R11
     - The supply current line for registers, clock and control is short.
     - minor
     - The budget line was raised to 60 uA.
     - current prints the VDD and VDDA pin currents apart.
   * - R12
     - The wake-up bench woke from a 12 ns power-down that started from
       uic, so the bitlines entered the wake near VDDA, and SAE rose with
       VDDP and fired every sense amplifier on floating bitlines.
     - minor
     - The wake-up, retention and march benches take their operating point
       in power-down, so bitlines, replica bitline and VDDP start at the
       settled levels of each corner. SAE is held low by the replica's
       enable gate until CKEN and while the precharge is on, and by CLAMP
       while VDDP ramps (doc/failures/wake_sense_enable_glitch.md).
     - wakeup at every corner and both ends prints the settled levels and
       the highest SAE level before ready. The march, whose first access
       after the wake is a write, starts from the same state.
   * - R13
     - The leakage row was taken with uniform data, while a column of eight
       ones and eight zeros leaks more.
     - major as evidence
     - The leakage bench stores eight ones and eight zeros in every column,
       the worst of the patterns tried. All zeros, all ones and four ones in
       every column are run outside CI with the same deck, since four copies
       of the macro in one deck found no operating point in 26 minutes.
     - leakage at ff_hot; leakage_zeros, leakage_ones, leakage_quarter and
       the 2 us leakage_long, recorded in doc/crossings.md.
   * - R14
     - The retention bench held VDDA at 0.7 V for 16 ns, without mismatch,
       so it could not fail.
     - major as evidence
     - The operating point is taken with the array at 0.7 V in power-down,
       so the cells start settled in the retention state. VDDA is then
       restored, PD released, word 0 read at t_PDCLK and the storage node of
       every cell of all 16 words checked at the end of that cycle. Reading
       the 16 words back instead took 13,666 iterations at ss_cold, about
       17 CPU-minutes a run, so the words are checked at their cells.
       Mismatch is judged on one cell at 0.7 V with 30 samples.
     - retention at ss_cold and ff_hot, both ends (stretch row); the
       retention_snm row (hold SNM at 0.7 V with both wordlines low, swept
       in DC, mean minus 3 sigma at least 175 mV, 25% of 0.7 V), 30
       samples at every corner and both ends.
   * - R15
     - DONE and PASS came from the self-test logic on VDDP, so they floated
       in power-down and while VDDP ramped.
     - minor
     - Each flag passes an output stage on VDD gated by ISO (sram_flag), as
       DOUT does.
     - leakage prints DONE and PASS in power-down; wakeup prints them in
       power-down and their highest level through the wake.
   * - R16
     - The sense margin used an offset searched with both inputs near VDDA,
       and column_ok gated nothing.
     - minor
     - The offset search forces its high side at the level that the
       non-discharging bitline had at SAE in the same sample's read, and
       column_ok is a project row that every sample must hold. That level
       came out between 27 mV below and 4 mV above VDDA, not 0.25 V lower,
       so the offsets moved by at most one 1 mV step of the search. The
       column's bitline and wordline wires are now the largest extracted
       ones of the drawn array.
     - column, 30 samples at every corner and both ends (sense_margin and
       column_ok).
   * - R17
     - The access flag's delay chain also delays its falling edge, so edges
       closer than about 6 to 7 ns at ss_cold can give a runt wordline, and
       no minimum cycle was stated.
     - minor
     - The README states the minimum cycle, 10 ns, which every whole-macro
       bench runs.
     - march, pattern and read at 10 ns at every corner.
   * - R18
     - CLK to RWL takes 2.1 ns of the access at ss_cold, and extraction will
       spend part of the margin.
     - observation
     - None required.
     - read on the extracted array at every corner and both ends.
   * - R19
     - CI took 69 minutes on 8 cores and about 515 CPU-minutes, with more
       benches still to come.
     - blocker
     - The wake-up bench checks the storage nodes after its one timed read
       instead of reading 16 words, the benches that wake start in a settled
       power-down with no entry sequence, the column bench's runs were
       shortened, and the configurations run side by side. Later, held bench
       inputs were tied to their rails, the powered benches start in
       power-down and wake at 1 ns, the self-test reset was buffered, the
       offset search takes seven steps, the power-down operating points
       carry a 1 POhm shunt, and the write driver's fault is aimed at its own
       short bench. Then the replica's load cells were cut to the three
       devices each that touch its bitline, and the self-test compare lost
       its two pipeline registers. Looser solver settings, larger steps and
       lighter input registers were tried and taken out again
       (doc/failures/loose_tolerance.md,
       doc/failures/cold_march_timestep.md). With the model and the
       self-test flow, the model's own row moved to a bench without the
       transistor read, so that its fault reruns only that, and the
       whole-macro decks end 0.2 ns after their last strobe
       (doc/failures/ci_over_an_hour.md).
     - The budget table of the README, from the CI run of commit cf4e437:
       407 CPU-minutes and 54 minutes on 8 cores, the march 200
       CPU-minutes with 38 to 44 minutes a run (63,290 to 72,980
       iterations); 383 CPU-minutes and 52 minutes in that of commit
       f41d3ce without the model and self-test benches, and about 67
       minutes in the failed run of commit 75ae702. CI is under its
       60-minute bound; the march's 35,000 iterations and the plan's aim of
       30 minutes and 250 CPU-minutes are not met.
   * - R20
     - The model bench's transistor read and its ready time ran at 1.2 V at
       every corner, because the read and power decks set their own vdda and
       vdd after the corner's header, and the last definition wins.
     - serious
     - Every deck that benches/model.py writes ends with the corner's vdd
       and vdda after its body, outside its control block.
     - tests/test_model_bench.py checks the position and the values (1.08 V)
       in every deck written for ss_cold. In the CI run of commit a179d4d the
       bench's transistor read equals the read row's figure at every corner
       it ran (4.223 ns at ss_cold, against 4.258 ns before), and the model
       tables of doc/model.md and the datasheet come from that run, with
       sf_hot from `signoff sim` outside CI on commit fb84be8.
   * - R21
     - The model's leakage and supply charge were constants taken from the
       ff_hot leakage row and the tt supply current row.
     - serious
     - The model bench simulates the whole macro from an operating point in
       power-down (leakage), through a wake, a write of every bit, an edge
       with EN low and a stopped clock (idle current), and takes the read
       charge from its transistor read. The model adds the leakage or idle
       current over time and a charge at every read, write and EN-low edge.
       The model_read bench runs none of this.
     - model bench at every corner (i_leakage_ua, i_idle_ua, q_read_pc,
       q_write_pc, q_clock_pc, and the model's own i_pd_model_ua and
       i_avg_model_ua), CI run of commit a179d4d and sf_hot outside CI on
       commit fb84be8. The model's current at 50 MHz at tt is 126.0 uA
       against the supply current row's 125.67 uA. The supply deck took
       2.64 to 3.17 CPU-minutes a corner in that CI run, about 14.5 over the
       five corners with sf_hot taken at the mean of the others.
   * - R22
     - The column bench loads each bitline with 15 fF to ground, while the
       drawn array couples 4.54 fF of it to the neighbouring columns.
     - serious at a 150 mV split
     - The column bench carries the previous column's BLB beside BL and the
       next column's BL beside BLB, each coupled by 4.54 fF taken out of the
       bitline's 15 fF, with its own precharge device, a cell's read stack on
       RWL and its column's loads. In each read the neighbour beside the
       bitline that stays high falls.
     - sense_margin and column_ok at every corner and both temperature ends,
       CI run of commit 3e61c98: 336.2 mV at worst (sf_hot, 85 C), against
       395.1 mV without the neighbours; 280.8 mV there with the slice and
       replica extracted, CI run of commit 6ff978f.
   * - R23
     - Extracted capacitors do not follow the kit's capacitance corner.
     - serious at a 150 mV split
     - Not built yet. A crossing run outside CI with every extracted
       capacitor scaled comes with the re-timing of the replica.
     - Not run yet. CI does not cover it.
   * - R24
     - VDDP dips at the clock edges (0.912 V at ss_cold and -40 C in a
       read), and no row holds it.
     - moderate
     - The header is 30 um wide and a 2.7 pF MIM capacitor sits on VDDP,
       sized together, since a capacitor alone slows ready. The read deck
       prints VDDP's lowest level over each read's cycle, from its CLK edge
       to the next, as a share of VDD, and the project row vddp_droop holds
       it at 0.90 or more. The dip's cause is in doc/failures/vddp_droop.md.
     - vddp_droop on the read deck at every corner and both temperature
       ends, 0.927 at worst (ss_cold, 85 C), with power_ready 3.67 ns,
       wake_up 14.30 ns and pd_leakage 0.646 uA, CI run of commit 3e61c98;
       0.917 at worst (ss_cold, -40 C), 3.67 ns, 14.33 ns and 0.646 uA with
       the slice and replica extracted, CI run of commit 6ff978f.
   * - R25
     - The sa_offset bench loads the sense amplifier with plain C and R,
       runs it from an ideal supply and prints a clipped value at the end of
       its search.
     - minor
     - The inputs are driven through kit rppd resistors onto kit cparasitic
       loads, the amplifier and its output latch run from VDDP behind the
       header, discharge device and capacitor of sram_power, and a search
       that ends at either end of its range, or a step with VDDP below 90%
       of VDD at SAE, prints no offset.
     - sa_offset at every corner, CI run of commit 3e61c98 (one sigma 6.61
       to 11.03 mV) and, on the extracted slice, CI run of commit 6ff978f
       (6.55 to 10.78 mV); tests/test_sa_offset.py runs the
       bench at tt and a copy with a 200 mV source in series with one
       input, which must print no offset.
   * - R26
     - The model's sense deck drove the sense amplifiers from ideal
       sources, so kickback and the bitline's own discharge were missing
       from t_sense, and its X threshold lay below the measured 3-sigma
       offset.
     - minor
     - Each column of the sense deck has its bitlines on the extracted
       array with every wordline low, its own precharge, write driver, sense
       amplifier and output latch, and one read stack sized as a cell's on
       its low bitline, whose wordline rises for the column's split and stays
       high while SAE fires. The splits are measured as SAE starts to rise.
       The X threshold is still the smallest split that both polarities
       resolved, because the bench runs without mismatch, and
       signoff/pending lists the gap (model_offset_threshold).
     - tests/test_model_bench.py (no source on a bitline, wordlines placed
       by split, the table in measured splits, replica timing in range);
       model and model_read in the CI run of commit a179d4d, which stopped
       at sf_hot on the replica deck's measure of the column wordline
       buffer, and at sf_hot outside CI on commit fb84be8, which mends it.
   * - R27
     - The datasheet's open items left out vddp_droop, it did not say that
       DOUT is undefined from a wake until the first read, and several
       README figures named no run.
     - minor
     - The datasheet's open items are the rows of signoff/pending, DOUT
       after a wake is stated in its ports and timing, and every figure
       names its run. The README holds the design, its results and budget
       tables and the two commands, and the records of earlier runs moved to
       doc/ci_history.md, doc/model.md, doc/self_test.md and doc/layout.md.
     - The datasheet and the README were read against signoff/pending and
       the CI run of commit a179d4d.
   * - R28
     - The CPU budget was set on an 8-core machine, while a machine of this
       kind may have 2 to 4 cores.
     - blocker
     - Partly built. A bench that starts from an operating point holds only
       each cell's true node, and the column bench's neighbours are single
       bitlines. The ceiling of 370 CPU-minutes and 55 minutes on 8 cores
       (420 and 60 with the drawn leaves) is not met, because the march
       alone takes 268.5 CPU-minutes and up to 57.4 minutes a corner on this
       machine; ci_budget in signoff/pending.
     - The budget table of the README, with the cuts and their savings, CI
       run of commit 6ff978f: 594.2 CPU-minutes of user time, 614.6 in the
       table with the planted faults and the drawn checks, 80 minutes on 8
       cores, at least 149 minutes on 4 cores.
   * - R29
     - A replica load cell drawn from the bitcell would join all 32
       wordlines by abutment, and a row slice's VDDP wells and rails would
       meet the array's VDDA ones.
     - serious
     - Partly built. The replica's load cells carry no wordline Metal3 and
       tie their gates to VSS inside the cell, and the column slice keeps
       its VDDA precharge well 1.83 um from its nearest VDDP well. The row
       slices' band beside the array and the assembled top come with the
       row slices and are not drawn yet.
     - DRC and LVS of sram_replica (signoff/sram_replica.toml) and of
       sram_column and sram_core, the array with 16 slices and the replica
       placed by abutment (signoff/sram_column.toml), in the CI run of
       commit 6ff978f: zero DRC errors, and 3,202 devices and 75 ports
       matched in the core. The row slices' band and the top are not run
       yet.
   * - R30
     - RWLR's row load and the other cross-leaf wire estimates sit inside
       the leaves that will be drawn, so drawing them would drop the load.
     - serious
     - RWLR's row load (23 fF and the 9 um device of 30 read gates) and
       the SAE, PCHB, WRP, CLAMP and ISO wires are in the top netlist,
       spice/sram16x16.sp, and in every deck that places the replica or the
       slice without it: the column, slice and replica benches, the power
       bench, the model's row, sense and replica decks (read from the top
       netlist) and the pin-timing script. The read deck and the column
       bench print the RWLR to RWL0 skew.
     - read (rwl_skew_ps) and sense_margin at every corner with the slice
       and the replica extracted, CI run of commit 6ff978f: RWLR trailed
       RWL0 by 21 ps (ff_hot) to 76 ps (ss_cold, 85 C) in the read deck, the
       column bench's skew lay between -25.7 and +11.3 ps, and the sense
       margin's worst was 280.8 mV (sf_hot, 85 C).
   * - R31
     - At a 150 mV split the sense margin row alone leaves a bit a failure
       chance of 1.35e-3.
     - serious
     - Not built yet. A second row on the same figure (sigma/mean at most
       0.22) comes with the re-timing.
     - Not run yet.
   * - R32
     - PD raised inside a write left the word being written with a mix of
       old and new bits, and the datasheet gave no rule for PD against an
       access.
     - minor
     - The datasheet gives t_CLKPD = 10 ns, one minimum cycle, against an
       access that ends 4.95 ns after its edge at ss_cold, and states that PD
       inside an access may leave the accessed word with any mix of old and
       new bits while every other word is kept.
     - The pd_write crossing outside CI (doc/crossings.md, circuit of
       commit a1be857): PD at 1.0 to 10 ns after a write's edge at ss_cold
       and at 1 ns at tt and ff_hot, every word read back after the wake. The
       written word kept its old data up to 2.4 ns and took the new data from
       2.45 ns at ss_cold, and no other word lost a bit. PD inside a read was
       not run.
   * - C1
     - CLK edges between ready and t_PDCLK, with EN left high, find the
       clock gate open and write a word.
     - serious
     - EN must be low at every CLK edge from PD rising until t_PDCLK. The
       latch clock gate keeps a ready edge that meets CLK high from passing a
       runt pulse.
     - wakeup runs CLK through the wake with EN low at every edge before
       t_PDCLK, and checks every storage node of all 16 words after the
       timed read.
   * - C2
     - Waking from power-down with TEST high leaves the self-test logic
       without a reset, so DONE and PASS can come up high.
     - serious
     - The self-test logic is held in reset while TEST is low or the
       periphery's reset is asserted.
     - march wakes the macro with TEST already high.
   * - C3
     - A positive minimum output delay on the self-test outputs makes the
       hold check pass whatever the handoff does.
     - serious
     - The minimum output delay must be minus the sum of the core's clock
       insertion and hold time, with the largest insertion at each corner.
     - bist_flow: flow/run.py simulates the control block's clock
       insertion and its registers' hold time at ss 1.08 V and ff 1.32 V,
       each at -40 and 85 C, and sets the minimum output delay to minus
       their sum at each corner: -0.261 ns slow and -0.126 ns fast in the
       CI run of commit cf4e437, with a worst hold slack of 0.124 ns.
