* ------------------------------------------------------------------------------
* sram_control.sp: input registers, clock gate and access phases
* ------------------------------------------------------------------------------

.subckt sram_control CLK EN WE ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ RSTB CKEN A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ RDP WRP PCHOFF VDDP VSS

* ------------------------------------------------------------------------------
* Clock gate and tree
* ------------------------------------------------------------------------------
* The latch of the gate is transparent only while CLK is low, so CKEN rising
* at any phase of CLK passes no runt edge.

xgate   gclk CLK CKEN VSS VDDP VSS sg13g2_slgcp_1
xtree   rclk gclk VDDP VSS sg13g2_buf_4                $ 22 register clocks
xcwire  rclk VSS cparasitic c=10f                      $ clock wire across the registers

* ------------------------------------------------------------------------------
* Input registers
* ------------------------------------------------------------------------------

xren   act  rclk EN    actrb VDDP VSS sg13g2_dfrbpq_1   $ access flag, cleared by its own phase end
xrwe   wer  rclk WE    RSTB  VDDP VSS sg13g2_dfrbpq_1
xra0   A0   rclk ADDR0 RSTB  VDDP VSS sg13g2_dfrbpq_1
xra1   A1   rclk ADDR1 RSTB  VDDP VSS sg13g2_dfrbpq_1
xra2   A2   rclk ADDR2 RSTB  VDDP VSS sg13g2_dfrbpq_1
xra3   A3   rclk ADDR3 RSTB  VDDP VSS sg13g2_dfrbpq_1
xrd0   D0   rclk DIN0  RSTB  VDDP VSS sg13g2_dfrbpq_1
xrd1   D1   rclk DIN1  RSTB  VDDP VSS sg13g2_dfrbpq_1
xrd2   D2   rclk DIN2  RSTB  VDDP VSS sg13g2_dfrbpq_1
xrd3   D3   rclk DIN3  RSTB  VDDP VSS sg13g2_dfrbpq_1
xrd4   D4   rclk DIN4  RSTB  VDDP VSS sg13g2_dfrbpq_1
xrd5   D5   rclk DIN5  RSTB  VDDP VSS sg13g2_dfrbpq_1
xrd6   D6   rclk DIN6  RSTB  VDDP VSS sg13g2_dfrbpq_1
xrd7   D7   rclk DIN7  RSTB  VDDP VSS sg13g2_dfrbpq_1
xrd8   D8   rclk DIN8  RSTB  VDDP VSS sg13g2_dfrbpq_1
xrd9   D9   rclk DIN9  RSTB  VDDP VSS sg13g2_dfrbpq_1
xrd10  D10  rclk DIN10 RSTB  VDDP VSS sg13g2_dfrbpq_1
xrd11  D11  rclk DIN11 RSTB  VDDP VSS sg13g2_dfrbpq_1
xrd12  D12  rclk DIN12 RSTB  VDDP VSS sg13g2_dfrbpq_1
xrd13  D13  rclk DIN13 RSTB  VDDP VSS sg13g2_dfrbpq_1
xrd14  D14  rclk DIN14 RSTB  VDDP VSS sg13g2_dfrbpq_1
xrd15  D15  rclk DIN15 RSTB  VDDP VSS sg13g2_dfrbpq_1

* ------------------------------------------------------------------------------
* Phase timing
* ------------------------------------------------------------------------------
* Each stage delays only the rising edge (AND of a signal with its delayed
* copy), so the chain clears within a gate delay once the access flag falls
* and the next edge may follow the phase end closely.

* setup of address and data into the decoder
xs1    ds   act  VDDP VSS sg13g2_dlygate4sd1_1
xs2    ph1  act  ds   VDDP VSS sg13g2_and2_1

* phase width, longer than RWL to SAE at ss_cold
xw1    dw1  ph1  VDDP VSS sg13g2_dlygate4sd3_1
xw2    dw2  dw1  VDDP VSS sg13g2_dlygate4sd3_1
xw3    dw3  dw2  VDDP VSS sg13g2_dlygate4sd3_1
xw4    dw4  dw3  VDDP VSS sg13g2_dlygate4sd3_1
xw5    ph2  ph1  dw4  VDDP VSS sg13g2_and2_1

* wordlines off before precharge
xe1    de   ph2  VDDP VSS sg13g2_dlygate4sd2_1
xe2    ph3  ph2  de   VDDP VSS sg13g2_and2_1

* access flag reset
xrst   rst  RSTB VDDP VSS sg13g2_inv_1
xclr   actrb ph3 rst VDDP VSS sg13g2_nor2_1

* ------------------------------------------------------------------------------
* Phase outputs
* ------------------------------------------------------------------------------

xp2b   ph2b ph2  VDDP VSS sg13g2_inv_1
xwin   winb ph1  ph2b VDDP VSS sg13g2_nand2_1
xweb   web  wer  VDDP VSS sg13g2_inv_1
xrdp   RDP  winb wer  VDDP VSS sg13g2_nor2_1
xwrp   WRP  winb web  VDDP VSS sg13g2_nor2_2             $ also drives 16 write drivers
xpch   PCHOFF act VDDP VSS sg13g2_buf_1

.ends sram_control
