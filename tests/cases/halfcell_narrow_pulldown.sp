* ------------------------------------------------------------------------------
* halfcell_narrow_pulldown.sp: pull-down narrower than the access device
* ------------------------------------------------------------------------------
* Deliberate test variant of sram_halfcell, not a design. The pull-down is
* 0.15 um wide against a 0.30 um access device.

.subckt sram_halfcell IN OUT BLW BLR WWL RWL VDDA VSS
xpu  OUT IN VDDA VDDA sg13_lv_pmos w=0.15u l=0.30u
xpd  OUT IN VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
xpg  BLW WWL OUT VSS  sg13_lv_nmos w=0.30u l=0.13u
xra  BLR RWL rd  VSS  sg13_lv_nmos w=0.30u l=0.13u
xrd  rd  OUT VSS VSS  sg13_lv_nmos w=0.30u l=0.13u
.ends sram_halfcell
