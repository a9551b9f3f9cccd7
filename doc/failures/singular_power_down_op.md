# Operating point in power-down singular at the read stacks

In the CI run of commit 2cda56f the retention run at ss_cold and -40 C took
508 s, against 132 to 168 s at its other three points, for the same 2,000
transient iterations. Its log shows why: ngspice found the matrix singular at
a cell's read-stack node (xcell7_12_xtrue_rd), dynamic gmin stepping failed,
true gmin stepping failed, and only its transient operating point found the
state, about 7 minutes in all.

Cause: in power-down RWL is low, so in a cell whose read driver is also off
the node between the two devices of the read stack is held only by their off
currents, smallest at ss and -40 C with the array at 0.7 V. Capacitances play
no part in an operating point, so that node has almost no conductance to
anything.

Fix: the wake-up and retention testbenches carry `rshunt=1e15`, 1 POhm from
every node to ground (benches/generate.py, PD_SHUNT). The same retention run
then took 148 s with 0 errors, and in the CI run of commit 3cdaa03 the four
retention runs took 11.9 CPU-minutes against 16.1, with wake-up times within
0.13% of the earlier run. The leakage testbench, whose figure would take the
shunts' current, and the march, which was checked at its five corners without
the shunt, do not carry it.
