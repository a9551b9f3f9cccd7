* ------------------------------------------------------------------------------
* sram_power.sp: periphery header, power-down sequencing and ready
* ------------------------------------------------------------------------------

.subckt sram_power PD PCHOFF VDDP PCHB CLAMP ISO RSTB CKEN VDD VSS

* ------------------------------------------------------------------------------
* Entry and release
* ------------------------------------------------------------------------------
* Clamps, isolation, precharge hold and reset follow ready, which falls with
* PD at once. The header and the discharge follow a delayed PD, so the
* periphery is cut only after its outputs are held.

xpdb   pdb   PD    VDD VSS sg13g2_inv_1
xpdd1  pdd   PD    VDD VSS sg13g2_dlygate4sd1_1
xpdd2  hdrg  pdd   VDD VSS sg13g2_buf_2                $ header gate, 10 um of PMOS

* header and discharge
xhdr   VDDP hdrg VDD VDD sg13_lv_pmos w=10.0u l=0.13u ng=10  $ VDDP up in 6 ns at ss_cold, 50 nA off at ff_hot
xdis   VDDP hdrg VSS VSS sg13_lv_nmos w=1.00u l=0.13u        $ empties VDDP in a few ns, every wake starts at 0 V
xcdec  VDDP VSS cparasitic c=200f                            $ VDDP grid wire

* ------------------------------------------------------------------------------
* VDDP detector
* ------------------------------------------------------------------------------
* A skewed inverter on VDD trips with VDDP near 80% of VDD. Its input is never
* between the rails for long, so it draws no static current in power-down.

xdp    upb   VDDP  VDD VDD sg13_lv_pmos w=1.00u l=0.13u    $ strong pull-up raises the trip point
xdn    upb   VDDP  VSS VSS sg13_lv_nmos w=0.15u l=0.50u    $ weak pull-down
xup    up    upb   VDD VSS sg13g2_inv_1
xupd1  upd1  up    VDD VSS sg13g2_dlygate4sd3_1            $ bitline restore after the clamps release
xupd2  upd2  upd1  VDD VSS sg13g2_dlygate4sd3_1
xrdy   ready upd2  pdb VDD VSS sg13g2_and2_1

* ------------------------------------------------------------------------------
* Always-on outputs
* ------------------------------------------------------------------------------

xrstb  RSTB  ready VDD VSS sg13g2_buf_2                    $ registers of control and self-test
xcken1 ckd   ready VDD VSS sg13g2_dlygate4sd1_1            $ clock gate opens after the reset releases
xcken2 CKEN  ckd   VDD VSS sg13g2_buf_1
xhold  hold  ready VDD VSS sg13g2_inv_2
xclmp  CLAMP hold  VDD VSS sg13g2_buf_2                    $ 33 clamp gates
xiso   ISO   hold  VDD VSS sg13g2_buf_2                    $ 16 output gates
xcclp  CLAMP VSS cparasitic c=10f                          $ clamp wire along the rows
xciso  ISO   VSS cparasitic c=10f                          $ isolation wire along the outputs

* precharge gate, held off from VDD in power-down
xpchn  pchon PCHOFF hold VDD VSS sg13g2_nor2_1
xpchd  PCHB  pchon VDD VSS sg13g2_inv_4                    $ 17 columns of precharge gates
xcpch  PCHB  VSS cparasitic c=15f                          $ precharge wire across 17 columns

.ends sram_power
