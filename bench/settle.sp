* settle: eight lines at zero net current, 4 pF, for the auto-zero store's settling ratio per line
.include rig/column_rig.spice
.include rig/playback.spice
.include ../spice/fbi_column.spice

.param nline=8
.options method=gear reltol=1e-4 rshunt=1e12

.control
save v(out_h) v(rst) v(trk) v(cref) v(vref) v(vdet_s) v(gsch) v(fsch) v(mimk) v(rng) v(isk_held) i(vidd)
tran 20n 533.5u 0 40n
linearize v(out_h) v(rst) v(trk) v(cref) v(vref) v(vdet_s) v(gsch) v(fsch) v(mimk) v(rng) v(isk_held) i(vidd)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out_h) v(rst) v(trk) v(cref) v(vref) v(vdet_s) v(gsch) v(fsch) v(mimk) v(rng) v(isk_held) i(vidd)
.endc
.end
