* ------------------------------------------------------------------------------
* sram_column.sp: one column slice below the array
* ------------------------------------------------------------------------------

.subckt sram_column BL BLB PCHB WRP SAE ISO D DOUT VDDA VDDP VDD VSS
xprecharge BL   BLB  PCHB VDDA                sram_precharge
xwrite     BL   BLB  D    WRP  VDDP VSS       sram_write_driver
xsense     BL   BLB  SAE  setb rstb VDDP VSS  sram_sense_amp
xdout      setb rstb ISO  DOUT VDDP VDD  VSS  sram_dout
.ends sram_column
