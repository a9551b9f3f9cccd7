# Slice bench sampling DOUT before its rise had ended

The slice configuration's first run failed at ss_cold and 85 C: the bench
printed that DOUT did not read 0 and then 1, while at the other corners it
passed.

Cause: benches/slice.sp sampled DOUT for the second read at 7.9 ns, and at
that corner DOUT reached 0.9 of VDD at 7.93 ns, 30 ps after the sample. The
slice was right; the bench's window was too short for the slowest output.

Fix: the transient runs to 8.6 ns and the second read is sampled at 8.5 ns.
`signoff run signoff/sram_column.toml` then ended SIGNOFF PASS with a worst
SAE to DOUT of 0.922 ns, outside CI.
