# Timestep too small with the periphery collapsed

Whole-macro runs that began in power-down stopped with "Timestep too small"
between 0.6 and 26 ns, each time naming the internal node of the bench's clock
buffer, with Gear or trapezoidal integration at the default tolerance. The
same deck with the operating point taken while powered passed.

Cause: with VDDP at 0 V the periphery's internal nodes are held only by the
off currents of their devices, so the operating point in power-down is badly
conditioned, and the first steps after it fail to converge. A shunt of 1e14
ohm on every node did not help.

Fix: the powered benches start the transient from zero with uic and the
stored states, with PD low at t = 0, and a PD pulse from 1 to 8 ns resets the
periphery as at power-on. This also saves the operating point, which took more
time than a 50 ns transient. The leakage bench, which needs the settled state
in power-down, takes its operating point there and runs only 100 ns after it.
Since commit 61654c9 the powered benches start from zero with PD already high,
so the periphery begins collapsed at exactly 0 V rather than at an operating
point, and PD falls at 1 ns; this passed at every corner in the CI run of
commit 3cdaa03.

The same stop came back in the CI run of the march at fs_cold, at 153.3 ns,
again naming the clock buffer's internal node, with the periphery powered. A
rerun of that deck to 200 ns with `.options cshunt=1e-17` (10 aF from every
node to ground) and with trapezoidal integration both ran through.

Cause: not found beyond the node that the stop names. With the periphery
powered, the operating point is not the trouble this time; the step control
gives up at that node at fs and -40 C, and either a small capacitance on every
node or the other integration method carries it past.

Fix: the march deck carries the 10 aF shunt, which is far below the
capacitance of any wire or gate it sits beside. With it, `signoff sim
signoff/sram16x16.toml march --corner fs_cold` ran the whole march, raised
DONE at 831 ns with PASS high, and took 67,385 iterations. In the CI run of
commit de7d1bb (`bash .ci/run` in a fresh clone) the march with the shunt passed at all five corners, in 62,540 to
79,203 iterations. The other decks do not carry the shunt, since none of them
has stopped.

The stop came back once more when the wake-up bench was made to start from an
operating point in power-down, so that its bitlines and VDDP begin at the
levels that a long power-down leaves: at ss_cold and -40 C it stopped at
3.5 ns, naming the same node. Every bench that wakes from such an operating
point (wakeup, retention, march) now carries the 10 aF shunt, which
benches/generate.py adds itself (function settled_start). With it the
wake-up bench ran through at every corner tried.
