* func: whole column, three lines with a range change, held output against I_net t_pix / C_int
.include rig/column_rig.spice
.include rig/sequencer.spice
.include ../spice/fbi_column.spice

* lines: 4 pF at +I_FS/2, 12 pF at -I_FS/2, then 4 pF at zero
.param nline=3 r1=0 f1=0.5 r2=1 f2=-0.5 r3=0 f3=0
.options method=gear reltol=1e-4 rshunt=1e12

.control
save v(out_h) v(rst) v(trk) v(cref) v(vref) v(vdet_s) v(gsch) v(fsch) v(mimk) v(rng) v(isk_held) i(vidd) v(iref)
tran 20n 189.5u 0 40n

* lowest level of the IREF pin over the run, which a real reference sink must hold
let iref_v = vecmin(v(iref))
echo "iref_v = $&iref_v"
linearize v(out_h) v(rst) v(trk) v(cref) v(vref) v(vdet_s) v(gsch) v(fsch) v(mimk) v(rng) v(isk_held) i(vidd)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out_h) v(rst) v(trk) v(cref) v(vref) v(vdet_s) v(gsch) v(fsch) v(mimk) v(rng) v(isk_held) i(vidd)
.endc
.end
