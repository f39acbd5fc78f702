* ota_gm: OTA transconductance at the nominal bias, OUT selected and held at VREF

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias ib vss 5u
vaz az 0 0
vazb azb 0 {vdd}
vazn azn 0 1.2

* inputs at VREF, OUT held by a source that reads the short-circuit current
vinp inp 0 1.2
vinn inn 0 1.2
vout out 0 1.2
xota out azn inn inp az azb ib vdd vss fbi_ota

.control
op
let base = i(vout)

* +-0.5 mV on the two inputs
alter vinp dc = 1.2005
alter vinn dc = 1.1995
op
let gm_us = 1e6*(i(vout) - op1.base)/1m
echo "gm_us = $&gm_us"
.endc
.end
