* ------------------------------------------------------------------------------
* header_tt.spice: typical model header as signoff writes it
* ------------------------------------------------------------------------------
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.include /kit/models/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4
.temp 25
.param vdd=1.2
.param vdda=1.2
