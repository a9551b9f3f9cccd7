* ------------------------------------------------------------------------------
* bitcell_strong_true_pullup.sp: bitcell with one strong pull-up
* ------------------------------------------------------------------------------
* Deliberate test variant of sram_bitcell, not a design. The true half has
* a 0.60 um pull-up at minimum length, so Q=1 is the harder state to write.

.subckt sram_halfcell_strong IN OUT BLW BLR WWL RWL VDDA VSS
xpu  OUT IN VDDA VDDA sg13_lv_pmos w=0.60u l=0.13u
xpd  OUT IN VSS  VSS  sg13_lv_nmos w=0.40u l=0.13u
xpg  BLW WWL OUT VSS  sg13_lv_nmos w=0.30u l=0.13u
xra  BLR RWL rd  VSS  sg13_lv_nmos w=0.30u l=0.13u
xrd  rd  OUT VSS VSS  sg13_lv_nmos w=0.30u l=0.13u
.ends sram_halfcell_strong

.subckt sram_bitcell BL BLB WWL RWL VDDA VSS
xtrue  qb q  BL  BLB WWL RWL VDDA VSS sram_halfcell_strong
xcomp  q  qb BLB BL  WWL RWL VDDA VSS sram_halfcell
.ends sram_bitcell
