# Timestep too small in the cold march

With light input registers, replica load cells and the shorter self-test
compare, the march at ss_cold (1.08 V, -40 C) stopped with "Timestep too
small" at 285.5 ns with a 1 ns maximum step, after 44,464 iterations, and at
35.4 ns with a 0.2 ns step. The crossing march at ff_cold (1.32 V, -40 C)
stopped at 121.5 ns, on a rising CLK edge, after 20,308 iterations. The same
decks at tt, ff_hot, sf_hot and fs_cold ran through and passed.

A dump of every node up to the stop at 35.4 ns shows the end of a write:
WRP falling, the wordline-off delay and ph3 rising, with the last steps about
100 ps long while those nodes moved by up to 0.9 V; ngspice then failed to
converge at every step down to 1e-22 s. Nothing in the circuit is out of
place there: every node is within its rails but for the floating inner nodes
of a few gate stacks, coupled to -0.3 V or 0.13 V above VDD. The runs
that stopped late had taken about twice the iterations of the runs that
passed over the same stretch.

The stop is not tied to one block. Over the first 62 ns at ss_cold the
earlier design stopped at 4.9 ns with the 1 ns step and ran with the 0.2 ns
one, while the new design did the reverse; the new design with the earlier
control block, the earlier self-test logic, a 0.1 fF node shunt, abstol =
1e-10 or gmin = 1e-11 ran through the stop at 35.4 ns, and the new design
with the earlier self-test logic alone stopped there too. Over 300 ns at
ss_cold with the 1 ns step, the 0.1 fF shunt and gmin = 1e-11 each ran past
the stop at 285.5 ns, in 22,009 and 22,166 iterations.

Cause: the Newton iteration fails at the edges of the access phases at -40 C
in a way that moves with any small change to the circuit or the settings;
which change starts it could not be told from these runs.

Fix: the march deck carries a 0.1 fF shunt on every node (cshunt = 1e-16)
instead of 10 aF, which is below any node's own capacitance here.
