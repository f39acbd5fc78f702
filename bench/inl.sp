* inl: five net currents in each range, INL against a best-fit line and absolute gain
.include rig/column_rig.spice
.include rig/playback.spice
.include ../spice/fbi_column.spice

* lines: a first line at zero, then -1/2, -1/4, 0, +1/4 and +1/2 of I_FS at 4 pF and the same at 12 pF.
* The first line after the operating point reads a few mV apart from the steady lines at -40 C, so it is
* not one of the five points.
.param nline=11 r1=0 f1=0
.param r2=0 f2=-0.5 r3=0 f3=-0.25 r4=0 f4=0 r5=0 f5=0.25 r6=0 f6=0.5
.param r7=1 f7=-0.5 r8=1 f8=-0.25 r9=1 f9=0 r10=1 f10=0.25 r11=1 f11=0.5
.options method=gear reltol=1e-4 rshunt=1e12

.control
save v(out_h) v(rst) v(trk) v(cref) v(vref) v(vdet_s) v(gsch) v(fsch) v(mimk) v(rng) v(isk_held) i(vidd)
tran 20n 739.5u 0 40n
linearize v(out_h) v(rst) v(trk) v(cref) v(vref) v(vdet_s) v(gsch) v(fsch) v(mimk) v(rng) v(isk_held) i(vidd)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out_h) v(rst) v(trk) v(cref) v(vref) v(vdet_s) v(gsch) v(fsch) v(mimk) v(rng) v(isk_held) i(vidd)
.endc
.end
