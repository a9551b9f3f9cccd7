* ------------------------------------------------------------------------------
* sram_flag.sp: self-test flag output isolated on VDD
* ------------------------------------------------------------------------------

.subckt sram_flag IN ISO OUT VDDP VDD VSS

* input inverter on VDDP
xpin   inb  IN   VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u   $ one NOR pair of load
xnin   inb  IN   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u   $ as above

* output NOR on VDD
* With VDDP at 0 V in power-down, inb is low and only the ISO device blocks VDD.
xpiso  no   ISO  VDD  VDD  sg13_lv_pmos w=0.60u l=0.20u   $ long, low off current in power-down
xpout  OUT  inb  no   VDD  sg13_lv_pmos w=0.60u l=0.13u   $ buf_1 and wire, edge is not timed
xniso  OUT  ISO  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u   $ holds OUT low
xnout  OUT  inb  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u   $ as above

.ends sram_flag
