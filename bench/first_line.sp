* first_line: the whole column from a supply ramp, with the product's sequencer, through four zero lines
.include rig/column_rig.spice
.include rig/sequencer.spice
.include ../spice/fbi_column.spice

* 10 us supply ramp from zero; the skim current is read late in the 1024-cycle first auto-zero
.param tramp=10u tskim=240u t0=256.375u tfiltpor=0
.param nline=4 r1=0 f1=0 r2=0 f2=0 r3=0 f3=0 r4=0 f4=0
.options method=gear reltol=1e-4 rshunt=1e12

* the product's build, with its 1024-cycle first auto-zero, in place of the rig's deck build
.control
shell ln -sf $ROOT/build/rtl/fbi_seq.vvp fbi_seq.vvp
.endc

.control
save v(out_h) v(rst) v(trk) v(cref) v(vref) v(vdet_s) v(gsch) v(fsch) v(mimk) v(rng) v(isk_held) i(vidd) v(valid)
tran 20n 498u 0 40n
linearize v(out_h) v(rst) v(trk) v(cref) v(vref) v(vdet_s) v(gsch) v(fsch) v(mimk) v(rng) v(isk_held) i(vidd) v(valid)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out_h) v(rst) v(trk) v(cref) v(vref) v(vdet_s) v(gsch) v(fsch) v(mimk) v(rng) v(isk_held) i(vidd) v(valid)
.endc
.end
