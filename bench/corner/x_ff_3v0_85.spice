* crossing x_ff_3v0_85: MOS ff, passives bcs, outside the signoff corners (make crossings)
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerHBT.lib hbt_bcs
.lib cornerDIO.lib dio_ff
.temp 85
.param vdd=3.0
.param vddl=1.08
