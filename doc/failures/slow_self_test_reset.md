# Timestep too small where the self-test logic leaves reset

With a 0.2 ns or a 1 ns maximum step, the march at ff_hot stopped with
"Timestep too small" at 22.32 ns, and with a 1 ns step and a 100 aF shunt on
every node the march at tt stopped at 22.52 ns. Each stop named the internal
node of the bench's clock buffer. That name says little: a read deck that
had stopped the same way at 9.27 ns stopped at the same time with that buffer
replaced by a resistor, and named the next node in ngspice's list, clk. A dump of every node of the tt case up to the stop
showed what moved there: the synchroniser output `run` of the self-test
logic rising from 0.1 to 0.6 V over 0.35 ns, and with it the internal gate
nodes of every cell it drives, while VDDP dipped from 1.20 to 1.06 V on the
same clock edge.

Cause: `run` resets the ten march registers and selects the 22 port
multiplexers, a fanout of 41 gates, and synthesis left it on the output of a
minimum flip-flop (dfrbpq_1). Its edge took about a nanosecond, slow enough to
hold ten reset inputs near their thresholds while the registers' latches
resolve; ngspice could not converge at any step there. With the default
0.1 ns step the run happened to pass that edge.

Fix: rtl/sram_bist.sv drives `run` through a kit buf_4 (instance run_buffer),
as a reset tree of that fanout needs in silicon too. The ff_hot deck with a
0.2 ns step then ran its first 30 ns in 1,484 iterations, where without the
buffer it had stopped at 22.32 ns after 5,304.
