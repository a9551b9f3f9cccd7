* ------------------------------------------------------------------------------
* sram_decoder.sp: 4 to 16 row decoder with phased wordline drivers
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Row driver
* ------------------------------------------------------------------------------
* LO and HI are the predecoded halves of the address, RDPB and WRPB the
* phases, active low. Both wordline NOR gates share one select NAND.

.subckt sram_row_driver LO HI RDPB WRPB RWL WWL VDDP VSS

* select
xsn1  selb LO sn   VSS  sg13_lv_nmos w=0.60u l=0.13u   $ series pair, one row of 16 loads
xsn2  sn   HI VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u
xsp1  selb LO VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
xsp2  selb HI VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u

* read wordline
xrp1  rp   selb VDDP VDDP sg13_lv_pmos w=1.40u l=0.13u  $ series pull-up, RWL rise across 16 cells in 0.15 ns
xrp2  RWL  RDPB rp   VDDP sg13_lv_pmos w=1.40u l=0.13u
xrn1  RWL  selb VSS  VSS  sg13_lv_nmos w=0.40u l=0.13u
xrn2  RWL  RDPB VSS  VSS  sg13_lv_nmos w=0.40u l=0.13u

* write wordline
xwp1  wp   selb VDDP VDDP sg13_lv_pmos w=1.40u l=0.13u  $ same drive as the read wordline
xwp2  WWL  WRPB wp   VDDP sg13_lv_pmos w=1.40u l=0.13u
xwn1  WWL  selb VSS  VSS  sg13_lv_nmos w=0.40u l=0.13u
xwn2  WWL  WRPB VSS  VSS  sg13_lv_nmos w=0.40u l=0.13u

.ends sram_row_driver

* ------------------------------------------------------------------------------
* Predecode and phase inverters
* ------------------------------------------------------------------------------

.subckt sram_predecode_nor Y A B VDDP VSS
xp1  n  A VDDP VDDP sg13_lv_pmos w=0.80u l=0.13u      $ drives four select NANDs
xp2  Y  B n    VDDP sg13_lv_pmos w=0.80u l=0.13u
xn1  Y  A VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u
xn2  Y  B VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u
.ends sram_predecode_nor

.subckt sram_decoder_inv Y A VDDP VSS
xp  Y A VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u
xn  Y A VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u
.ends sram_decoder_inv

.subckt sram_phase_inv Y A VDDP VSS
xp  Y A VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u        $ 17 NOR inputs of 1.8 um each
xn  Y A VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u        $ falling edge starts the wordline
.ends sram_phase_inv

* ------------------------------------------------------------------------------
* Decoder
* ------------------------------------------------------------------------------

.subckt sram_decoder A0 A1 A2 A3 RDP WRP
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWLR VDDP VSS

* address complements
xi0  a0b A0 VDDP VSS sram_decoder_inv
xi1  a1b A1 VDDP VSS sram_decoder_inv
xi2  a2b A2 VDDP VSS sram_decoder_inv
xi3  a3b A3 VDDP VSS sram_decoder_inv

* low pair, A1 A0
xl0  lo0 A1  A0  VDDP VSS sram_predecode_nor
xl1  lo1 A1  a0b VDDP VSS sram_predecode_nor
xl2  lo2 a1b A0  VDDP VSS sram_predecode_nor
xl3  lo3 a1b a0b VDDP VSS sram_predecode_nor

* high pair, A3 A2
xh0  hi0 A3  A2  VDDP VSS sram_predecode_nor
xh1  hi1 A3  a2b VDDP VSS sram_predecode_nor
xh2  hi2 a3b A2  VDDP VSS sram_predecode_nor
xh3  hi3 a3b a2b VDDP VSS sram_predecode_nor

* phases
xrdp  rdpb RDP VDDP VSS sram_phase_inv
xwrp  wrpb WRP VDDP VSS sram_phase_inv
xcr   rdpb VSS cparasitic c=8f                         $ phase wire along 17 drivers
xcw   wrpb VSS cparasitic c=8f

* rows
xr0   lo0 hi0 rdpb wrpb RWL0  WWL0  VDDP VSS sram_row_driver
xr1   lo1 hi0 rdpb wrpb RWL1  WWL1  VDDP VSS sram_row_driver
xr2   lo2 hi0 rdpb wrpb RWL2  WWL2  VDDP VSS sram_row_driver
xr3   lo3 hi0 rdpb wrpb RWL3  WWL3  VDDP VSS sram_row_driver
xr4   lo0 hi1 rdpb wrpb RWL4  WWL4  VDDP VSS sram_row_driver
xr5   lo1 hi1 rdpb wrpb RWL5  WWL5  VDDP VSS sram_row_driver
xr6   lo2 hi1 rdpb wrpb RWL6  WWL6  VDDP VSS sram_row_driver
xr7   lo3 hi1 rdpb wrpb RWL7  WWL7  VDDP VSS sram_row_driver
xr8   lo0 hi2 rdpb wrpb RWL8  WWL8  VDDP VSS sram_row_driver
xr9   lo1 hi2 rdpb wrpb RWL9  WWL9  VDDP VSS sram_row_driver
xr10  lo2 hi2 rdpb wrpb RWL10 WWL10 VDDP VSS sram_row_driver
xr11  lo3 hi2 rdpb wrpb RWL11 WWL11 VDDP VSS sram_row_driver
xr12  lo0 hi3 rdpb wrpb RWL12 WWL12 VDDP VSS sram_row_driver
xr13  lo1 hi3 rdpb wrpb RWL13 WWL13 VDDP VSS sram_row_driver
xr14  lo2 hi3 rdpb wrpb RWL14 WWL14 VDDP VSS sram_row_driver
xr15  lo3 hi3 rdpb wrpb RWL15 WWL15 VDDP VSS sram_row_driver

* replica row, selected on every read
xrr   VDDP VDDP rdpb VDDP RWLR rwwl VDDP VSS sram_row_driver

.ends sram_decoder
