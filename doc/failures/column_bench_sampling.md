# Column bench sampled its results too early at ss_cold

The first 30-sample run of the column bench at ss_cold (`signoff sim signoff/sram16x16.toml column --corner ss_cold -j 2 --out build/signoff/column-ss_cold`) printed column_ok = 0 in about a quarter of the samples, and the offset search compared SETB and RSTB while both were still near mid-rail.

Both checks used times taken from the tt waveforms. At ss_cold SAE rises 0.57 ns after RWLR and DOUT reaches 90% of VDD about 0.7 ns later, so DOUT was read before it had settled, and the sense amplifier had not yet resolved when the search read its outputs 0.2 ns after SAE. DOUT is now read just before the next access, which the output latch allows, and the search reads the outputs 0.7 ns after SAE at ss_cold. Every sample then read correctly.

While the bench was being written, ngspice also lost the search state between runs. A vector made with `let` after a transient belongs to that transient's plot and is gone once the next one runs. The bench therefore creates every search vector before the first transient, so the vectors live in the constant plot, and it keeps the read results as `set` variables.
