# Model read access 9% short at tt

The first model bench run at tt gave a model read access of 2.268 ns against
2.496 ns for the transistor read of the same corner (9.1%).

Cause: the sense deck fed the sense amplifiers and output latches from an
ideal VDDP source. In the macro they sit behind the periphery header, and a
run of the read deck with its internal nodes saved showed VDDP down to 1.03 V
when the sense amplifiers fire at tt. The output delay of bit 0 was 0.431 ns
in the macro and 0.318 ns in the sense deck.

Fix: the sense deck takes VDDP from its own sram_power with PD low, so the
header drops as in the macro. The model then gave 2.390 ns at tt (4.2%), and
2.397 ns with the one-read row deck that followed.
