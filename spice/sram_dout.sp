* ------------------------------------------------------------------------------
* sram_dout.sp: output latch with isolated output stage
* ------------------------------------------------------------------------------

.subckt sram_dout SETB RSTB ISO DOUT VDDP VDD VSS

* input inverters
* The inverters give SETB and RSTB equal loads whatever the latch holds. A
* latch gate on them directly made a 37 mV offset that followed the old data.
xpsi   set  SETB VDDP VDDP sg13_lv_pmos w=0.80u l=0.13u   $ trips high, early in the SETB fall
xnsi   set  SETB VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u   $ small load on the sense amplifier
xpri   rst  RSTB VDDP VDDP sg13_lv_pmos w=0.80u l=0.13u   $ as set
xnri   rst  RSTB VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u   $ as set

* set-reset latch
xpq1   pq   rst  VDDP VDDP sg13_lv_pmos w=0.80u l=0.13u   $ series pair, rises after a set
xpq2   q    qb   pq   VDDP sg13_lv_pmos w=0.80u l=0.13u   $ as above
xnq1   q    rst  VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u   $ resets q fast
xnq2   q    qb   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u   $ holds only
xpb1   pb   set  VDDP VDDP sg13_lv_pmos w=0.80u l=0.13u   $ series pair, rises after a reset
xpb2   qb   q    pb   VDDP sg13_lv_pmos w=0.80u l=0.13u   $ as above
xnb1   qb   set  VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u   $ sets fast into the output gate
xnb2   qb   q    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u   $ holds only

* output NOR on VDD
* With VDDP at 0 V in power-down, qb is low and only the ISO device blocks VDD.
xpiso  no   ISO  VDD  VDD  sg13_lv_pmos w=1.50u l=0.20u   $ long, 1.5 nA off at ff hot
xpout  DOUT qb   no   VDD  sg13_lv_pmos w=1.50u l=0.13u   $ buf_1 and 10 fF in 0.2 ns
xniso  DOUT ISO  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u   $ holds DOUT low only
xnout  DOUT qb   VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u   $ falling edge as fast as rising

.ends sram_dout
