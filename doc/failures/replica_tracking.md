# Replica column no longer tracked the drawn array

With the extracted array in the read bench, the access time at ss_cold and
-40 C came out at 3.712 ns, the same as with the schematic's estimated wire
loads, although the extraction gave 12.8 to 14.7 fF on each bitline and 17.7
to 23.3 fF on each wordline against the estimates of 5 and 6 fF.

Cause: the replica column is not drawn, so its own bitline and wordline kept
the old estimates. SAE therefore fired at the same time as before while the
real bitlines discharged about three times slower, which shrinks the split
at SAE that the sense margin row protects.

Fix: the replica's wire loads follow the extraction, 15 fF on the replica
bitline and 23 fF on its wordline, the largest values of the drawn array, so
SAE never fires ahead of the slowest column.
