* offset: held output at zero net current after auto-zero, one mismatch sample
.include rig/column_rig.spice
.include ../spice/fbi_column.spice

* three lines at zero net current in the 4 pF range. The store settles over several lines, so the post
* extrapolates the second and third to the periodic steady state with the corner's recorded settling ratio.
.param nline=3 r1=0 f1=0 r2=0 f2=0 r3=0 f3=0
.options method=gear reltol=1e-4 rshunt=1e12

.control
save v(out_h) v(rst) v(trk) v(cref) v(vref) v(vdet_s) v(gsch) v(fsch) v(mimk) v(rng) v(isk_held) i(vidd)
tran 20n 130u 0 40n
linearize v(out_h) v(rst) v(trk) v(cref) v(vref) v(vdet_s) v(gsch) v(fsch) v(mimk) v(rng) v(isk_held) i(vidd)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out_h) v(rst) v(trk) v(cref) v(vref) v(vdet_s) v(gsch) v(fsch) v(mimk) v(rng) v(isk_held) i(vidd)
.endc
.end
