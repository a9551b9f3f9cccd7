# Wake-up time not measured when DOUT was already right

At tt the wake-up bench read all 16 words correctly and printed no t_wake_ns.

Cause: the output latches are on VDDP and come up in any state after the
wake. Bit 0 of the first word came up high, as the word needs, so no rising
edge followed the read's clock edge, and the measure found nothing.

Fix: the bench takes the last time at which the whole first word became right,
and never a time before the clock edge of that read, since a read cannot be
right before it is clocked (tests/test_bench_measures.py has both cases).
