# sram16x16 layout

## 1 Design

Four cells are drawn, each by one Magic script from the kit's device
generators, and `make layout` writes their GDS files to build/layout.

| Cell | Script | Contents |
|---|---|---|
| sram_array | layout/sram_array.tcl | 16 by 16 bitcells and five strap columns |
| sram_column | layout/sram_column.tcl | one column's precharge, write driver, sense amplifier and output latch |
| sram_replica | layout/sram_replica.tcl | the replica column with its 16 load cells, discharge stacks, detector and SAE driver |
| sram_core | layout/sram_core.tcl | the array, 16 column slices and the replica, placed by abutment |

One bitcell is drawn once, with its two halves mirror images of each other,
and placed 16 by 16 with every second row mirrored, so neighbouring rows
share their VDDA and VSS rails and their N-well. Bitlines run vertically on
Metal2 and wordlines horizontally on Metal3. Five strap columns, at both
edges and after every fourth column, carry the substrate ties on VSS, the
N-well ties on VDDA and vertical Metal2 straps of both supplies.

A column slice hangs below each array column, 5.40 um wide, with its top VSS
rail on the array's lowest rail and BL and BLB entering on Metal2 at the
array's bitline positions. From the array down it holds the precharge in a
VDDA well, the write driver, the sense amplifier, the output latch in VDDP
wells and the output NOR in a VDD well, with DOUT and D leaving on Metal2 at
the lower edge. Every supply rail runs on Metal1 and every control line
(PCHB, WRP, SAE, ISO) on Metal3 across the full width, so slices and strap
continuations join by abutment. The sense amplifier's input pair is one row of
six 3 um fingers, dummy, xinr, xinl, xinl, xinr, dummy, and the latch NMOS pair
is mirrored with a dummy on each outer side. The dummies' gates sit on their
own source and drain net, so they are off and LVS drops them.

The replica column stands at the array's right edge. Its 16 load cells have
the bitcell's geometry and row pitch, with only the write access device and
the read stack of the true side, their gates on VSS inside the cell and no
wordline Metal3, because the array's wordlines end at its right edge. Its
bitline is Metal2 at the bitcell's BL position. The rest of the replica sits
below the load cells, beside the column slices.

sram_core places the three leaves by abutment and draws only the joins: the
strap columns' Metal2 straps continued down through the slices, each slice
rail continued across the strap gaps, the Metal3 control lines carried across
and out to the left edge, and the replica's SAE, PCHB and VDDP joined to the
slices' lines.

## 2 Edge rules

The table below gives the rules at the edges where leaves meet, each checked
by the kit's DRC deck and by LVS on sram_core in signoff/sram_column.toml.

| Edge | Rule |
|---|---|
| Array to slice | The slice's top VSS rail lies on the array's y = 0 rail. The slice's VDDA precharge well is 1.83 um from its nearest VDDP well. |
| Slice to slice | Wells, diffusions and poly stay 0.55 um inside each side edge. Supply tie pads reach the side edges only at rail heights. |
| Array to replica | The load rows line up with the array's rows, rails join rails, and no wordline Metal3 enters the replica. |
| Replica to slices | The slice rails stop short of the replica in the right strap column but VDDA, which meets the replica's VDDA rail. |

## 3 Dimensions

The table below gives the dimensions of the drawn cells and the capacitances
of their extraction. The areas are the figures of `signoff run` on
signoff/sram_array.toml, signoff/sram_column.toml and
signoff/sram_replica.toml in the CI run of commit 6ff978f, and so are the
slice's, the replica's and the core's wiring capacitance (signoff's pex). The
bitline and wordline figures come from an extraction of the array at commit
51f5435, whose run is not recorded. The replica bitline's figure is the sum
of its capacitors in the extracted netlist of a `signoff sim` run of the
replica bench.

| Item | Value |
|---|---|
| Bitcell | 5.40 um by 3.56 um, 19.2 um2 |
| Strap column | 1.60 um wide, 5 in all |
| Array | 94.40 um by 57.32 um, 5,411 um2 |
| Column slice | 5.40 um by 34.50 um, 187.1 um2, 36 devices |
| Replica column | 5.40 um by 81.36 um, 440.5 um2 |
| Assembled core | 99.80 um by 91.64 um, 9,145.7 um2, 3,202 devices |
| Bitline capacitance, extracted | 12.8 fF inside, 14.7 fF beside a strap |
| Wordline capacitance, extracted | 17.7 to 23.3 fF |
| Replica bitline capacitance, extracted | 10.5 fF, against the 15 fF estimate it replaced |
| Slice wiring capacitance, extracted | 39.0 fF in all |
| Replica wiring capacitance, extracted | 56.2 fF in all |
| Core wiring capacitance, extracted | 1,974.6 fF in all |

The replica bitline is lighter than an array bitline because the leaf is
extracted alone, without the array's strap column beside it, and its load
cells have no storage nodes next to the bitline. With it, the replica fires
SAE 0.12 ns earlier at ss_cold (0.71 ns from RWLR against 0.83 ns with the
estimate, replica bench outside CI; the replica_timing row gave 0.711 ns at
ss_cold and -40 C in the CI run of commit 6ff978f). The replica is re-timed on its extracted
netlist in the next step.

`make kit-rules` measures two of the kit's rules on the array's GDS with the
project's own script (scripts/kit_rules.py): every N+ area outside a well
lies within 20 um of a substrate tie (LU.b), and the space beside a wide line
on Metal1 to Metal5 and TopMetal2. The array's worst distance to a tie is
10.7 um, and it has no line wide enough for the wide-line rules. The run of
`make kit-rules` that gave the distance is not recorded, and the layout is
the one of commit 51f5435. The new cells are held to the kit's DRC deck,
which includes the latch-up rules, by signoff.

## 4 Figures

Figures 1 to 5 show the array, one bitcell, the column slice, the replica
column and the assembled core, made by `python3 scripts/plot_layout.py` from
the GDS files of `make layout`.

![Bitcell array](array_layout.png)

![Bitcell](bitcell_layout.png)

![Column slice](column_layout.png)

![Replica column](replica_layout.png)

![Assembled core](core_layout.png)
