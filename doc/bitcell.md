# sram_bitcell: differential-read 10T bitcell

## 1 Design

The bitcell is a 6T storage core with two read stacks, built from two sram_halfcell instances that are cross-coupled. Each half contains one storage inverter, one write access device from its own storage node to its own bitline on WWL, and a read stack of two NMOS. The read stack discharges the opposite bitline while RWL is high and the half's storage node is high, so Q high discharges BLB on a read and writing 1 pulls BLB low. No read current flows through a storage node, so a read cannot upset the cell, and the hold SNM with RWL high is also the cell's read stability.

The cell is split into halves so that the hold SNM testbench can place the two noise sources between them. Every other block instantiates sram_bitcell.

## 2 Ports

The subcircuit has the following ports.

| Port | Function |
|---|---|
| BL | Write bitline of Q, read bitline discharged when Q is low |
| BLB | Write bitline of QB, read bitline discharged when Q is high |
| WWL | Write wordline, gates both access devices |
| RWL | Read wordline, gates both read stacks |
| VDDA | Array supply |
| VSS | Ground |

The internal storage nodes are xcell.q and xcell.qb for an instance named xcell.

## 3 Device sizes

Each half contains the devices below, all sg13_lv. The write margin row sets the cell, and the access device must win against the pull-up at sf, 1.08 V and -40 C with mismatch. The pull-up is weakened by length rather than by widening the access device, because access width leaks onto the floating bitlines in power-down.

| Device | Instance | Type | W (um) | L (um) | Reason |
|---|---|---|---|---|---|
| Pull-up | xpu | PMOS | 0.15 | 0.30 | Doubled length lets the access device win the write at sf, -40 C |
| Pull-down | xpd | NMOS | 0.40 | 0.13 | Wider than the access device, so WWL high with both bitlines high does not upset the cell |
| Write access | xpg | NMOS | 0.30 | 0.13 | At least 3.97 times the pull-up's on-current in every sample at every corner |
| Read access | xra | NMOS | 0.30 | 0.13 | Read current into a bitline of 16 cells |
| Read driver | xrd | NMOS | 0.30 | 0.13 | Gated by the storage node, carries no storage node current |

The sizes were kept, since every row holds with wide margin at every corner.

## 4 Write margin

The write margin is the highest bitline voltage that still flips the cell. The testbench stores Q=1, raises WWL through a kit buffer with both bitlines at VDDA, and checks that the cell still holds Q=1. BL is then ramped from VDDA to -0.3 V in 800 ns, and the BL level at the first point where Q falls below QB is taken. WWL falls, BL returns to VDDA, WWL rises again, Q=0 is checked, and BLB is ramped in the same way. The lower of the two flip levels is printed as margin_mv. A sample that does not hold its state before a ramp, or does not flip above -0.3 V, prints no margin. The bitlines are ideal sources, because the figure is their own voltage and the ramp goes below ground.

The testbench also prints pg_pu_ratio, the on-current of the access device over that of the pull-up in the same cell, at the bench's corner. After both ramps the storage nodes are clamped to ground, and each device carries its current at full gate and drain bias. The smaller ratio of the two halves is printed.

The ramp makes the figure conservative by about 4 mV, estimated from ramps of 50 to 800 ns at tt. The table below gives mean minus 3 sigma over 30 mismatch samples at each temperature, and the least margin and ratio of any sample. The specification's limit is 100 mV.

| Corner | -40 C (mV) | 85 C (mV) | Least sample (mV) | Least pg_pu_ratio |
|---|---|---|---|---|
| tt | 400.6 | 473.8 | 408.2 | 5.22 |
| ss_cold | 286.3 | 351.8 | 293.2 | 4.44 |
| ff_hot | 525.6 | 608.7 | 534.4 | 6.25 |
| sf_hot | 285.4 | 351.7 | 292.5 | 3.97 |
| fs_cold | 362.5 | 434.5 | 369.1 | 6.25 |

Every figure in the table was made by `signoff sim signoff/sram16x16.toml write_margin --corner CORNER -j 2 --out build/signoff/bitcell-wm-CORNER`, with CORNER the row's corner. The worst case is sf_hot at -40 C. A run of 300 samples at tt (`--samples 300`) gave 395.8 mV at -40 C.

## 5 Hold static noise margin

The hold SNM is measured by the two-source method with RWL high, WWL low and both bitlines held at VDDA through kit buffers. The testbench instantiates the two halves and places a noise source vn in series with each cross-coupling, so that the true half sees QB + vn and the complement half sees Q - vn. The cell starts at Q=1 and vn is ramped from 0 to 0.6 VDDA in 1.6 us. The flip level is the first point where Q falls below QB. vn then returns to 0, where Q=0 is checked, and is ramped to -0.6 VDDA until the cell flips back. The smaller of the two lobes is printed as snm_pct, in percent of VDDA. A sample that does not hold its state before a lobe, or does not flip before the peak, prints no figure.

The ramp overstates the SNM by about 0.1% of VDDA, estimated from ramps of 0.4 and 1.6 us at tt. The table below gives mean minus 3 sigma over 30 mismatch samples at each temperature, and the least SNM of any sample. The specification's limit is 25% of VDD.

| Corner | -40 C (%) | 85 C (%) | Least sample (%) |
|---|---|---|---|
| tt | 39.40 | 34.64 | 34.87 |
| ss_cold | 43.47 | 38.89 | 39.09 |
| ff_hot | 35.51 | 30.89 | 31.11 |
| sf_hot | 41.74 | 37.56 | 37.67 |
| fs_cold | 39.08 | 33.85 | 34.22 |

Every figure in the table was made by `signoff sim signoff/sram16x16.toml hold_snm --corner CORNER -j 2 --out build/signoff/bitcell-snm-CORNER`. The worst case is ff_hot at 85 C.

## 6 Leakage

The cell leakage testbench (cell_leakage) holds WWL and RWL low through kit buffers and sets both bitlines together to 0 V, VDDA/2 and VDDA, first with Q=1 and then, after one write, with Q=0. Each level is held for 2 us, because the floating node between the two off devices of a read stack settles only after about 1 us at ff_hot. The currents are averaged over the last 0.5 us of each level, from a transient, not from an operating point. A figure is printed only while the cell holds the state that it is named for.

The table below gives the current that each source delivers into the cell, in nA, at ff_hot (ff, 1.32 V, 85 C) without mismatch. A negative current flows from the cell into the source. The figure names follow the pattern i_vdda_q1_bl0_na, with blhalf for VDDA/2 and blvdda for VDDA.

| Q | Bitlines | From VDDA (nA) | From BL (nA) | From BLB (nA) |
|---|---|---|---|---|
| 1 | 0 V | 1.603 | -0.525 | 0.000 |
| 1 | VDDA/2 | 1.078 | 0.117 | 0.703 |
| 1 | VDDA | 1.078 | 0.138 | 1.056 |
| 0 | 0 V | 1.603 | 0.000 | -0.525 |
| 0 | VDDA/2 | 1.078 | 0.703 | 0.117 |
| 0 | VDDA | 1.078 | 1.056 | 0.138 |

All figures were made by `signoff sim signoff/sram16x16.toml cell_leakage --corner ff_hot -j 2 --out build/signoff/bitcell-leak`. The cell draws at most 1.60 nA from VDDA, and at most 2.27 nA from all three sources together (both bitlines at VDDA). Both are below the 2.6 nA a cell that the power-down budget allows. At 0 V the bitline on the side of the stored 1 receives current from the cell through the off access device, and at VDDA/2 and above every bitline feeds the cell, so a floating bitline settles below VDDA/2 unless the precharge leaks more than the cells. The figures have no row.

## 7 Testbench cases

The benches are tested at tt and 25 C without mismatch by tests/test_bitcell_benches.py, which runs ngspice on a copy of each deck with the deliberate cell variants in tests/cases. The table below gives what the write margin bench printed for each case.

| Case | Change | Printed |
|---|---|---|
| Nominal cell | none | 494.1 mV, both states equal, ratio 6.68 |
| halfcell_pullup_as_access.sp | pull-up 0.30/0.13 um, as the access device | 373.1 mV, ratio 1.82 |
| halfcell_strong_pullup.sp | pull-up 2.00/0.13 um | -64.5 mV, ratio 0.28 |
| halfcell_narrow_pulldown.sp | pull-down 0.15/0.13 um | 512.8 mV |
| halfcell_read_upset.sp | pull-down 0.15 um, access device 2.00 um | no margin, Q=1 lost when WWL rises |
| bitcell_strong_true_pullup.sp | true half's pull-up 0.60/0.13 um | 265.2 mV from the Q=1 ramp, 493.9 mV from the other |
| bitcell_strong_comp_pullup.sp | complement half's pull-up 0.60/0.13 um | 265.2 mV from the Q=0 ramp, 493.9 mV from the other |

Note that a pull-up drawn as the access device still writes well above ground with the kit's models, at tt and also at sf, 1.08 V and -40 C (about 250 mV by a hand run), so the case that must print a negative margin or none is the 2 um pull-up. The hold SNM bench printed 39.1% for the nominal cell at tt. With one strong pull-up its lobes split to 44.2% and 36.3%, and the smaller lobe was printed in both orders. Both benches print no figure when the initial state is reversed.
