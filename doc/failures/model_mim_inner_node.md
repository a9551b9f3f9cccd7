# Model sense deck with VDDP collapsed by the MIM capacitor

With the 2.7 pF MIM capacitor on VDDP (doc/failures/vddp_droop.md), the
model bench stopped at ss_cold, outside CI on commit eff38d7, with "the
measured splits are not distinct and positive: -6.2, 24.3, 82.0, 201.5,
414.2, 808.4". Both bitlines of every column stood near 1.2 V when SAE
started, 120 mV above VDDA, where the run of commit a179d4d had them at
1.08 to 1.10 V.

Cause: the sense and replica decks start from zero (uic) with VDDP held at
VDD by `.ic`. The kit's cap_cmim puts a 55 mOhm resistor in series with its
capacitor, and the inner node between them is not a port, so it started at
0 V and shared its charge with VDDP at once: VDDP began at 0.149 V in a copy
of the sense deck and was still charging through the header until 4 ns. The
sense amplifiers' reset devices raised their integration nodes with VDDP,
and the input pairs coupled the precharged, floating bitlines up with them.
The deck then placed the column wordlines from a replica deck that had the
same slow VDDP.

Fix: both decks hold the capacitor's inner node (xpower.xcdcp.1) at VDD
as well (benches/model.py, VDDP_UP). In the copy of the sense deck VDDP then
began at 1.092 V and the bitlines stood at 1.100 V at SAE, as before the
capacitor. The whole-macro decks are not affected, since they start in
power-down with VDDP and the capacitor at 0 V and wake.
