# write_margin stopped on a timestep error

The write margin bench stopped with "Timestep too small" at the first flip of the cell in one run of 60 (tt, -40 C, sample 12), so the row had no value at tt. The run was `signoff sim signoff/sram16x16.toml write_margin --corner tt -j 2 --out build/signoff/bitcell-wm-tt`, and ngspice named the internal node of the kit buffer that drives WWL.

The deck then allowed a 0.5 ns step, which left the solver too coarse a step when the storage nodes swing within picoseconds. The maximum step was cut to 0.2 ns. The same sample then passed, and so did 300 samples at tt at both temperatures and 30 at each other corner. The margin moves by less than 1 mV between the two steps. The deck also quits with exit code 1 when its transient ends early, so a stopped run never prints a figure.
