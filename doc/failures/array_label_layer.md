# Bitline port labels landed on a wordline

The first extraction of sram_array (`signoff extract signoff/sram_array.toml sram_array`) stopped with "the port BL0 has no label on a drawn shape of the top cell", and the same for every bitline.

Cause: the bitlines are drawn in the bitcell only, and the top cell held no Metal2 at the label points. Magic does not refuse a label whose layer is missing in the edit cell. It attached each BL and BLB label to the Metal3 wordline that the top cell paints across the same point, so the GDS carried BL0 as Metal3 text on RWL15.

Fix: every port label in the top cell sits on a small rectangle of its own layer painted in the top cell, and the bitline labels are placed between the two wordlines of the top row, where no Metal3 crosses.
