# Held storage nodes made the operating point six times dearer

The testbenches that start from an operating point in power-down (wake-up,
retention, leakage, the march and the model's supply deck) spent most of a
minute in it. On the wake-up deck at tt and -40 C, cut to its first 0.05 ns
and run outside CI on this machine, the operating point took 203 Newton
iterations in about 55 s, about 270 ms an iteration, against 44 ms for an
iteration of the same point with no `.ic` card and 42 ms for a transient
iteration of the whole macro.

Cause: every storage node of the array was held by `.ic`, both sides of all
256 cells. For each held node and on each iteration of that operating point,
ngspice clears the node's matrix row against every other node of the
circuit, which has 18,316 equations with the extracted array. The cost grows
with held nodes times equations and does not depend on the circuit's state.

Fix: a testbench that starts from an operating point holds only the true node
of each cell, and the cell's own inverter solves the complement
(benches/generate.py, presets). A testbench started from zero (uic) still
holds both sides, since an unheld complement would start at 0 V beside a low
true node. In the same cut deck the run took 51.8 s of CPU time against
75.1 s, for 205 iterations against 203. `.nodeset` in place of `.ic` took
24.1 s, but left the cells at their metastable point (0.548 V on both sides
at tt), so it was not taken. The march, whose operating point goes through
gmin stepping, went from 69.7 s to 63.9 s over its first 0.3 ns.

`signoff sim signoff/sram16x16.toml wakeup leakage --corner tt,ff_hot` on the
changed decks gave the CI run of commit a179d4d's figures to every printed
digit and the same transient iterations: t_wake 12.9327 and 12.9956 ns at tt,
12.0507 ns at ff_hot and -40 C, and leakage 0.559716 uA at ff_hot.
