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
