# Retention SNM overstated by a transient noise ramp

The first retention SNM bench was the hold SNM bench with the array at 0.7 V
and both wordlines low, with the same noise ramp of 1.6 us a lobe. At ss_cold
without mismatch it printed 383.5 mV, more than half of the 0.7 V supply,
which no symmetric cell can reach. Ramps of 16 to 160 ns did not flip the cell
at all within the ramp.

Cause: at ss, -40 C and 0.7 V the cell devices are near their threshold, and
the storage nodes regenerate over hundreds of nanoseconds. The cell flips well
after the noise has passed its margin, so the ramp reads high. A ramp of 16 us
still read 336.0 mV. At tt the same error is smaller (309.5 mV with 1.6 us,
304.6 mV with 16 us).

Fix: the bench sweeps the noise in DC. One swept source sets the noise, and
two unity copies put it into the loop as before. Each sweep starts where only
one state exists, follows that state in 1 mV steps until it folds, and the
first flipped point is the margin. Without mismatch this gives 304 mV at tt
and 319 mV at ss_cold, and a run takes about 0.8 s of analysis against 1.9 s
for the 1.6 us ramp.

While the DC version was being written, the supply level taken after the
operating point was lost at the first sweep, as the column bench had met with
its transients. Every vector that outlives an analysis is now created before
the first one.
