* ------------------------------------------------------------------------------
* sram_core.sp: array, replica and 16 column slices
* ------------------------------------------------------------------------------

.subckt sram_core RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ PCHB WRP SAE ISO RWLR CKEN CLAMP VDDA VDDP VDD VSS

xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDDA VSS sram_array

* SAE is driven by the replica, and PCHB is shared with it
xreplica RWLR PCHB CKEN CLAMP SAE VDDA VDDP VSS sram_replica

xcolumn0  BL0  BLB0  PCHB WRP SAE ISO D0  DOUT0  VDDA VDDP VDD VSS sram_column
xcolumn1  BL1  BLB1  PCHB WRP SAE ISO D1  DOUT1  VDDA VDDP VDD VSS sram_column
xcolumn2  BL2  BLB2  PCHB WRP SAE ISO D2  DOUT2  VDDA VDDP VDD VSS sram_column
xcolumn3  BL3  BLB3  PCHB WRP SAE ISO D3  DOUT3  VDDA VDDP VDD VSS sram_column
xcolumn4  BL4  BLB4  PCHB WRP SAE ISO D4  DOUT4  VDDA VDDP VDD VSS sram_column
xcolumn5  BL5  BLB5  PCHB WRP SAE ISO D5  DOUT5  VDDA VDDP VDD VSS sram_column
xcolumn6  BL6  BLB6  PCHB WRP SAE ISO D6  DOUT6  VDDA VDDP VDD VSS sram_column
xcolumn7  BL7  BLB7  PCHB WRP SAE ISO D7  DOUT7  VDDA VDDP VDD VSS sram_column
xcolumn8  BL8  BLB8  PCHB WRP SAE ISO D8  DOUT8  VDDA VDDP VDD VSS sram_column
xcolumn9  BL9  BLB9  PCHB WRP SAE ISO D9  DOUT9  VDDA VDDP VDD VSS sram_column
xcolumn10 BL10 BLB10 PCHB WRP SAE ISO D10 DOUT10 VDDA VDDP VDD VSS sram_column
xcolumn11 BL11 BLB11 PCHB WRP SAE ISO D11 DOUT11 VDDA VDDP VDD VSS sram_column
xcolumn12 BL12 BLB12 PCHB WRP SAE ISO D12 DOUT12 VDDA VDDP VDD VSS sram_column
xcolumn13 BL13 BLB13 PCHB WRP SAE ISO D13 DOUT13 VDDA VDDP VDD VSS sram_column
xcolumn14 BL14 BLB14 PCHB WRP SAE ISO D14 DOUT14 VDDA VDDP VDD VSS sram_column
xcolumn15 BL15 BLB15 PCHB WRP SAE ISO D15 DOUT15 VDDA VDDP VDD VSS sram_column
.ends sram_core
