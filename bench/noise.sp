* noise: readout noise estimate from .noise of the frozen integrate and auto-zero phases
.include ../spice/fbi_column.spice

* phase and bench settings; the bolometer makes no noise of its own here
.param mimk={cap_carea/1.5e-15} ranchor=1meg gbolo=10u
.param autozero=0 vpulse=1.0

VDD vdd 0 DC {vdd} AC 1
VDDL vddl 0 {vddl}
VCREF cref 0 {autozero*vddl}
VAZ az 0 {autozero*vddl}
VRST rst 0 0
VSEL sel 0 {(1-autozero)*vddl}
VTRK trk 0 {(1-autozero)*vddl}
VRNG rng 0 0
VMIM mimk 0 {mimk}

* reference current, skim dump at VREF
IREF iref 0 30u
EDUMP dump_s 0 vref 0 1
VAMM dump_s isk_dump 0

* row driver and bolometer
EDET vdet_s 0 vref 0 1
VPULSE vdet_s vdet_p {(1-autozero)*vpulse}
RDRV vdet_p vdet 100 noisy=0
RBOLO col vdet {1/gbolo} noisy=0
XLINE col 0 cparasitic c=2p

* DC anchor for the frozen integrator: OUT_H back to COL, far below the band of interest
RANCHOR out_h col {ranchor} noisy=0

XCOL col out_h vref iref isk_dump cref az rst sel trk rng vddl vdd 0 fbi_column
XNEXT out_h 0 cap_cmim w=25.765u l=25.765u

* nulling ratio N: short-circuit output current for a signal at INN and at AZN, OUT selected
VNREF nref 0 1.2
VNAZB nazb 0 {vdd}
XN1 n1out nref n1inn nref 0 nazb n1ib vdd 0 fbi_ota
VN1OUT n1out 0 1.2
VN1IN n1inn 0 DC 1.2 AC 1
IN1B n1ib 0 5u
XN2 n2out n2azn nref nref 0 nazb n2ib vdd 0 fbi_ota
VN2OUT n2out 0 1.2
VN2AZ n2azn 0 DC 1.2 AC 1
IN2B n2ib 0 5u
.options sparse rshunt=1e12 itl1=1000

.control
* frozen integrate: set the bolometer so that OUT sits at VREF, first through 1 MOhm, then 1 GOhm
let gbolo = 10u
op
let now = (v(out_h) - v(col)) / 1e6
let wanted = (v(out_h) - v(xcol.out) + v(vref) - v(col)) / 1e9
let gbolo = gbolo + (wanted - now) / (v(col) - v(vdet))
set gnext = "$&gbolo"
echo "anchor step: OUT - VREF $&v(xcol.out) $&v(vref) next conductance $gnext"
alterparam gbolo = $gnext
alterparam ranchor = 1g
reset
op
let gbolo = $gnext - (v(xcol.out) - v(vref)) / (1e9 * (v(col) - v(vdet)))
set gnext = "$&gbolo"
echo "anchor step: OUT - VREF $&v(xcol.out) $&v(vref) next conductance $gnext"
alterparam gbolo = $gnext
reset
op
let gbolo = $gnext - (v(xcol.out) - v(vref)) / (1e9 * (v(col) - v(vdet)))
set gnext = "$&gbolo"
echo "anchor step: OUT - VREF $&v(xcol.out) $&v(vref) next conductance $gnext"
alterparam gbolo = $gnext
reset
op
let out_error_mv = 1e3 * (v(xcol.out) - v(vref))
echo "frozen integrate: OUT - VREF = $&out_error_mv mV"
echo "mimk = $&v(mimk)"
echo "r_anchor = 1e9"
noise v(out_h) vdd dec 20 0.1 1g 1
setplot previous
set filetype=binary
write noise_integrate.raw

* frozen auto-zero
alterparam autozero = 1
reset
noise v(xcol.azn,vref) vdd dec 20 0.1 1g 1
setplot previous
write noise_autozero.raw onoise_spectrum

* nulling ratio from the two open-loop copies
ac dec 1 10 10
let null_ratio = abs(i(vn1out)) / abs(i(vn2out))
echo "null_ratio = $&null_ratio"
.endc
.end
