* fbi_sh supply ripple: follower output at 1 MHz with its bias from fbi_bias

VDD vdd 0 dc {vdd} ac 1 sin({vdd} 50m 1meg)
VDDL vddl 0 {vddl}

* bias with the OTA's diode on IB_OTA and the store on VREF
XPOTA ota ota vdd vdd sg13_hv_pmos w=8u l=2u ng=2
XCREF vref 0 cap_cmim w=150u l=150u
XBIAS ota ibsh vref bgood vdd vddl vdd 0 fbi_bias

* quiet OTA output stand-in, tracking
VIN src 0 1.2
RIN src in 2k
VTRK trk 0 {vdd}
VTRKB trkb 0 0

* block and next stage
XSH in out trk trkb ibsh vdd 0 fbi_sh
XNEXT out 0 cap_cmim w=25.765u l=25.765u

.control
op
ac lin 1 1meg 1meg
let x = abs(v(out))*50
echo "out_ripple_ac_mv = $&x"
let x = -1
let x = abs(v(xsh.gate) - 1)*50
echo "gate_error_mv = $&x"

* 50 mV of ripple, half the peak-to-peak over the last two periods
tran 5n 12u 0 5n
let vmax = 1e30
let vmin = 1e30
meas tran vmax max v(out) from=10u to=12u
meas tran vmin min v(out) from=10u to=12u
if vmax > 1e20 | vmin > 1e20
  echo "error: sh_ripple transient measure failed"
else
  let x = (vmax - vmin)/2*1e3
  echo "out_ripple_tran_mv = $&x"
end
.endc
.end
