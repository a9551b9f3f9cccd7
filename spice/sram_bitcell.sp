* ------------------------------------------------------------------------------
* sram_bitcell.sp: differential-read 10T SRAM bitcell
* ------------------------------------------------------------------------------
* Q is written through BL and, when high, discharges BLB on a read.

.subckt sram_bitcell BL BLB WWL RWL VDDA VSS
xtrue  qb q  BL  BLB WWL RWL VDDA VSS sram_halfcell
xcomp  q  qb BLB BL  WWL RWL VDDA VSS sram_halfcell
.ends sram_bitcell
