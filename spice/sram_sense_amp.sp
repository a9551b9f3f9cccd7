* ------------------------------------------------------------------------------
* sram_sense_amp.sp: StrongARM latch sense amplifier
* ------------------------------------------------------------------------------

.subckt sram_sense_amp BL BLB SAE SETB RSTB VDDP VSS

* tail
xtail  tail SAE  VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u   $ weak tail lets the pair integrate, 0.27 ns at ss cold

* input pair
xinl   sl   BL   tail VSS  sg13_lv_nmos w=6.00u l=0.13u   $ high gm keeps the latch offset small
xinr   sr   BLB  tail VSS  sg13_lv_nmos w=6.00u l=0.13u   $ as BL side

* cross-coupled latch
xnl    SETB RSTB sl   VSS  sg13_lv_nmos w=1.00u l=0.30u   $ long against length mismatch
xnr    RSTB SETB sr   VSS  sg13_lv_nmos w=1.00u l=0.30u   $ as SETB side
xpl    SETB RSTB VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u   $ restores the losing side
xpr    RSTB SETB VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u   $ as SETB side

* reset
xrol   SETB SAE  VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u   $ outputs high within SAE low time
xror   RSTB SAE  VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u   $ as SETB
xril   sl   SAE  VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u   $ clears the integration node
xrir   sr   SAE  VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u   $ as sl

.ends sram_sense_amp
