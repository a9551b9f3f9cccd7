* ------------------------------------------------------------------------------
* sram_replica.sp: replica bitline timing the sense enable
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Replica load cell
* ------------------------------------------------------------------------------
* A bitcell of the replica column with both wordlines low never changes state,
* so it keeps only the three devices that touch its bitline, sized as in the
* bitcell: the write access device of the true half, its storage side tied to
* VDDA as a stored one, and the read stack of the other half, its data gate
* tied to VSS as the stored one's complement. The storage inverters, which load
* nothing on the bitline, are left out.

.subckt sram_replica_load RBL VDDA VSS
xpg  RBL VSS VDDA VSS sg13_lv_nmos w=0.30u l=0.13u   $ write access, WWL low, stored node at VDDA
xra  RBL VSS rd   VSS sg13_lv_nmos w=0.30u l=0.13u   $ read access, RWL low
xrd  rd  VSS VSS  VSS sg13_lv_nmos w=0.30u l=0.13u   $ read data, gated by the stored complement
.ends sram_replica_load

.subckt sram_replica RWLR PCHB CKEN CLAMP SAE VDDA VDDP VSS

* replica bitline load
* Sixteen load cells, as many as a column holds.
xload0   rbl  VDDA VSS  sram_replica_load
xload1   rbl  VDDA VSS  sram_replica_load
xload2   rbl  VDDA VSS  sram_replica_load
xload3   rbl  VDDA VSS  sram_replica_load
xload4   rbl  VDDA VSS  sram_replica_load
xload5   rbl  VDDA VSS  sram_replica_load
xload6   rbl  VDDA VSS  sram_replica_load
xload7   rbl  VDDA VSS  sram_replica_load
xload8   rbl  VDDA VSS  sram_replica_load
xload9   rbl  VDDA VSS  sram_replica_load
xload10  rbl  VDDA VSS  sram_replica_load
xload11  rbl  VDDA VSS  sram_replica_load
xload12  rbl  VDDA VSS  sram_replica_load
xload13  rbl  VDDA VSS  sram_replica_load
xload14  rbl  VDDA VSS  sram_replica_load
xload15  rbl  VDDA VSS  sram_replica_load
xdwd   rbl  VSS  VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u   $ stands in for the write driver drain
xdsa   VDDP rbl  dtail VSS sg13_lv_nmos w=6.00u l=0.13u   $ sense amplifier input, source left floating as its tail

* precharge
xpre   rbl  PCHB VDDA VDDA sg13_lv_pmos w=0.40u l=0.13u   $ as the column precharge

* discharge stacks
* Two read stacks with the storage gate on VDDA discharge rbl at twice a cell's
* rate. Together with the detector delay, a cell at -3 sigma has split its
* bitline by about half of VDDA when SAE rises.
xra1   rbl  RWLR rs1  VSS  sg13_lv_nmos w=0.30u l=0.13u   $ read access device
xrd1   rs1  VDDA VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u   $ read data device
xra2   rbl  RWLR rs2  VSS  sg13_lv_nmos w=0.30u l=0.13u   $ as above
xrd2   rs2  VDDA VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u   $ as above

* detector
xpdt   det  rbl  VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u   $ trips near VDDP/2
xndt   det  rbl  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u   $ as above

* enable gate
* SAE is held low while the precharge is on, and from power-down until the
* clock gate opens after a wake. In power-down rbl floats near 0 V, so the
* detector alone would raise SAE with VDDP and fire every sense amplifier on
* floating bitlines. While VDDP ramps, sab starts at 0 V, so CLAMP from the
* always-on part holds SAE as well.
xpb1   sab  det  VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u   $ falling SAE edge is not timed
xpb2   sab  PCHB VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u   $ as above
xpb3   sab  CKEN VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u   $ as above
xnb1   sab  det  nb1  VSS  sg13_lv_nmos w=6.00u l=0.13u   $ three in series as strong as one of 2 um
xnb2   nb1  PCHB nb2  VSS  sg13_lv_nmos w=6.00u l=0.13u   $ as above
xnb3   nb2  CKEN VSS  VSS  sg13_lv_nmos w=6.00u l=0.13u   $ as above

* enable driver
xpd    SAE  sab  VDDP VDDP sg13_lv_pmos w=10.0u l=0.13u   $ 16 sense amplifiers and the wire
xnd    SAE  sab  VSS  VSS  sg13_lv_nmos w=3.00u l=0.13u   $ resets SAE during precharge
xnh    SAE  CLAMP VSS VSS  sg13_lv_nmos w=1.00u l=0.13u   $ holds SAE at 0 V while VDDP ramps, gate on VDD

.ends sram_replica
