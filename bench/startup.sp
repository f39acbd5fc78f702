* fbi_bias start-up after supply ramps of 10 us and 1 ms: settling, and bias-good against the final values
.options method=gear reltol=1e-4

.param tramp=10u

* supply ramp through the pad and rail resistance; the logic supply is up from the start
VSUP supply 0 pwl(0 0 {tramp} {vdd})
RSUP supply vdd 10
VDDL vddl 0 {vddl}

* loads: PMOS diodes of the OTA and the follower, the auto-zero store on VREF, a logic gate on BGOOD
VMOTA ota_diode ota 0
XPOTA ota_diode ota_diode vdd vdd sg13_hv_pmos w=8u l=2u ng=2
XPSH sh sh vdd vdd sg13_hv_pmos w=2u l=2u ng=1
XCREF vref 0 cap_cmim w=150u l=150u
XCBG bgood 0 cparasitic c=5f

* The sequencer keeps the filter bypassed (FILT low) until well after bias-good, so it stays low here.
VFILT filt 0 0

XBIAS ota sh vref bgood filt vddl vdd 0 fbi_bias

.control
set worst = 0
set worst_vref = 0
set worst_bias = 0
set failed = 0

foreach ramp 10u 1m
  alterparam tramp=$ramp
  reset
  let tend = $ramp + 500u
  tran 20n $&tend 0 200n
  let n = length(time) - 1
  let vfinal = v(vref)[n]
  let ifinal = i(vmota)[n]
  if vfinal < 1.0 or vfinal > 1.4 or ifinal < 2u or v(bgood)[n] < v(vddl)[n]/2
    set failed = 1
  end
  let verr = abs(v(vref)/vfinal - 1)
  let ierr = abs(i(vmota)/ifinal - 1)

  * The last crossing of the 2 % band is the settling time. Both are preset
  * to -1 so a failed measure is caught instead of reusing an old result.
  let tv = -1
  let ti = -1
  meas tran tv when verr=0.02 cross=last
  meas tran ti when ierr=0.02 cross=last
  if tv < 0 or ti < 0
    set failed = 1
  end
  let tsettle = tv
  if ti > tv
    let tsettle = ti
  end
  let tsettle = (tsettle - $ramp)*1e6
  if tsettle < 0
    let tsettle = 0
  end

  * bias-good: its last rise, and how far VREF and the OTA bias then are from their final values
  let bgood_frac = v(bgood)/v(vddl)
  let tgood = -1
  meas tran tgood when bgood_frac=0.5 rise=last
  if tgood < 0
    set failed = 1
    let tgood = 0
  end
  let vgood = -1
  let igood = -1
  meas tran vgood find v(vref) at=$&tgood
  meas tran igood find i(vmota) at=$&tgood
  let vgood_pct = abs(vgood/vfinal - 1)*100
  let igood_pct = abs(igood/ifinal - 1)*100
  let tgood_us = tgood*1e6
  let vdd_good = -1
  meas tran vdd_good find v(vdd) at=$&tgood
  echo "ramp $ramp: vref $&vfinal, ib_ota $&ifinal, settled $&tsettle us after the ramp"
  echo "ramp $ramp: bias-good at $&tgood_us us with VDD $&vdd_good V, vref off by $&vgood_pct %, ib_ota off by $&igood_pct %"
  if tsettle > $worst
    set worst = "$&tsettle"
  end
  if vgood_pct > $worst_vref
    set worst_vref = "$&vgood_pct"
  end
  if igood_pct > $worst_bias
    set worst_bias = "$&igood_pct"
  end
end

if $failed = 0
  echo "t_start_us = $worst"
  echo "bgood_vref_pct = $worst_vref"
  echo "bgood_bias_pct = $worst_bias"
else
  echo "startup: a measure failed, no figure"
end
.endc
.end
