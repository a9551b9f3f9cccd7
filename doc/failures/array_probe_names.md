# Initial conditions lost with the extracted array

The first read run with the drawn array in the macro's configuration stopped
at once with ".ic syntax error" on `v(xdut.xarray.xcell0_0.q)`.

Cause: the extracted netlist of the array is flat, so the storage node that
the schematic calls xcell0_0.q is the net xcell0_0_q there. signoff renames
such probes for a cell that the deck places itself, but the array is placed
inside the macro's top netlist, so the deck's names were left as they were.

Fix: benches/generate.py writes the array's storage nodes in the extracted
form (function storage_node), since every whole-macro bench now simulates the
extracted array. The schematic's hierarchical names are kept for the replica
column, which is not drawn.
