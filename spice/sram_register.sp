* ------------------------------------------------------------------------------
* sram_register.sp: light input register, rising edge, no reset
* ------------------------------------------------------------------------------
* A static master-slave register of transmission gates and clocked inverters,
* with one local clock inverter: 18 transistors against the 32 of the kit's
* resettable flip-flop. The address, data and write-enable registers need no
* reset, since nothing is decoded while the access flag is clear, and the
* first access after a wake loads them with its own edge.
*
* D -> master (m, transparent while CLK is low) -> mb -> slave (s, transparent
* while CLK is high) -> Q. The master gate closes one inverter delay after CLK
* rises, which is the register's hold time; the self-test logic launches its
* outputs a flip-flop delay after its own clock, ahead of this clock by a
* buffer, so its data change well after that.

.subckt sram_register Q CLK D VDDP VSS

* local clock
xpc   ckb  CLK  VDDP VDDP sg13_lv_pmos w=0.42u l=0.13u   $ four gates, edge within an inverter delay of CLK
xnc   ckb  CLK  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u   $ as above

* master latch
xnm   D    ckb  m    VSS  sg13_lv_nmos w=0.42u l=0.13u   $ input gate, open while CLK is low; kit flip-flop size
xpm   D    CLK  m    VDDP sg13_lv_pmos w=0.42u l=0.13u   $ as above
xpmi  mb   m    VDDP VDDP sg13_lv_pmos w=0.42u l=0.13u   $ master inverter, drives the slave gate and feedback
xnmi  mb   m    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u   $ as above
xpmf1 pmf  mb   VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u   $ clocked feedback, holds m while CLK is high; weak
xpmf2 m    ckb  pmf  VDDP sg13_lv_pmos w=0.30u l=0.13u   $ as above
xnmf2 m    CLK  nmf  VSS  sg13_lv_nmos w=0.30u l=0.13u   $ as above
xnmf1 nmf  mb   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u   $ as above

* slave latch
xns   mb   CLK  s    VSS  sg13_lv_nmos w=0.42u l=0.13u   $ slave gate, open while CLK is high
xps   mb   ckb  s    VDDP sg13_lv_pmos w=0.42u l=0.13u   $ as above
xpq   Q    s    VDDP VDDP sg13_lv_pmos w=1.12u l=0.13u   $ output, as the kit flip-flop's Q stage
xnq   Q    s    VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u   $ as above
xpsf1 psf  Q    VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u   $ clocked feedback, holds s while CLK is low; weak
xpsf2 s    CLK  psf  VDDP sg13_lv_pmos w=0.30u l=0.13u   $ as above
xnsf2 s    ckb  nsf  VSS  sg13_lv_nmos w=0.30u l=0.13u   $ as above
xnsf1 nsf  Q    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u   $ as above

.ends sram_register
