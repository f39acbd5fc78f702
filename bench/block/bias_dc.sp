* fbi_bias static figures: VREF, output currents and their compliance, supply current

VDD vdd 0 {vdd}

* output pins held at a PMOS diode level
VOTA ota 0 2.0
VSH sh 0 2.0

* auto-zero store and line on VREF
XCREF vref 0 cap_cmim w=150u l=150u

XBIAS ota sh vref bgood vdd vddl vdd 0 fbi_bias
VDDL vddl 0 {vddl}

.control
op
let x = v(vref)
echo "vref_v = $&x"
let x = (v(vref) - 1.2)*1e3
echo "vref_error_mv = $&x"
let x = -i(vota)*1e6
echo "ib_ota_ua = $&x"
let x = -i(vsh)*1e6
echo "ib_sh_ua = $&x"
let x = -i(vdd)*1e6
echo "idd_ua = $&x"
let x = v(xbias.sense)
echo "startup_sense_v = $&x"
let x = v(bgood)
echo "bgood_v = $&x"
let x = (v(xbias.vdiv) - v(xbias.replica))*1e3
echo "sense_margin_mv = $&x"

* compliance from 1.5 V to VDD - 0.3 V, both pins together
let vtop = v(vdd) - 0.3
set vtop = "$&vtop"
dc vota 1.5 $vtop 0.01
let n = length(i(vota)) - 1
let x = (i(vota)[n] - i(vota)[0])/i(vota)[0]*100
echo "ib_ota_span_pct = $&x"
let gout = abs(deriv(i(vota)))
meas dc gmax max gout
let x = 1/gmax/1e6
echo "ib_ota_rout_min_mohm = $&x"

dc vsh 1.5 $vtop 0.01
let n = length(i(vsh)) - 1
let x = (i(vsh)[n] - i(vsh)[0])/i(vsh)[0]*100
echo "ib_sh_span_pct = $&x"
.endc
.end
