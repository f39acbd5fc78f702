* kick: the store and the OTA's cascode bias around every AZ edge, three lines in the 4 pF range
.include rig/column_rig.spice
.include rig/sequencer.spice
.include ../spice/fbi_column.spice

.param nline=3 r1=0 f1=0.5 r2=0 f2=-0.5 r3=0 f3=0
.options method=gear reltol=1e-4 rshunt=1e12

.control
save v(xcol.azn) v(vref) v(xcol.az_h) v(xcol.xcore.xota.casc_n)
tran 20n 189.5u 0 20n
linearize v(xcol.azn) v(vref) v(xcol.az_h) v(xcol.xcore.xota.casc_n)
set wr_singlescale
set wr_vecnames
wrdata kick.txt v(xcol.azn) v(vref) v(xcol.az_h) v(xcol.xcore.xota.casc_n)
.endc
.end
