# Two device sizes drawn into one generator cell

The first drawing of the column slice failed LVS on two PMOS of the output
latch: a 0.8 um device of two fingers and a 0.4 um device of one finger came
out with the same geometry.

Cause: Magic's device generator names the cell it draws by a short hash of
the parameter values, and these two sets of values gave the same name. The
second call then placed the first device's cell instead of drawing its own.

Fix: layout/sram_column.tcl passes the instance name to the generator as one
more parameter, so every device gets a cell of its own name. The array and
the replica column draw few sizes and match their schematics in LVS, so they
keep the plain call.
