# Stock flow stopped under the project's parallel make

In the CI run of commit 75ae702 the bist_flow bench failed at once: the
stock Makefile found no rule to make 2_1_floorplan.sdc. The same script had
run through when started from a shell.

Cause: CI runs `make -j 3 test kit-rules signoff`, and the jobserver reached
the stock Makefile through MAKEFLAGS, so it ran in parallel. 2_1_floorplan.sdc
has no rule of its own and is written by the floorplan step, and make looked
for it before that step had run.

Fix: flow/run.py drops MAKEFLAGS, MFLAGS and MAKELEVEL from the flow's
environment and runs it with -j1.
