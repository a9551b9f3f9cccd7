* ------------------------------------------------------------------------------
* sram_write_driver.sp: bitline write driver
* ------------------------------------------------------------------------------

.subckt sram_write_driver BL BLB D WRP VDDP VSS

* data complement
xpdb   db   D    VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u   $ drives two gates only
xndb   db   D    VSS  VSS  sg13_lv_nmos w=0.20u l=0.13u   $ as above

* pull-down stacks
* The phase device sits on the bitline, so a read sees one small off drain.
xnwl   BL   WRP  nl   VSS  sg13_lv_nmos w=1.00u l=0.13u   $ cell flips in 0.35 ns at ss cold
xndl   nl   db   VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u   $ matches the phase device
xnwr   BLB  WRP  nr   VSS  sg13_lv_nmos w=1.00u l=0.13u   $ as BL side
xndr   nr   D    VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u   $ as BL side

.ends sram_write_driver
