* fbi_skim steering: SEL edges as the level shifters give them

* The trapezoidal method leaves a false error of a few nA in the 10 uA after
* each SEL edge, which would integrate to several mV. Use gear.
.options method=gear reltol=1e-4

VDD vdd 0 {vdd}
IREF iref 0 30u
XCPREF iref 0 cparasitic c=0.5p

* 3 ns edges through the shifter output resistance, SEL rises at 1 us and falls at 5 us
VSEL seldrv 0 pwl(0 0 1u 0 1.003u {vdd} 5u {vdd} 5.003u 0)
VSELB selbdrv 0 pwl(0 {vdd} 1u {vdd} 1.003u 0 5u 0 5.003u {vdd})
RSEL seldrv sel 2k
RSELB selbdrv selb 2k
XCPSEL sel 0 cparasitic c=20f
XCPSELB selb 0 cparasitic c=20f

* column line and dump, both held at VREF through the integrator and the ammeter
VOUT out 0 1.2
VDUMP dump 0 1.2
XCPOUT out 0 cparasitic c=50f

XSKIM out dump iref sel selb vdd 0 fbi_skim

.control
tran 0.5n 8u 0 0.5n

* settling of the column current to 0.1 % after SEL rises
meas tran i_final find i(vout) at=4.9u
let dev = abs(i(vout)/i_final - 1)
meas tran t_on when dev=1e-3 cross=last from=1u to=4.9u
let x = (t_on - 1u)*1e9
echo "t_settle_ns = $&x"

* charge error against an ideal step of the settled current, SEL high 1 us to 5 us
meas tran q_total integ i(vout) from=0.5u to=7u
let x = (q_total - i_final*4.0015u)*1e15
echo "q_error_fc = $&x"
let x = i_final*1e6
echo "i_settled_ua = $&x"
.endc
.end
