# CI over 60 minutes with the model and the self-test flow

The CI run of commit 75ae702 took about 67 minutes on 8 cores: 59.5 minutes
of sign-off runs and 7.5 minutes of planted faults.

Cause: the model fault's row was on the model bench, so signoff reran the
whole bench, transistor read included, at five corners with two runs at a
time, after every other run. The march also ran 15% to 20% slower than in
the CI run of commit f41d3ce (44 to 50 minutes a corner against 37 to 42),
with the model and flow benches and a separate single-core characterisation
on the machine, and the read, pattern, current and wake-up decks still
simulated an idle cycle after their last strobe.

Fix: the model's own read access is judged on a second command bench,
model_read, which runs the block decks and the model without the transistor
read, and the fault reruns that alone. The whole-macro decks end at the
clock edge after their last access, 0.2 ns after its strobe. No other work
runs on the machine during CI.
