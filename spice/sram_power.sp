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
xpdd2  hdrg  pdd   VDD VSS sg13g2_buf_2                $ header gate, 30 um of PMOS

* header, discharge and decoupling
* A read draws VDDP down as SAE rises and again at the phase end, when PCHB
* falls, SAE falls and the 16 sense amplifiers recharge their integration
* nodes. At ss_cold the phase ends as CLK falls, and the clock gate and the
* register clocks draw in the same nanosecond. The header and the capacitor
* are sized together for the vddp_droop row (VDDP at least 90% of VDD), as a
* capacitor alone would slow ready past the 6 ns of power_ready.
* The capacitor is a MIM, to be drawn in Metal5 and TopMetal1 over the array,
* which is routed in Metal1 to Metal3, so it takes no area beside the
* periphery and passes no current. A thin-oxide MOS capacitor of the same value would need
* about 250 um2 of its own active area and draw gate current while VDDP is up.
xhdr   VDDP hdrg VDD VDD sg13_lv_pmos w=30.0u l=0.13u ng=30  $ ready 3.7 ns and dip 73 mV at ss_cold, 140 nA off at ff_hot
xdis   VDDP hdrg VSS VSS sg13_lv_nmos w=2.00u l=0.13u        $ twice the VDDP charge, emptied in the same time
xcdec  VDDP VSS cparasitic c=200f                            $ VDDP grid wire
xcdcp  VDDP VSS cap_cmim w=60.0u l=30.0u                     $ MIM, 2.7 pF in 1800 um2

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

* precharge gate, held off from VDD in power-down
xpchn  pchon PCHOFF hold VDD VSS sg13g2_nor2_1
xpchd  PCHB  pchon VDD VSS sg13g2_inv_4                    $ 17 columns of precharge gates

.ends sram_power
