# Looser simulator settings broke the read and the march

Two settings that cut ngspice's iterations were tried on the whole macro.
On the read deck at tt and -40 C, reltol = 3e-3 took 31% fewer iterations
than reltol = 1e-3 and moved the access time by 0.7% (2.206 to 2.222 ns);
reltol = 1e-4 gave 2.139 ns in 2.2 times the iterations. With reltol = 3e-3
and a 1 ns maximum step together, the same deck misread 32 bits. The march
with reltol = 3e-3 stopped at 345 ns with "Timestep too small" on the
internal node of the bench's clock buffer, after 45,900 iterations.

Cause: the looser truncation lets the step grow across edges that the
latches and the clock buffer need resolved, so the solution either loses an
edge or cannot recover from the step that follows it.

Trapezoidal integration, tried on the march alone because its figure is pass
or fail, took 18% fewer iterations than Gear over the first 200 ns at tt and
ran the whole march at ss_cold in 51,903 iterations, but stopped at ff_hot
at 667 ns with "Timestep too small" on the same clock buffer node, after
94,638 iterations.

Fix: every whole-macro deck keeps Gear integration at reltol = 1e-3 with the
default maximum step. The cost is cut instead by simulating less time: the
benches that wake start from an operating point in power-down, and the
wake-up bench checks every storage node after its one timed read instead of
reading the 16 words back.

Later tries on the first 30 to 150 ns of the march, with the array extracted,
stopped in the same way: a 1 ns maximum step at ff_hot (22.32 ns), a 1 ns
step with reltol = 2e-3 at ff_hot (46.9 ns), a 1 ns step with trtol = 10 at
ss_cold (2.68 ns), and a 1 ns step with trtol = 10 on the read deck at
ss_cold and -40 C (9.27 ns, just after the wake). Where they ran through, a
1 ns step saved 8.5% of the iterations at tt and 11% at ff_hot over 150 ns,
and a 1 ns step with trtol = 10 saved 21% at ff_hot. The stop at 22.3 ns
had a design cause, the slow reset edge of the self-test logic
(doc/failures/slow_self_test_reset.md); the march now takes a 0.2 ns maximum
step with that edge buffered, and every other deck keeps the default step.

Tried next on the first 102 ns of the march deck at tt (wake and nine
cycles, 7,557 iterations with the 0.2 ns step of the time):

- chgtol = 1e-13 and 3e-14 (default 1e-14) loosen the truncation test on
  every node of small charge, which is every node of this macro. Both stopped
  with "Timestep too small", at 2.7 ns and 33.8 ns. chgtol = 1e-15 doubled
  the iterations (14,799).
- A sine clock in place of the bench's pulse, to take away the pulse's four
  breakpoints a cycle, stopped at 1.97 ns, while the slow input edge crossed
  the bench's clock buffer during the wake. Slower pulse edges (0.3 ns)
  took 2% more iterations than 0.1 ns ones.
- itl4 = 5, 20, 40 and 100 gave the same count to the iteration, so the
  Newton limit changed no step here; the time points that ngspice rejects,
  one in five, are not cut by it. abstol = 1e-10, vntol = 1e-5, no cshunt
  and rshunt = 1e12 moved the count by 1% or less.
- A 1 ns maximum step took 5.6% fewer iterations than 0.2 ns over these
  102 ns. Whole marches with it and with lighter registers took 2% to 4%
  fewer iterations than the earlier design with the 0.2 ns step at the
  corners where they ran through, and stopped at others
  (doc/failures/cold_march_timestep.md).

Cause: as above; the time points sit on the clock edges (about 23 each,
rising and falling, in every cycle, accessed or not) and in the access, at
4.7 Newton iterations each, and what cuts them also loses edges.

Fix: the march keeps its 0.2 ns step. The cost was cut where it did not touch
the march's numerics: the replica load cells keep only their bitline devices,
which took the column testbench's run from 14.8 s to 9.2 s at tt.
