# Systematic offset of the drawn sense amplifier

With the first drawing of the column slice extracted, the sense amplifier's
offset moved from about 0 to -47 mV on average. The column bench at sf_hot
found offsets of -26.5 to -62.5 mV in 56 samples, and four samples lay beyond
its -64 mV search range and printed no margin. The offset bench at tt gave a
mean of -55.7 mV over its 30 samples (`signoff sim` runs outside CI).

Cause: the input pair was drawn as one finger row sr, sr, tail, sl, tail, sr,
sr, with both end dummies shorted to sr. sr carried four diffusion strips and
the dummies' gates against one strip on sl, so the extraction gave 4.35 fF on
sr and 3.18 fF on sl. The integration node on the BLB side then discharged
more slowly, as if BLB had started about 50 mV higher.

Fix: the row is tail, tail, sl, tail, sr, tail, tail. Each side's two fingers
share their drain strip, the end dummies are shorted to the tail, and sl and
sr run to the latch on Metal2 wires of nearly equal length. The offset bench
at tt then gave a mean of -4.2 mV and a sigma of 8.2 mV. The pair is no
longer common-centroid, which leaves linear gradients across 2 um of the row
uncancelled; the mismatch runs do not model gradients.
