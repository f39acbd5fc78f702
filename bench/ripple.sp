* ripple: held output under 50 mV of supply ripple at two frequencies, in phase pairs
.include rig/column_rig.spice
.include rig/playback.spice
.include ../spice/fbi_column.spice

* lines at +I_FS/4, 4 pF: a first line, then 1 MHz (32 periods in t_pix) and 1.015625 MHz (32.5 periods),
* each at 0, 180, 90 and 270 degrees against the start of integration. The post reads each pair 180 degrees
* apart as half its difference, so the level that both lines of a pair share, store drift included, drops out
* and no line without ripple is needed.
.param nline=9 r1=0 f1=0.25 r2=0 f2=0.25 r3=0 f3=0.25 r4=0 f4=0.25 r5=0 f5=0.25
.param r6=0 f6=0.25 r7=0 f7=0.25 r8=0 f8=0.25 r9=0 f9=0.25
.param ra2=50m rf2=1meg rp2=0 ra3=50m rf3=1meg rp3=180 ra4=50m rf4=1meg rp4=90 ra5=50m rf5=1meg rp5=270
.param ra6=50m rf6=1.015625meg rp6=0 ra7=50m rf7=1.015625meg rp7=180
.param ra8=50m rf8=1.015625meg rp8=90 ra9=50m rf9=1.015625meg rp9=270
.options method=gear reltol=1e-4 rshunt=1e12

.control
save v(out_h) v(rst) v(trk) v(cref) v(vref) v(vdet_s) v(gsch) v(fsch) v(mimk) v(rng) v(isk_held) i(vidd) v(iref)
tran 20n 601.75u 0 20n
linearize v(out_h) v(rst) v(trk) v(cref) v(vref) v(vdet_s) v(gsch) v(fsch) v(mimk) v(rng) v(isk_held) i(vidd) v(iref)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out_h) v(rst) v(trk) v(cref) v(vref) v(vdet_s) v(gsch) v(fsch) v(mimk) v(rng) v(isk_held) i(vidd) v(iref)
.endc
.end
