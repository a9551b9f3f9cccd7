# Timestep too small in the march with light registers

To cut the march's cost, the 21 kit flip-flops of the core's address, data
and write-enable registers were replaced by a light static register of 18
transistors (transmission gates, clocked feedback and one local clock
inverter, no reset), together with the replica load cells and the shorter
self-test compare that stayed. The march deck went from 5,390 to 4,918
transistors. With a 1 ns maximum step it passed at tt, ff_hot, sf_hot and
fs_cold (61,931 to 69,999 iterations), but stopped with "Timestep too small":

- at ss_cold (1.08 V, -40 C) at 285.5 ns, after 44,464 iterations, and at
  35.4 ns with the 0.2 ns step;
- at ff_cold (1.32 V, -40 C), a case of the crossings, at 121.5 ns on a
  rising CLK edge, after 20,308 iterations;
- with a 0.1 fF shunt on every node in place of 10 aF, which had carried
  ss_cold past 300 ns, at sf_hot (85 C) at 155.0 ns.

A dump of every node up to the stop at 35.4 ns shows the end of a write:
WRP falling, the wordline-off delay and ph3 rising, with the last steps about
100 ps long while those nodes moved by up to 0.9 V; ngspice then failed to
converge at every step down to 1e-22 s. Every node was within its rails but
for the floating inner nodes of a few gate stacks, coupled to -0.3 V or
0.13 V above VDD. The runs that stopped late had taken about twice the
iterations of the runs that passed over the same stretch.

Over the first 62 ns at ss_cold, the stop at 35.4 ns went away with the kit
flip-flops back in the control block, with the earlier self-test logic, with
a 0.1 fF node shunt, with abstol = 1e-10 or with gmin = 1e-11; the earlier
design as a whole stopped at 4.9 ns there with a 1 ns step, and ran with the
0.2 ns step, as it had in CI at every corner.

Cause: not found in these runs. The Newton iteration fails at an edge of the
access phases in a way that moves with any small change of the circuit or the
settings, and with the light registers it did so in four of the eight runs
that ended, where
the design with the kit flip-flops had run its marches at ten corners (CI and
crossings) without a stop.

Fix: the kit flip-flops are back in the control block, and the march keeps its
0.2 ns step and 10 aF node shunt. The replica load cells and the shorter
self-test compare stay: with them and the kit flip-flops, `signoff sim` of the
march ran through and passed at the five corners of CI (tt 71,774, ss_cold
63,290, ff_hot 72,980, sf_hot 63,631, fs_cold 64,682 iterations), and so did
the same design with the earlier compare.
