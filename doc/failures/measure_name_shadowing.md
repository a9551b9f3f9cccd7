# Split measures read a scalar instead of the bitline

The first array_split deck measured the bitline levels with control measures named after their nodes (`meas tran bl14 find v(bl14) at=...`) and then timed the 60 mV split on `let split0 = v(blb14) - v(bl14)`. Every run failed with "out of interval" on the timing measure.

Cause: ngspice keeps node bl14 as the vector bl14, and a control measure of the same name replaces it with a scalar. The later `v(bl14)` then read the scalar, so split0 was a constant and never crossed 60 mV. A differential probe, `when v(blb14,bl14)=0.06`, is no way round it, because a control measure finds no vector of that name.

Fix: the split is formed once as a vector from the saved nodes, and both the level at the sense time and the 60 mV crossing are measured on that vector, under names that no node uses (sense0, t_split0).
