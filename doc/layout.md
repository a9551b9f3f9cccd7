# sram16x16 bitcell array layout

## 1 Design

The bitcell array is drawn by layout/sram_array.tcl from the kit's Magic
device generators (`make layout` writes build/layout/sram_array.gds). One
bitcell is drawn once, with its two halves mirror images of each other, and
placed 16 by 16 with every second row mirrored, so neighbouring rows share
their VDDA and VSS rails and their N-well. Bitlines run vertically on Metal2
and wordlines horizontally on Metal3. Five strap columns, at both edges and
after every fourth column, carry the substrate ties on VSS, the N-well ties
on VDDA and vertical Metal2 straps of both supplies.

The array's own configuration, signoff/sram_array.toml, holds it to the kit's
DRC deck, to LVS against spice/sram_array.sp and to one row of its own (the
bitline split 0.8 ns after RWL). Every whole-macro testbench simulates the
array from its extracted netlist. The periphery and the replica column are
not drawn yet. They are schematics with estimated wire loads, and the
replica's loads follow the extracted array, so SAE tracks the slowest column
(doc/failures/replica_tracking.md).

## 2 Dimensions

The dimensions below are those of the layout that layout/sram_array.tcl
draws, which has not changed since commit 51f5435. The extracted
capacitances come from the extraction of that layout, and the run that gave
them is not recorded.

| Item | Value |
|---|---|
| Bitcell | 5.40 um by 3.56 um, 19.2 um2 |
| Strap column | 1.60 um wide, 5 in all |
| Array, bounding box | 94.40 um by 57.32 um, 5,411 um2 |
| Bitline capacitance, extracted | 12.8 fF inside, 14.7 fF beside a strap |
| Wordline capacitance, extracted | 17.7 to 23.3 fF |

`make kit-rules` measures two of the kit's rules on the drawn GDS with the
project's own script (scripts/kit_rules.py): every N+ area outside a well
lies within 20 um of a substrate tie (LU.b), and the space beside a wide line
on Metal1 to Metal5 and TopMetal2. The array's worst distance to a tie is
10.7 um, and it has no line wide enough for the wide-line rules. The run of
`make kit-rules` that gave the distance is not recorded, and the layout is
the one of commit 51f5435.

## 3 Figures

Figures 1 and 2 show the array and one bitcell, made by `python3
scripts/plot_layout.py build/layout/sram_array.gds`. The images were added
with the layout in commit 51f5435 and have not been made again.

![Bitcell array](array_layout.png)

![Bitcell](bitcell_layout.png)
