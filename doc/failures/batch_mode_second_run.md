# Every whole-macro deck ran its transient twice

A pattern run printed its figures after 9,000 iterations and then went on for
the same time again.

Cause: ngspice in batch mode runs the deck's .tran card after the .control
block, which had already run it.

Fix: the decks have no .tran card. The transient is started by the tran
command in the .control block, which also takes every measure. Measures that
the control block uses are control measures, because the results of .meas
cards are not vectors there, and comparisons use gt and lt, because < and >
are read as redirections in a let.
