==============================
sram16x16 design review record
==============================

1 Scope
=======

The plan of the macro was reviewed before design work by reviewers who had no
part in it and read only the specification, the plan and the locked limits.
They worked concrete cases through it on paper and reported only faults that
they could show. A second review of the plan added cases C1 to C3. Each case
below names the test or run that covers it now, or the later part that will.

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
       for this row must fire SAE early instead. It is still to come.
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
     - The flow will constrain the self-test outputs with a minimum output
       delay (see C3 for its sign).
     - bist_flow hold slack, not built yet; the march at ff, 1.32 V, -40 C
       belongs to the crossings run, not built yet.
   * - R5
     - A wake-up bench with a short power-down never wakes from a collapsed
       periphery.
     - serious
     - An always-on NMOS discharges VDDP in power-down, so every wake starts
       from 0 V. All 16 words are read back after the wake.
     - wakeup at every corner and both temperature ends. The planted narrow
       header is still to come.
   * - R6
     - The leakage bench reads the header and the floating bitlines before
       they settle.
     - serious
     - The bench starts in power-down, so its operating point is the settled
       state, runs 2 us of transient and prints VDD, VDDA, VDDP and bitline
       levels apart, at 1 us and 2 us.
     - leakage at ff_hot. The long transient outside CI is not run yet.
   * - R7
     - Ready is asynchronous to CLK, so a runt clock or a random register
       state can start an access at wake. TEST released near an edge can skip
       word 0.
     - serious
     - Ready releases the reset and then enables the kit's latch clock gate,
       transparent only while CLK is low. TEST passes two synchronising flops.
     - wakeup runs CLK through power-down and wake with EN low. Ready placed
       in the last 100 ps of CLK high, and TEST at ten phases in bist_sim,
       are not run yet.
   * - R8
     - The crossings of the ranges that no CI corner reaches are never
       simulated.
     - serious
     - A recorded make target will run them outside CI.
     - Not built yet, listed in signoff/pending.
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
       is held to 35,000 iterations. This is still open: the march took
       62,540 to 79,203 iterations a corner, and the CI run 69 minutes.
     - The iteration counts in each bench log, and the wall time that CI
       prints.
   * - R11
     - The supply current line for registers, clock and control is short.
     - minor
     - The budget line was raised to 60 uA.
     - current prints the VDD and VDDA pin currents apart.
   * - C1
     - CLK edges between ready and t_PDCLK, with EN left high, find the
       clock gate open and write a word.
     - serious
     - EN must be low at every CLK edge from PD rising until t_PDCLK. The
       latch clock gate keeps a ready edge that meets CLK high from passing a
       runt pulse.
     - wakeup runs CLK freely through power-down and wake with EN low at
       every edge before t_PDCLK, and reads all 16 words after.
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
     - bist_flow, not built yet; the rule stands with its pending row.
