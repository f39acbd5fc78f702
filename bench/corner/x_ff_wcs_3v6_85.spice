* crossing x_ff_wcs_3v6_85: MOS ff, passives wcs, outside the signoff corners (make crossings)
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.lib cornerDIO.lib dio_ff
.temp 85
.param vdd=3.6
.param vddl=1.32
