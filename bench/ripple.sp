* ripple: held output under 50 mV of supply ripple at two frequencies, two phases each
.include rig/column_rig.spice
.include rig/playback.spice
.include ../spice/fbi_column.spice

* lines at +I_FS/4, 4 pF: a first line, one without ripple, then 1 MHz (32 periods in t_pix) and
* 1.015625 MHz (32.5 periods) at 0 and 90 degrees against the start of integration
.param nline=6 r1=0 f1=0.25 r2=0 f2=0.25 r3=0 f3=0.25 r4=0 f4=0.25 r5=0 f5=0.25 r6=0 f6=0.25
.param ra3=50m rf3=1meg rp3=0 ra4=50m rf4=1meg rp4=90
.param ra5=50m rf5=1.015625meg rp5=0 ra6=50m rf6=1.015625meg rp6=90
.options method=gear reltol=1e-4 rshunt=1e12

.control
save v(out_h) v(rst) v(trk) v(cref) v(vref) v(vdet_s) v(gsch) v(fsch) v(mimk) v(rng) v(isk_held) i(vidd)
tran 20n 395.5u 0 20n
linearize v(out_h) v(rst) v(trk) v(cref) v(vref) v(vdet_s) v(gsch) v(fsch) v(mimk) v(rng) v(isk_held) i(vidd)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out_h) v(rst) v(trk) v(cref) v(vref) v(vdet_s) v(gsch) v(fsch) v(mimk) v(rng) v(isk_held) i(vidd)
.endc
.end
