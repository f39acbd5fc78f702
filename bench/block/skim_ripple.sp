* fbi_skim supply ripple: output current at 1 MHz for 50 mV on VDD

VDD vdd 0 dc {vdd} ac 50m sin({vdd} 50m 1meg)
IREF iref 0 30u
XCPREF iref 0 cparasitic c=0.5p

VSEL seldrv 0 {vdd}
VSELB selbdrv 0 0
RSEL seldrv sel 1k
RSELB selbdrv selb 1k

VOUT out 0 1.2
VDUMP dump 0 1.2

XSKIM out dump iref sel selb vdd 0 fbi_skim

.control
* small signal at 1 MHz
ac lin 1 1meg 1meg
let x = abs(i(vout))*1e9
echo "ripple_ac_na = $&x"
let x = abs(v(vdd) - v(xskim.gate))*1e3
echo "gate_error_mv = $&x"

* large signal, peak over the last two periods
tran 5n 6u 0 5n
meas tran i_max max i(vout) from=4u to=6u
meas tran i_min min i(vout) from=4u to=6u
let x = (i_max - i_min)/2*1e9
echo "ripple_tran_na = $&x"

* held output shift for a 4 pF integrator over one 1 MHz period
let x = (i_max - i_min)/2/(pi*1meg*4p)*1e3
echo "ripple_out_mv = $&x"
.endc
.end
