# VDDP dip in a read

The periphery runs from VDDP, which a PMOS header in sram_power switches from
VDD. The read deck prints the lowest VDDP over each read's cycle, from its
rising CLK edge to the next, as a share of VDD (vddp_min_ratio), and the
vddp_droop row holds it at 0.90 or more. With the 10 um header and only the
200 fF grid wire on VDDP, `signoff sim signoff/sram16x16.toml read` gave the
figures below, so the row failed at every corner that was run.

| Corner  | -40 C | 85 C  |
|---------|-------|-------|
| tt      | 0.868 | 0.858 |
| ss_cold | 0.841 | 0.842 |
| ff_hot  | 0.856 | 0.847 |
| sf_hot  | 0.884 | not run |
| fs_cold | not run | not run |

Cause: two loads fall in the same nanosecond at ss_cold. A run of the read
deck at ss_cold and -40 C with a 0 V probe in the VDDP pin of each block
showed the first read's phase ending as CLK falls (PCHB falling at 17.10 ns,
CLK at 17.19 ns). The clock gate, the clock tree and the 22 input registers
then drew 174 fC up to 17.75 ns. SAE fell at 17.68 ns, and the 16 sense
amplifiers recharged their integration nodes, which the 6 um input pairs
load, with 325 fC and a peak of 0.9 mA at 17.9 ns. The header delivered
0.55 mA at most, and VDDP reached 0.912 V at 18.03 ns. At tt and ff_hot the
phase ends before CLK falls, and the lowest point lies at sense, 3 to 4 ns
after the rising edge.

Fix: the header is widened to 30 um and a 2.7 pF MIM capacitor (cap_cmim,
60 um by 30 um) is placed on VDDP. A capacitor alone slows ready by about
1 ns per pF with the 10 um header, and a 20 um header alone left the ratio at
0.873 at ss_cold. The discharge NMOS is doubled to 2 um, so VDDP empties in
the same time in power-down. The figures after the change are given below.

| Corner  | -40 C | 85 C  |
|---------|-------|-------|
| tt      | 0.948 | 0.943 |
| ss_cold | 0.932 | 0.927 |
| ff_hot  | 0.941 | 0.937 |
| sf_hot  | not run | not run |
| fs_cold | not run | not run |

The other rows of the header moved as follows.

| Figure                      | Before | After |
|-----------------------------|--------|-------|
| t_ready_ns, ss_cold, 85 C   | 4.206  | 3.671 |
| t_access_ns, ss_cold, -40 C | 4.223  | 3.820 |
| i_pd_ua, ff_hot             | 0.560  | 0.646 |
| t_wake_ns, ss_cold, -40 C   |        | 14.296 |

A change in the sense amplifier would remove the cause rather than hold
VDDP up: narrower reset devices on the integration nodes spread their charge
over the several nanoseconds that SAE stays low.
