* noise: readout noise estimate from .noise of the frozen integrate and auto-zero phases
.include ../spice/fbi_column.spice

* phase and bench settings; the bolometer makes no noise of its own here
.param mimk={cap_carea/1.5e-15} gbolo=10u
.param autozero=0 vpulse=1.0 range12=0

VDD vdd 0 DC {vdd} AC 1
VDDL vddl 0 {vddl}
VCREF cref 0 {autozero*vddl}
VAZ az 0 {autozero*vddl}
VRST rst 0 0
VSEL sel 0 {(1-autozero)*vddl}
VTRK trk 0 {(1-autozero)*vddl}
VRNG rng 0 {range12*vddl}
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

* test current for the virtual ground's impedance, no DC
IZCOL 0 col DC 0 AC 1

* Start Newton at the integrator's working point; at -40 C it otherwise settles with OUT railed.
.nodeset v(xcol.out)=1.2 v(col)=1.2 v(vref)=1.2

* DC servo for the frozen integrator: an integrator of OUT - VREF with a time constant of years feeds COL
* the current that holds OUT at VREF. It solves the operating point and is gone from .noise and .ac.
BSERVO servo 0 I = (1 - autozero) * 1e-6 * (V(xcol.out) - V(vref))
CSERVO servo 0 1e6
BHOLD col 0 I = (1 - autozero) * 1e-9 * V(servo)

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
.options sparse rshunt=1e11 itl1=1000

.control
* frozen integrate
op
let out_error_mv = 1e3 * (v(xcol.out) - v(vref))
echo "frozen integrate: OUT - VREF = $&out_error_mv mV"
echo "mimk = $&v(mimk)"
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

* virtual ground: COL's impedance while integrating, both ranges
alterparam autozero = 0
reset
ac dec 10 10k 100k
meas ac z_col_4p_10k_ohm find vm(col) at=10k
meas ac z_col_4p_100k_ohm find vm(col) at=100k
alterparam range12 = 1
reset
ac dec 10 10k 100k
meas ac z_col_12p_10k_ohm find vm(col) at=10k
meas ac z_col_12p_100k_ohm find vm(col) at=100k

* nulling ratio from the two open-loop copies
ac dec 1 10 10
let null_ratio = abs(i(vn1out)) / abs(i(vn2out))
echo "null_ratio = $&null_ratio"
.endc
.end
