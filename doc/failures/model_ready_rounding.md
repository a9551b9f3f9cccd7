# Model never ready at fs_cold

In the CI run of commit 75ae702 the model bench failed at fs_cold only: the
model's read gave no DOUT edge, so the model's rows had no value there and
the planted model fault was refused, since its row failed without it.

Cause: the model raised `ready` t_ready after PD fell only if the time since
PD fell was at least t_ready. The delay was rounded to the 1 ps precision of
the model's timescale, and at fs_cold t_ready was 2.3913 ns, so the wait
ended at 2.391 ns, the test failed, and the periphery stayed in reset. At the
other corners the rounding happened to go up.

Fix: each change of power starts a new epoch, and a timer sets `ready` or
allows the clock only if no change of power came during its wait, whatever
the rounding.
