# Whole-macro operating point settled on metastable cells

The first pattern run drew 1.16 mA from VDDA at its operating point, and the
transient crawled.

Cause: an unwritten bitcell without mismatch is exactly symmetric, so the
operating point solved every cell, and the replica's load cells, at their
metastable point with both inverters conducting.

Fix: every whole-macro deck sets the state of all 256 array cells, the 16
replica load cells and the 16 output latches with .ic (benches/generate.py,
function presets). Words that a bench does not set hold fixed background data.
