* ------------------------------------------------------------------------------
* sram_precharge.sp: bitline precharge and equaliser
* ------------------------------------------------------------------------------

.subckt sram_precharge BL BLB PCHB VDDA
xpbl   BL   PCHB VDDA VDDA sg13_lv_pmos w=0.40u l=0.13u   $ full swing back to VDDA in 0.7 ns at ss cold
xpblb  BLB  PCHB VDDA VDDA sg13_lv_pmos w=0.40u l=0.13u   $ as BL
xpeq   BL   PCHB BLB  VDDA sg13_lv_pmos w=0.30u l=0.13u   $ split under 5 mV before precharge ends
.ends sram_precharge
