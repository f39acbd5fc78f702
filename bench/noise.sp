* noise: readout noise estimate from .noise of the frozen integrate and auto-zero phases
.include ../spice/fbi_column.spice

* phase and bench settings; the bolometer makes no noise of its own here. The phase sources start in the
* integrate phase, and the control section moves them with alter, so that each operating point starts from
* the last one.
.param mimk={cap_carea/1.5e-15} gbolo=10u vpulse=1.0

VDD vdd 0 DC {vdd} AC 1
VDDL vddl 0 {vddl}
VCREF cref 0 0
VAZ az 0 0
VRST rst 0 0
VSEL sel 0 {vddl}
VTRK trk 0 {vddl}
VRNG rng 0 0
VFILT filt 0 {vddl}
VMIM mimk 0 {mimk}

* reference current, skim dump at VREF
.param iref_a=30u
IREF iref 0 {iref_a}

* Reference probe: iref_noise_pa of white current noise at IREF (pA/rtHz). The budget takes its share out for
* the ideal reference and scales it to a real sink's floor. A resistor held at 27 C carries no current and
* drives a transconductance, so .noise sees a noisy IREF.
.param iref_noise_pa=1 rnoise=1meg
RNREF sink_noise 0 {rnoise} temp=27
GNREF iref 0 sink_noise 0 {iref_noise_pa*1e-12/sqrt(4*1.380649e-23*300.15*rnoise)}
VPROBE probe_pa 0 {iref_noise_pa}
EDUMP dump_s 0 vref 0 1
VAMM dump_s isk_dump 0

* row driver and bolometer
EDET vdet_s 0 vref 0 1
VPULSE vdet_s vdet_p {vpulse}
RDRV vdet_p vdet 100 noisy=0
RBOLO col vdet {1/gbolo} noisy=0
XLINE col 0 cparasitic c=2p

* test current for the virtual ground's impedance, no DC
IZCOL 0 col DC 0 AC 1

* Start Newton at the integrator's working point; at -40 C it otherwise settles with OUT railed.
.nodeset v(xcol.out)=1.2 v(col)=1.2 v(vref)=1.2

* DC servo for the frozen integrator: an integrator of OUT - VREF with a time constant of years feeds COL
* the current that holds OUT at VREF. It solves the operating point and is gone from .noise and .ac.
* VSERVO turns it off for the auto-zero phase, where OUT floats.
VSERVO servo_on 0 1
BSERVO servo 0 I = V(servo_on) * 1e-6 * (V(xcol.out) - V(vref))
CSERVO servo 0 1e6
BHOLD col 0 I = V(servo_on) * 1e-9 * V(servo)

XCOL col out_h vref iref isk_dump cref az rst sel trk rng filt bgood vddl vdd 0 fbi_column
XNEXT out_h 0 cap_cmim w=25.765u l=25.765u

* nulling ratio N: short-circuit output current for a signal at INN and at AZN, OUT selected. Each copy
* runs from its own copy of the bias block, so N follows the column's g_m over the corners.
VNREF nref 0 1.2
VNAZB nazb 0 {vdd}
XNB1 n1ib vdd n1vref n1bgood vdd vddl vdd 0 fbi_bias
XN1 n1out nref n1inn nref 0 nazb n1ib vdd 0 fbi_ota
VN1OUT n1out 0 1.2
VN1IN n1inn 0 DC 1.2 AC 1
XNB2 n2ib vdd n2vref n2bgood vdd vddl vdd 0 fbi_bias
XN2 n2out n2azn nref nref 0 nazb n2ib vdd 0 fbi_ota
VN2OUT n2out 0 1.2
VN2AZ n2azn 0 DC 1.2 AC 1
.options sparse rshunt=1e11 itl1=1000

.control
op
let logic = v(vddl)
set logic_high = "$&logic"
let out_error_mv = 1e3 * (v(xcol.out) - v(vref))
echo "frozen integrate: OUT - VREF = $&out_error_mv mV"
echo "mimk = $&v(mimk)"
let iref_ua = 1e6 * @iref[dc]
echo "iref_ua = $&iref_ua"
echo "iref_v = $&v(iref)"
echo "iref_noise_pa = $&v(probe_pa)"

* frozen integrate, 4 pF
noise v(out_h) vdd dec 20 0.1 1g 1
setplot previous
set filetype=binary
write noise_integrate.raw

* virtual ground: COL's impedance while integrating, both ranges
ac dec 10 10k 100k
meas ac z_col_4p_10k_ohm find vm(col) at=10k
meas ac z_col_4p_100k_ohm find vm(col) at=100k
alter vrng dc = $logic_high
ac dec 10 10k 100k
meas ac z_col_12p_10k_ohm find vm(col) at=10k
meas ac z_col_12p_100k_ohm find vm(col) at=100k
alter vrng dc = 0

* frozen auto-zero: CREF and the AZN cascodes, SEL and TRK low, no pulse, servo off
alter vservo dc = 0
alter vpulse dc = 0
alter vsel dc = 0
alter vtrk dc = 0
alter vcref dc = $logic_high
alter vaz dc = $logic_high
noise v(xcol.azn,vref) vdd dec 20 0.1 1g 1
setplot previous
write noise_autozero.raw

* nulling ratio from the two open-loop copies
ac dec 1 10 10
let null_ratio = abs(i(vn1out)) / abs(i(vn2out))
echo "null_ratio = $&null_ratio"
.endc
.end
