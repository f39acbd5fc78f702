* model_column: the transistor column at five net currents across both ranges, for the model's agreement
.include rig/column_rig.spice
.include rig/playback.spice
.include ../spice/fbi_column.spice

* lines: a first line at zero, then -1/2 at 4 pF, -1/4 at 12 pF, 0 at 4 pF, +1/4 at 12 pF and +1/2 at 4 pF.
* The first line after the operating point reads some mV apart at -40 C, so it is not compared.
.param nline=6 r1=0 f1=0
.param r2=0 f2=-0.5 r3=1 f3=-0.25 r4=0 f4=0 r5=1 f5=0.25 r6=0 f6=0.5
.options method=gear reltol=1e-4 rshunt=1e12

.control
save v(out_h) v(rst) v(trk) v(cref) v(vref) v(vdet_s) v(gsch) v(fsch) v(mimk) v(rng) v(isk_held) i(vidd)
tran 20n 395.5u 0 40n
linearize v(out_h) v(rst) v(trk) v(cref) v(vref) v(vdet_s) v(gsch) v(fsch) v(mimk) v(rng) v(isk_held) i(vidd)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out_h) v(rst) v(trk) v(cref) v(vref) v(vdet_s) v(gsch) v(fsch) v(mimk) v(rng) v(isk_held) i(vidd)
.endc
.end
