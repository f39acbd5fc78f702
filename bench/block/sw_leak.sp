* sw_leak: off-state leakage into COL over the OUT swing
.param range=0

* supplies, switch controls held at the rails
VDD vdd 0 {vdd}
VRST rst 0 0
VRSTB rstb 0 {vdd}
VCREF cref 0 0
VCREFB crefb 0 {vdd}
VRNG rng 0 {range*vdd}
VRNGB rngb 0 {(1-range)*vdd}

* COL and VREF held at 1.20 V, COL through its ammeter
VREF vref 0 1.2
VCOL col 0 1.2
VOUT out 0 1.2

* blocks under test
XSW out col vref cb rst rstb cref crefb rng rngb vdd 0 fbi_switches
XCAP col out cb azn vref fbi_capbank
RAZN azn vref 1g

.control
let ipa = vector(2)
let leak = vector(2)
let span = vector(2)
let cint = vector(2)
let cint[0] = 4p
let cint[1] = 12p
foreach rng 0 1
  alterparam range = $rng
  reset
  dc VOUT 0.45 1.95 0.05
  let icol = i(VCOL)
  let ipa[$rng] = 1e12*vecmax(abs(icol))
  let leak[$rng] = 1e3*vecmax(abs(icol))*32u/cint[$rng]
  let span[$rng] = 1e3*(vecmax(icol) - vecmin(icol))*32u/cint[$rng]
end
let leak_4p_pa = ipa[0]
let leak_12p_pa = ipa[1]
let leak_4p_mv = leak[0]
let leak_12p_mv = leak[1]
let leak_span_4p_mv = span[0]
let leak_span_12p_mv = span[1]
echo "leak_4p_pa = $&leak_4p_pa"
echo "leak_12p_pa = $&leak_12p_pa"
echo "leak_4p_mv = $&leak_4p_mv"
echo "leak_12p_mv = $&leak_12p_mv"
echo "leak_span_4p_mv = $&leak_span_4p_mv"
echo "leak_span_12p_mv = $&leak_span_12p_mv"
.endc
.end
