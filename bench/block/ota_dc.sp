* ota_dc: OTA supply current, transconductance and DC gain against the output level

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 1.2
ibias ib vss 5u
vaz az 0 0
vazb azb 0 {vdd}
vazn azn 0 1.2

* inputs and a held output
vinp inp vref 0
vinn inn vref 0
vout out 0 1.2
xota out azn inn inp az azb ib vdd vss fbi_ota

.control
op
let idd_ua = -1e6*i(vdd)
let branch_ua = 1e6*@n.xota.xn6.nsg13_hv_nmos[ids]
let fold_v = v(xota.fold_right)
let ibias_v = v(ib)
echo "idd_ua = $&idd_ua"
echo "ibias_v = $&ibias_v"
echo "branch_ua = $&branch_ua"
echo "fold_v = $&fold_v"

* output current at two input levels
dc vout 0.36 2.04 0.02
let base = i(vout)
alter vinp dc = 0.5m
alter vinn dc = -0.5m
dc vout 0.36 2.04 0.02
let gm = (i(vout) - dc1.base)/1m
let rout = -1/deriv(i(vout))
let a0 = 20*log10(abs(gm*rout))

* indices 2, 42 and 82 are 0.4 V, 1.2 V and 2.0 V, and 5 to 79 span the nominal swing VREF +- 0.74 V
let gm_us = 1e6*gm[42]
let loop_gain_4p = gm[42]*100k*4/(4 + 1.5)
let a0_vref_db = a0[42]
let a0_low_db = a0[2]
let a0_high_db = a0[82]
let a0_min_db = vecmin(a0[2,82])
let a0_swing_db = vecmin(a0[5,79])

echo "gm_us = $&gm_us"
echo "loop_gain_4p = $&loop_gain_4p"
echo "a0_vref_db = $&a0_vref_db"
echo "a0_low_db = $&a0_low_db"
echo "a0_high_db = $&a0_high_db"
echo "a0_min_db = $&a0_min_db"
echo "a0_swing_db = $&a0_swing_db"
.endc
.end
