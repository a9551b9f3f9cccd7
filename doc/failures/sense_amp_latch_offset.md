# Sense amplifier offset followed the output latch

The first sram_dout fed SETB and RSTB straight into a NAND set-reset latch. In the hand-run offset bisection at tt without mismatch, the sense amplifier showed +37 mV with the latch holding 0 and -37 mV with it holding 1, and 30 mismatch samples spread to a sigma of 23 mV with a 34 mV mean.

The cause was the load on the StrongARM outputs. A NAND input's capacitance depends on the other input, so SETB and RSTB carried unequal loads set by the old data, and the output nodes integrate against that load in the first tens of picoseconds after SAE. Moving SETB and RSTB to the ground-side NAND devices cut the error to 2 mV. The fix kept was a small inverter on each output ahead of a NOR latch, which leaves both outputs with equal loads whatever the latch holds. The data-dependent part then fell below the 0.2 mV step of the search.

The same runs showed that an operating point with both latch inputs high can settle the latch at its metastable point, which made single samples jump by 30 mV. The sa_offset and column benches therefore start the latch from an initial condition.
