* fbi_bias supply sense: VDD at which bias-good rises and falls on a slow ramp up and down
.options method=gear reltol=1e-4

* 2 ms up to the corner's supply, 0.2 ms flat, 2 ms down to 2.0 V; the logic supply is up throughout
VSUP vdd 0 pwl(0 0 2m {vdd} 2.2m {vdd} 4.2m 2.0)
VDDL vddl 0 {vddl}
VOTA ota 0 2.0
VSH sh 0 2.0
VFILT filt 0 0
XCREF vref 0 cap_cmim w=150u l=150u
XBIAS ota sh vref bgood filt vddl vdd 0 fbi_bias

.control
set num_threads=1
tran 1u 4.2m
let sense = v(xbias.vdiv) - v(xbias.replica)
let bgood_frac = v(bgood)/v(vddl)
let trise = -1
let tfall = -1
let tgood = -1
let tbad = -1
meas tran trise when sense=0 rise=last
meas tran tfall when sense=0 fall=last
meas tran tgood when bgood_frac=0.5 rise=last
meas tran tbad when bgood_frac=0.5 fall=last
if trise < 0 or tfall < trise or tgood < trise or tbad < tfall
  echo "bias_sense: a crossing is missing"
else
  let x = -1
  meas tran x find v(vdd) at=trise
  echo "sense_rise_v = $&x"
  meas tran x find v(vdd) at=tfall
  echo "sense_fall_v = $&x"
  let x = (tgood - trise)*1e6
  echo "good_delay_us = $&x"
  meas tran x find v(vdd) at=tbad
  echo "good_fall_v = $&x"
end
.endc
.end
