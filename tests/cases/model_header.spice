* slow_hot
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_bcs
.lib /kit/models/cornerCAP.lib cap_wcs
.option seed=1 method=gear reltol=1e-4 rshunt=1e12
.temp 125
.param vdd=3.0
.param vddl=1.08
