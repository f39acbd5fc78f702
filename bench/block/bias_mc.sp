* fbi_bias after its start-up, one mismatch sample: the filter bypass held off and bias-good held high

VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}

* output pins at a PMOS diode level, the store on VREF; the filter is in (FILT at VDD)
VOTA ota 0 2.0
VSH sh 0 2.0
XCREF vref 0 cap_cmim w=150u l=150u
XBIAS ota sh vref bgood vdd vddl vdd 0 fbi_bias

.control
op
let x = v(vdd) - v(xbias.filtered)
echo "bypass_off_v = $&x"
let x = (v(xbias.vdiv) - v(xbias.replica))*1e3
echo "sense_margin_mv = $&x"
let x = v(bgood)/v(vddl)
echo "bgood_frac = $&x"
let x = (v(xbias.filtered) - v(xbias.replica))*1e3
echo "filter_offset_mv = $&x"
.endc
.end
