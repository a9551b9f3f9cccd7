# Poly notch and tie contact spacing in the first array

The first KLayout run on the array (`signoff run signoff/sram_array.toml --only drc,lvs`) matched LVS but reported 512 Gat.b and 170 Cnt.b errors.

Gat.b: in the side of the cell that stores q, the poly contact of the qb gate line sits 0.045 um below the 0.30 um gate of the pull-up. Both belong to one poly shape, so the gap is a notch, which the kit deck holds to the 0.18 um poly space. The gap is now filled with poly of the pad's width. The other side's contact is 0.5 um from its pull-up and was left as drawn.

Cnt.b: the strap ties had three contacts on a 0.32 um pitch, which leaves 0.16 um between them against 0.18 um. Each tie now has two contacts 0.48 um apart.
