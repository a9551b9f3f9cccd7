# Model bench stopped at sf_hot

In the CI run of commit a179d4d the model and model_read benches stopped at
sf_hot with "ngspice failed on model_sense.sp", so both model rows had no
value there, and the planted output fault, whose row then failed without it,
was not caught. The other four corners ran.

Cause: the replica deck measures the delay of a column wordline buffer from
its pin edge at 3 ns to its output at half VDDA, and takes that delay off the
rise of every column wordline of the sense deck. The deck starts from zero,
and with its input low the buffer's output crossed half VDDA for a moment
near 0 ns at sf_hot. The measure took that crossing, gave -3.05 ns, and put
every column wordline's rise after its fall, so no bitline was discharged and
the sense deck's output measures failed.

Fix: the replica deck takes its SAE and wordline targets only after the pin
edges, and the bench stops on a delay out of range instead of placing the
wordlines from it (commit fb84be8). model_read at sf_hot then gave 2.931 ns,
and the model bench 5.79% against the transistor read, in `signoff sim` runs
outside CI.
