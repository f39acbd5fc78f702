* crossing x_ss_3v6_m40: MOS ss, passives wcs, outside the signoff corners (make crossings)
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.lib cornerDIO.lib dio_ss
.temp -40
.param vdd=3.6
.param vddl=1.32
