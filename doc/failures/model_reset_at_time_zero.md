# Self-test registers of the model left unknown from time zero

The first run of the model with the self-test logic never finished its march:
the element, address and write-phase registers stayed X, though the
synchroniser output `run` was high.

Cause: in the model, the periphery's `ready` started at 0 and TEST was 0 from
the testbench's declaration, so the self-test reset `arm_b = TEST & RSTB` was 0
from time zero and never had a falling edge. The RTL's registers react only to
edges of their asynchronous reset, so they kept their initial X. The kit's
gate-level cells are level-sensitive and reset correctly.

Fix: the model's `ready` starts at X and falls to 0 1 ps later, as the
periphery's reset does when its supply settles, so the reset always has an
edge. The self-test testbenches start every input at X and run both the
synthesised netlist and the RTL (scripts/bist_sim.py).
