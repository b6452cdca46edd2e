* ss_hot
.lib MODELS/cornerMOSlv.lib mos_ss
.lib MODELS/cornerMOShv.lib mos_ss
.lib MODELS/cornerRES.lib res_wcs
.lib MODELS/cornerCAP.lib cap_wcs
.lib MODELS/cornerHBT.lib hbt_wcs
.lib MODELS/cornerDIO.lib dio_ss
.option seed=1 method=gear reltol=1e-4
.temp 85
.param vdd=1.08
.param iref=9e-06
