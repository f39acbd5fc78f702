* ratio: gain of the 4 pF range over the 12 pF range, one mismatch sample
.include rig/column_rig.spice
.include rig/playback.spice
.include ../spice/fbi_column.spice

* lines: a first line at zero, then +-I_FS/2 at 4 pF and +-I_FS/2 at 12 pF. At -40 C the first line after the
* operating point reads about 13 mV apart from the steady lines, which moved the nominal ratio at ss by 0.025.
.param nline=5 r1=0 f1=0 r2=0 f2=0.5 r3=0 f3=-0.5 r4=1 f4=0.5 r5=1 f5=-0.5
.options method=gear reltol=1e-4 rshunt=1e12

.control
save v(out_h) v(rst) v(trk) v(cref) v(vref) v(vdet_s) v(gsch) v(fsch) v(mimk) v(rng) v(isk_held) i(vidd)
tran 20n 326.5u 0 40n
linearize v(out_h) v(rst) v(trk) v(cref) v(vref) v(vdet_s) v(gsch) v(fsch) v(mimk) v(rng) v(isk_held) i(vidd)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out_h) v(rst) v(trk) v(cref) v(vref) v(vdet_s) v(gsch) v(fsch) v(mimk) v(rng) v(isk_held) i(vidd)
.endc
.end
