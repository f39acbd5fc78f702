* fbi_skim static figures: current, ratio, output resistance, leakage

* supply and the bench reference
VDD vdd 0 {vdd}
IREF iref 0 30u
XCPREF iref 0 cparasitic c=0.5p

* select drive
VSEL seldrv 0 {vdd}
VSELB selbdrv 0 0
RSEL seldrv sel 1k
RSELB selbdrv selb 1k

* integrator input and dump ammeter, both at VREF
VOUT out 0 1.2
VDUMP dump 0 1.2

XSKIM out dump iref sel selb vdd 0 fbi_skim

.control
op
let x = i(vout)*1e6
echo "i_out_ua = $&x"
let x = i(vout)/30e-6
echo "ratio = $&x"
let x = i(vdump)*1e9
echo "i_dump_on_na = $&x"
let x = -i(vdd)*1e6
echo "idd_ua = $&x"
let x = v(xskim.sout) - v(xskim.dout)
echo "vds_mirror_v = $&x"
let x = v(xskim.dout) - v(xskim.steer)
echo "vds_cascode_v = $&x"
let x = v(iref)
echo "iref_v = $&x"

* output resistance over the column range
dc vout 1.1 1.31 0.005
let ro = abs(1/deriv(i(vout)))
meas dc rout_min min ro from=1.1 to=1.3
meas dc i_low find i(vout) at=1.1
meas dc i_high find i(vout) at=1.3
let x = rout_min/1e9
echo "rout_min_gohm = $&x"
let x = (i_low - i_high)*1e12
echo "i_span_pa = $&x"

* deselected, the current moves to DUMP
alter VSEL dc=0
alter VSELB dc={vdd}
op
let x = i(vdump)*1e6
echo "i_dump_ua = $&x"
let x = i(vout)*1e9
echo "i_out_off_na = $&x"
.endc
.end
