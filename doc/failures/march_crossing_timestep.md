# March crossings stopped at ss_hot and sf_cold

The march crossings of `make crossings` ran on commit cf4e437, whose march
passed at all five CI corners in its CI run. Three of them passed (ff_cold,
fs_hot, tt_cold). Two stopped with "Timestep too small": ss_hot (ss, 1.08 V,
85 C) at 785.9 ns and sf_cold (sf, 1.08 V, -40 C) at 424.4 ns, both with a
step of 2.5e-22 s and both naming the internal node of the bench's clock
buffer (doc/crossings.md).

Cause: not found yet. The same five crossings passed on commit 82602c9,
before the replica's load cells and the shorter self-test compare of commit
f41d3ce. The node that ngspice names says little: in the earlier stops of
doc/failures/slow_self_test_reset.md and cold_march_timestep.md the node that
moved was elsewhere, and the clock buffer's node is only the first in
ngspice's list. Whether the march had read a wrong value before either stop
was not looked at.

Fix: none yet. The two cases stand in signoff/pending under crossings_march.

## Runs on commit 56900eb

The sf_cold crossing ran again outside CI on commit 56900eb, with the 10 um
header of the time, as a copy of its `signoff sim` deck that saved every node
from 415 ns. It stopped at 424.428 ns as before, after 68,536 transient
iterations, 1,313 of them on the last time point, again naming the bench
clock buffer's internal node. That node sat at 0 V within a few microvolts
through the last steps, with CLK high and steady 2.93 ns after its rising
edge. The steps before the stop were 80 to 95 ps long and nothing had settled
badly: a write of ones into word 11 was under way (its true nodes at 0.38 V
five steps before the stop and at 1.087 V, 7 mV above VDDA, on the last), the
control block's write-pulse delay chain (xw4, xw5) was switching, and the
read-stack nodes of words 12 and 13, which float between two off devices,
sat 0.10 to 0.13 V below ground. ngspice names one node that failed its
convergence test, and a node at 0 V is held there to the absolute tolerance
of 1 uV, so the name need not point at the cause.

The same deck restarted from the saved node voltages 0.44 ns before the stop
(uic, the device-internal nodes started at 0 V) ran through the next 1 ns in
180 iterations. The stop depends on the exact state, as a convergence failure
at a steep edge would, and this restart cannot be used to try settings in
minutes.

## Runs on commit af78c78

Commit af78c78 widens the header to 30 um and puts a 2.7 pF MIM capacitor on
VDDP, which holds VDDP at 92.7% of VDD or more through every read
(doc/failures/vddp_droop.md), and holds only the true node of each cell at
the operating point (commit 56900eb). On it both crossings ran through and
passed, outside CI with scripts/crossings.py's own runner (doc/crossings.md):
sf_cold in 69,084 transient iterations with DONE at 822.6 ns, and ss_hot in
62,752 with DONE at 822.9 ns. The march at ss_cold and ff_hot of CI passed
on the same circuit (64,794 iterations at ss_cold).

Both stops had fallen when an access senses and drives its outputs, which is
when VDDP dipped most before the capacitor (to 84 to 88% of VDD in the read
deck at the CI corners). No run separated
the two changes, so which of them carried the crossings is not known, and the
mechanism of the stops was not found.

Fix: none beyond the two changes above. crossings_march left signoff/pending
because both crossings pass.
