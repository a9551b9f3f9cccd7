* ------------------------------------------------------------------------------
* halfcell_read_upset.sp: access device that upsets the cell
* ------------------------------------------------------------------------------
* Deliberate test variant of sram_halfcell, not a design. A 0.15 um pull-down
* against a 2 um access device loses the stored value as soon as WWL rises
* with both bitlines high.

.subckt sram_halfcell IN OUT BLW BLR WWL RWL VDDA VSS
xpu  OUT IN VDDA VDDA sg13_lv_pmos w=0.15u l=0.30u
xpd  OUT IN VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
xpg  BLW WWL OUT VSS  sg13_lv_nmos w=2.00u l=0.13u
xra  BLR RWL rd  VSS  sg13_lv_nmos w=0.30u l=0.13u
xrd  rd  OUT VSS VSS  sg13_lv_nmos w=0.30u l=0.13u
.ends sram_halfcell
