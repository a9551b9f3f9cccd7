* ------------------------------------------------------------------------------
* halfcell_strong_pullup.sp: pull-up far stronger than the access device
* ------------------------------------------------------------------------------
* Deliberate test variant of sram_halfcell, not a design. The pull-up is
* 2 um wide at minimum length, so no bitline above ground writes the cell.

.subckt sram_halfcell IN OUT BLW BLR WWL RWL VDDA VSS
xpu  OUT IN VDDA VDDA sg13_lv_pmos w=2.00u l=0.13u
xpd  OUT IN VSS  VSS  sg13_lv_nmos w=0.40u l=0.13u
xpg  BLW WWL OUT VSS  sg13_lv_nmos w=0.30u l=0.13u
xra  BLR RWL rd  VSS  sg13_lv_nmos w=0.30u l=0.13u
xrd  rd  OUT VSS VSS  sg13_lv_nmos w=0.30u l=0.13u
.ends sram_halfcell
