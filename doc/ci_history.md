# sram16x16 CI history

## 1 Runs

Every CI run below is `bash .ci/run` on 8 cores, and all but that of commit
75ae702 are recorded as run in a fresh clone with an empty HOME. The results
and budget tables of the README come from the latest of them. The runs are
summarised below, with the march's iterations at ss_cold, sf_hot, fs_cold, tt
and ff_hot.

| Run | Wall time | CPU-minutes of the sign-off runs | March iterations | Record |
|---|---|---|---|---|
| CI run of commit 6ff978f | 80 minutes (4,799 s), 594.2 CPU-minutes of user time | 614.6 with the planted faults | 63,373, 63,293, 63,767, 71,711, 71,237 | section 11, and README.md at the commit that records it |
| CI run of commit 3e61c98 | 93 minutes (5,557 s) | 704.0 with the planted faults | 64,794, 64,526, 66,036, 72,071, 74,580 | README.md at the commit that records it |
| Landing run of commit 1490ac2 | 84 minutes (5,019 s), passed | not kept | not kept | none beyond its wall time |
| CI run of commit a179d4d | 87 minutes (5,237 s), failed | 666.1 with the planted faults | 63,290, 63,631, 64,682, 71,774, 72,980 | README.md at commit ead357c |
| CI run of commit cf4e437 | 54 minutes (3,250 s) | 407.1 | 63,290, 63,631, 64,682, 71,774, 72,980 | README.md at commit ffd17ea |
| CI run of commit 75ae702 | about 67 minutes, failed | not recorded | not recorded | doc/failures/ci_over_an_hour.md |
| CI run of commit f41d3ce | 52 minutes (3,094 s) | 383.3 | 63,290, 63,631, 64,682, 71,774, 72,980 | README.md at commit a23ee9b |
| CI run of commit 3cdaa03 | 69 minutes (4,156 s) | 537.2 | 62,583, 63,482, 64,513, 71,093, 72,989 | README.md at commit a5b5818 |
| CI run of commit 2cda56f | 71 minutes (4,269 s) | 504.5 | 60,790, 63,181, 66,888, 74,518, 77,170 | README.md at commit 044e39c |

Where the record is README.md, the run's whole budget table, made by
scripts/budget.py, is in README.md at the commit named.

## 2 CI run of commit 3e61c98

This run carried the neighbour bitlines in the column bench (R22), the 30 um
header with the VDDP capacitor and the vddp_droop row (R24), the offset bench
on VDDP with kit resistors and capacitors (R25), the planted output fault at
a keeper's size and the operating points with only each cell's true node
held. Both configurations ended SIGNOFF PASS, and the five planted faults
were caught. The header made the read at ss_cold and -40 C 0.40 ns faster
(3.82 ns), ready 0.54 ns faster (3.67 ns) and the leakage at ff_hot 86 nA
higher (0.646 uA). The neighbours, with the lumped sense amplifier tails
corrected to the 0.6 um tail, took 59 mV from the sense margin's worst corner
(336.2 mV at sf_hot, 85 C). The header_narrow fault gave ready times of 12.2
to 27.1 ns at the other eight points and none at ss_cold, where VDDP did not
reach the detector within the run.

The run took 93 minutes and 704.0 CPU-minutes, 38 more than the run of
commit a179d4d. The march took 342,007 iterations in 327.4 CPU-minutes
against 336,357 in 316.8, and its runs started 12.3 minutes in and took up to
71.1 minutes. The column bench took 113.0 CPU-minutes against 105.2 with its
neighbours, the read 47.6 against 38.4 for 3% more iterations, and the model
39.7 against 33.6. Retention took 10.2 against 12.5 and leakage 2.4 against
2.8 with the cheaper operating point, while wake-up stayed at 27.8 against
27.6. The landing run of commit 1490ac2 passed in 5,019 s; its logs were not
kept on this machine.

## 3 CI run of commit a179d4d

This run carried the model bench with the corner's supplies after every deck
(R20), the supply deck (R21) and the sense deck on the extracted array with
read stacks (R26), and the power-down crossing deck, which CI does not run.
It failed. The model and model_read benches stopped at sf_hot, because the
replica deck took a glitch of a buffer output near 0 ns for the edge of the
column wordline buffer (doc/failures/model_replica_glitch.md), so the two
model rows had no value there, and the planted output fault, whose row then
failed without it, was refused. At ss_cold the planted fault gave a model
read access of 5.177 ns, 0.177 ns over the row. Every other row passed with
the figures of the CI run of commit cf4e437 to the digits printed, the
array's configuration ended SIGNOFF PASS, and the three other planted faults
were caught. Commit fb84be8 mends the measure, and model_read and model at
sf_hot then gave 2.931 ns and 5.79% in `signoff sim` runs outside CI, and
both benches at all five corners on commit 73b7c38 gave the figures of this
run at the four others. No CI run of commit fb84be8 or later was made before
this record was written.

The run took 87 minutes. Each deck that it shares with the run of commit
cf4e437 took the same iterations and about 1.5 times the CPU time (the march
336,357 iterations in 316.8 CPU-minutes against 200.4, the read 33,895 in
38.4 against 27.1, the column bench 105.2 against 56.6), so the machine ran
about a third slower an iteration than in that run. The march's runs started
11.0 to 13.0 minutes in, behind the runs of the locked rows listed before it,
and took up to 70.4 minutes. The model benches took 33.6 and 10.1
CPU-minutes against 15.7 and 4.1, of which the supply deck, new in this run,
took 2.64 to 3.17 CPU-minutes a corner. Another run of commit ae4c06e, begun
while outside simulations shared the machine, was stopped at 46 minutes with
the march still running; its supply deck took 3.05 to 3.43 CPU-minutes a
corner and led to the shorter deck of commit a179d4d.

## 4 CI run of commit cf4e437

Every figure of the transistor rows is the one of the CI run of commit
f41d3ce, to the digits printed, although the read, pattern, wake-up, current
and retention decks end at the clock edge after their last access instead of
a cycle later (section 4).

The leakage testbench stores eight ones and eight zeros in every column, and
gives 0.560 uA (0.594 uA in the CI run of commit 3cdaa03). Of the two changes
since then, only the replica's load cells, which no longer carry storage
inverters on VDDA, touch a supply that is on in power-down. The same deck
with other data, run outside CI at ff_hot on commit a23ee9b
(doc/crossings.md), gave 0.528 uA with all zeros or all ones and 0.552 uA
with four ones in every column, and 2 us of power-down instead of 100 ns
changed the figure by 0.012%. In power-down VDDP sits at 0.2 mV and DONE and
PASS below 0.1 mV, as recorded for the CI run of commit 3cdaa03.

The sense margin's worst moved from 435.9 mV in the CI run of commit 3cdaa03
to 395.1 mV in that of commit f41d3ce, both at sf_hot and 85 C. The likely
cause is the replica's load cells: the replica's discharge stacks and
detector follow them in its netlist, and with 112 devices fewer ahead of them
they take other mismatch values at the same fixed seeds. Without mismatch the
SAE delay of the column testbench at tt moved by 0.03 ps (452.89 to
452.92 ps, outside CI, on commits that are not recorded).

The write time row is the write driver's own testbench (benches/write.sp).
One column with the extracted loads writes a 1 and then a 0 into its cell,
with a kit buf_1 on WWL as in the column testbench, and the limit is three
quarters of the shortest write wordline pulse that the control gives,
1.27 ns at ff_hot. That pulse was measured on word 3 in a run of the ff_hot
pattern deck of the CI run of commit 2cda56f, with the wordline and write
phase widths added as measures. The planted write driver with its data
swapped fails this row: its cell never takes the written state, so no write
time is printed.

The crossings in doc/crossings.md ran outside CI. All but the march ran on
commit a23ee9b, whose circuit is that of this run, and every row they hold is
met. The five march crossings ran on commit cf4e437: ff_cold, fs_hot and
tt_cold pass, and ss_hot and sf_cold stopped with "Timestep too small" at
785.9 ns and 424.4 ns (doc/failures/march_crossing_timestep.md). They had all
passed on commit 82602c9. signoff/pending lists the two (crossings_march).

The march set the wall time. Its five runs started 7.7 to 9.3 minutes in,
after the runs of the locked rows listed before it, and took 37.8 to 43.5
minutes each (63,290 at ss_cold, 63,631 at sf_hot, 64,682 at fs_cold, 71,774
at tt and 72,980 at ff_hot iterations, about 35 ms an iteration). The march
is held to 35,000 iterations at one corner, and this is not met
(signoff/pending, march_iterations). The run was under the 60-minute bound of
the plan and over the specification's aim of 30 minutes and 250 CPU-minutes.
The model, model_read, bist_sim and bist_flow benches added 28 CPU-minutes to
the run of commit f41d3ce.

## 5 Changes against the CI run of commit 75ae702

The first CI run with the model and the self-test flow, of commit 75ae702,
took about 67 minutes and failed (doc/failures/ci_over_an_hour.md,
doc/failures/model_ready_rounding.md and doc/failures/flow_parallel_make.md).
The changes below were made for the run of commit cf4e437.

| Change | Effect |
|---|---|
| The model's own read access is judged on a bench of its own, model_read, which runs the block decks and the model without the transistor read | the planted model fault took about 2.5 minutes at the end of the run instead of 7.5 |
| The read, pattern, wake-up, current and retention decks end at the clock edge after their last access, 0.2 ns after its strobe, instead of one idle cycle later | iterations 11.5% fewer in read, 20.7% in wakeup, 5.5% in pattern, 8.0% in current and 19.1% in retention; every figure of these rows as in the run of commit f41d3ce |
| Nothing else runs on the machine during CI | with the two changes above, the march took 37.8 to 43.5 minutes a corner instead of 44 to 50 |

## 6 CI run of commit f41d3ce

In one of the 300 column runs of the CI run of commit f41d3ce (ss_cold,
-40 C, sample 24) one operating point converged only through ngspice's
transient fallback, which signoff notes. That run's figures (margin
571.1 mV, column_ok 1) lie among the others.

## 7 Changes against the CI run of commit 3cdaa03

Against the CI run of commit 3cdaa03 (69 minutes, 537 CPU-minutes), two
changes were made to the circuit for the run of commit f41d3ce, each judged
by its figures at every corner in that run. The iteration counts compare
exactly. The CPU-minutes also follow the machine, which ran the march decks
at 48 ms an iteration in the run of commit 3cdaa03 and at about 34 ms in that
of commit f41d3ce, with about 3% fewer transistors. With both changes the
march took from 0.01% fewer (ff_hot) to 1.1% more (ss_cold) iterations than
in the run of commit 3cdaa03, and DONE rose at 822.2 to 823.1 ns over the
five corners (822.2 to 823.2 ns in the CI run of commit 2cda56f). The two
changes are listed below.

| Change | Effect |
|---|---|
| The replica's 16 load cells keep only the three devices each that touch its bitline (write access, read access, read data), tied as a stored one, in place of whole bitcells | 112 transistors fewer in every deck with the replica; one column run at tt took 9.2 s instead of 14.8 s outside CI (on commits that are not recorded), and the column testbench 56.6 CPU-minutes instead of 114.4 in CI; SAE at tt without mismatch moved by 0.03 ps; leakage 0.560 uA instead of 0.594 uA; the sense margin's worst 395.1 mV instead of 435.9 mV (section 3) |
| The self-test compare takes its read cycle from write_phase and its expected value from the element, in place of two pipeline registers | 66 transistors fewer in the self-test logic (886 to 820) |

Two further changes were tried and taken out again, with their notes in
doc/failures/:

- Light input registers (an 18-transistor static register in place of 21 of
  the kit's 32-transistor flip-flops, 472 transistors fewer with the two
  changes above) with a 1 ns maximum step in the march. The march took 2% to
  4% fewer iterations where it ran through, but stopped with "Timestep too
  small" at ss_cold, at sf_hot once its node shunt was raised to 0.1 fF, and
  in the crossing at ff_cold (doc/failures/cold_march_timestep.md).
- chgtol raised to 3e-14 or 1e-13, a sine clock, slower clock edges, itl4,
  abstol, vntol, gmin and node shunts, on the first 62 to 300 ns of the march
  (doc/failures/loose_tolerance.md). None cut the iterations without stopping
  a run.

## 8 Changes against the CI run of commit 2cda56f

Against the CI run of commit 2cda56f (71 minutes, 4,269 s), the changes below
were made for the run of commit 3cdaa03, each judged by its figures at every
corner. The iteration counts are exact, while the CPU-minutes of the two runs
differ also with the machine's load (the same march decks took 40 ms an
iteration when run side by side outside CI, and 48 ms in the CI run of
commit 3cdaa03).

| Change | Effect |
|---|---|
| Bench inputs that hold one level are tied to their rail instead of driven by a kit buffer | 92 transistors fewer in the march deck; read figures moved by at most 0.25% |
| Powered testbenches start from zero with PD high and wake at 1 ns, instead of powering up and taking a PD pulse from 1 to 8 ns; the first access is at 12 ns instead of 20 | read 8% to 14% fewer iterations, pattern 4% to 7%, current 4%; read figures moved by at most 0.25% |
| The self-test reset is buffered (doc/failures/slow_self_test_reset.md), the march stops 16 ns earlier and takes a 0.2 ns maximum step | march iterations from 3% more (ss_cold) to 5.4% fewer (ff_hot); DONE within 8 ps of its earlier time at every corner |
| The column testbench's offset search takes seven steps over +-64 mV instead of eight over +-128 mV, with the same 1 mV bracket | the worst sense margin stays at 435.9 mV |
| The wake-up and retention testbenches carry a 1 POhm shunt on every node, since their operating points in power-down are singular at the floating read-stack nodes | the retention run at ss_cold and -40 C took 148 s instead of 508 s; wake-up times moved by at most 0.13%, and its iterations by -0.2% to +3.4% |
| The write driver's planted fault is aimed at the write testbench's row instead of the whole-macro pattern at tt | the faults took 9 s instead of six minutes after the other runs |
| `make check` runs the tests and the kit rules beside the sign-off | about a minute |

The 0.2 ns maximum step of the march saved no iterations that could be told
from the other changes. It stays because it is the setting with which the
buffered march ran at all five corners. With the default step and without the
buffer the march had passed, and with a larger step or looser truncation it
stopped (doc/failures/loose_tolerance.md). Gear integration at reltol = 1e-3
stays in every whole-macro deck.

## 9 Cost of the march

Every whole-macro testbench prints ngspice's transient iteration count
(`Transient iterations`) in its run log. The march deck of commit f41d3ce
has 5,212 transistors without the bench's buffers, 820 of them in the
self-test logic, and it takes about 63,000 to 73,000 iterations a corner
(CI runs of commits f41d3ce and cf4e437). With the extracted array almost all
of an iteration's cost is in the device models.

In a 150 ns run of the march deck of commit 2cda56f at tt, outside CI, 86% of
the transient was spent loading the devices. In that run ngspice took 4.4
Newton iterations a time point and rejected one time point in five at the
truncation test. In the first 80 ns of the same deck with a 1 ns maximum
step, each active cycle took about 120 time points: about 20 at each clock
edge and 70 in the 4.5 ns of the access, and only a few in the idle rest of
the cycle.

With the column slices and the replica extracted, the march at tt took
71,711 iterations in 51.3 minutes (3,078 s), 42.9 ms an iteration, in
`signoff sim signoff/sram16x16.toml march --corner tt` on commit 26bc3ea,
outside CI; other simulations held up to six of the machine's eight cores
for its first 40 minutes. DONE rose at 822.4 ns and the march passed. In the
CI run of commit 3e61c98, with the periphery and the replica as schematics,
the march at tt took 72,071 iterations, so drawing the two leaves changed the
march's iterations by -0.5%; what it costs an iteration is in the budget
table of the CI run of commit 6ff978f.

## 10 CI run of commit de7d1bb

Figure 1 shows a read of word 0 at tt and -40 C, made by
`python3 scripts/plot_read.py build/signoff/sram16x16/spec/read/tt_temp_-40 doc/read_tt.png`
from the CI run of commit de7d1bb, with the schematic array of the first cut.
It has not been made again from the extracted array.

![Read waveforms at tt](read_tt.png)

## 11 CI run of commit 6ff978f

This run was the first with the column slices and the replica drawn: every
whole-macro bench, the column, write and sense amplifier offset benches and
the model's decks simulated the extracted slice and replica, with the wires
between leaves in the top netlist. All four configurations ended SIGNOFF
PASS, the slice, the assembled core and the replica passed DRC and LVS, and
the five planted faults were caught: the output fault gave a model read
access of 5.379 ns at ss_cold, the write driver fault left no write time in
any of the 10 write runs, and the header fault left none at two of the ten
power runs.

Against the CI run of commit 3e61c98, with the periphery and replica as
schematics, the read at ss_cold and -40 C took 3.89 ns against 3.82, the
supply current at tt rose from 127.7 to 137.8 uA, the write time from 0.62
to 0.648 ns, the model's error at ss_cold from 6.24% to 7.03% and its read
access from 3.58 to 3.617 ns. VDDP's lowest level fell to 0.917 of VDD at
ss_cold and -40 C (0.927 at ss_cold and 85 C before). The sense margin's
worst fell from 336.2 to 280.8 mV at sf_hot and 85 C, with the sense
amplifier's offset sigma from the extracted slice 6.55 to 10.78 mV over the
corners (6.61 to 11.03 before). Leakage (0.646 uA) and wake-up (14.33 ns
against 14.30) held. In the read deck RWLR trailed RWL0 by 21 ps (ff_hot) to
76 ps (ss_cold, 85 C), and in the column bench the skew lay between -25.7 and
+11.3 ps over its samples. The slice's SAE to DOUT took 0.351 to 0.922 ns
(ss_cold, 85 C) and the replica's RWLR to SAE 0.249 to 0.711 ns (ss_cold,
-40 C). One column run (ss_cold, -40 C, sample 11) converged its operating
point only through ngspice's transient fallback, which signoff notes; its
figures (margin 404.6 mV, column_ok 1) lie among the others of its corner
(344.1 to 511.2 mV).

The run took 80 minutes on 8 cores and 594.2 CPU-minutes of user time, and
the budget table gives 614.6 CPU-minutes. Every deck that it shares with the
run of commit 3e61c98 took nearly the same iterations (the march 333,381
against 342,007, the read 33,628 against 34,824) and about a sixth less CPU
time an iteration (the march 48.3 ms against 57.4, the read 68.0 against
82.0), so the machine ran faster than in that run. The march's runs started
10.7 to 12.6 minutes in and took up to 57.4 minutes. The two new
configurations took 3.7 (slice) and 1.2 (replica) CPU-minutes with their
drawn checks.

One cut was tried on the column bench before the run, outside CI on a commit
that is not recorded: each offset-search run stopping 0.3 ns after its own
SAE edge instead of 0.5 ns. It saved 2.7% of the bench's time and changed 40
of 60 offsets by 1 to 3 mV, since the amplifier had not fully resolved by
then in those runs, so it changes what the bench measures and was not taken.
No cut that keeps every corner, temperature, sample and check was found for
the march, which takes 44% of the run (ci_budget in signoff/pending).
