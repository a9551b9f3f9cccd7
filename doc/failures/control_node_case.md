# Write did nothing: a register output named like its input

The first whole-macro run at tt (a write of 0xA5A5 to word 3, then a read of it)
read back the word's old data. WWL of the addressed row never rose.

Cause: in sram_control the WE register's output was named `we` and its input
port `WE`. ngspice node names do not depend on case, so the register's Q was
shorted to its own D, and the write phase gate saw the pin level fight the
register output.

Fix: the register output is named `wer`. Every block was checked for another
internal net whose name differs from a port only in case.
