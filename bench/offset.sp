* offset: held output at zero net current after auto-zero, one mismatch sample
.include rig/column_rig.spice
.include rig/playback.spice
.include ../spice/fbi_column.spice

* four lines at zero net current in the 4 pF range. The first line after the operating point reads some mV
* apart at -40 C, so the post takes the steady state from the settling of the last three.
.param nline=4 r1=0 f1=0 r2=0 f2=0 r3=0 f3=0 r4=0 f4=0
.options method=gear reltol=1e-4 rshunt=1e12

.control
save v(out_h) v(rst) v(trk) v(cref) v(vref) v(vdet_s) v(gsch) v(fsch) v(mimk) v(rng) v(isk_held) i(vidd)
tran 20n 258.5u 0 40n
linearize v(out_h) v(rst) v(trk) v(cref) v(vref) v(vdet_s) v(gsch) v(fsch) v(mimk) v(rng) v(isk_held) i(vidd)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out_h) v(rst) v(trk) v(cref) v(vref) v(vdet_s) v(gsch) v(fsch) v(mimk) v(rng) v(isk_held) i(vidd)
.endc
.end
