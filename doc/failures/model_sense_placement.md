# Sense deck splits at zero and below

The first sense deck on driven bitlines placed each column's read-stack
wordline from the row deck's RWL0-to-SAE delay and measured the split at SAE
half supply. In `signoff sim` runs of the model bench at ss_cold and ff_hot
before commit 6584447, outside CI, the two smallest splits came out at -6.3
to 10.6 mV against 25 and 50 mV, and the bench stopped on splits that were
not positive.

Cause: the sense deck drives RWLR through a kit buffer, not the decoder, so
SAE came about 150 ps later than the row deck gave, and at the cell current
of the fast corners 150 ps is some 300 mV. The kickback of the sense
amplifiers as SAE rose was also read as split, and a column whose high
bitline lay beside a falling neighbour lost up to 120 mV of it through the
array's coupling.

Fix: a replica deck times SAE from the same pin edges as the sense deck, the
split is read as SAE starts to rise (10% of VDD), each split is read as a one
and a zero in two neighbouring columns whose low bitlines lie side by side,
and the table is kept in the measured splits, ordered by size. The splits
then land within a few millivolts of their aim.
