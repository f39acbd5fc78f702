* crossing x_ss_bcs_3v0_m40: MOS ss, passives bcs, outside the signoff corners (make crossings)
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerHBT.lib hbt_bcs
.lib cornerDIO.lib dio_ss
.temp -40
.param vdd=3.0
.param vddl=1.08
