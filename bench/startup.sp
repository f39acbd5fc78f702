* fbi_bias start-up after supply ramps of 10 us and 1 ms
.options method=gear reltol=1e-4

.param tramp=10u

* supply ramp through the pad and rail resistance
VSUP supply 0 pwl(0 0 {tramp} {vdd})
RSUP supply vdd 10

* loads: PMOS diodes of the OTA and the follower, the auto-zero store on VREF
VMOTA ota_diode ota 0
XPOTA ota_diode ota_diode vdd vdd sg13_hv_pmos w=8u l=2u ng=2
XPSH sh sh vdd vdd sg13_hv_pmos w=2u l=2u ng=1
XCREF vref 0 cap_cmim w=150u l=150u

XBIAS ota sh vref vdd 0 fbi_bias

.control
set worst = 0
set failed = 0

foreach ramp 10u 1m
  alterparam tramp=$ramp
  reset
  let tend = $ramp + 500u
  tran 20n $&tend 0 200n
  let n = length(time) - 1
  let vfinal = v(vref)[n]
  let ifinal = i(vmota)[n]
  if vfinal < 1.0 or vfinal > 1.4 or ifinal < 2u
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
  echo "ramp $ramp: vref $&vfinal, ib_ota $&ifinal, settled $&tsettle us after the ramp"
  if tsettle > $worst
    set worst = "$&tsettle"
  end
end

if $failed = 0
  echo "t_start_us = $worst"
else
  echo "startup: a measure failed, no figure"
end
.endc
.end
