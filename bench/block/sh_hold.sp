* sh_hold: sample-and-hold pedestal, follower linearity, droop and current
.param vin=1.2
.param ramp=0
.param thold=34u
.param tpix=32u

* supplies
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
VSH vddsh 0 {vdd}

* OTA output stand-in, flat or integrating from 1.2 V into vin at TRK fall
.param vstart={ramp*1.2 + (1-ramp)*vin}
.param vover={vin + ramp*(vin-1.2)*250n/tpix}
VIN src 0 pwl(0 {vstart} {thold-tpix} {vstart} {thold} {vin} {thold+250n} {vover})
RIN src in 2k

* TRK through a buffer and the level shifter
VSTIM stim 0 pwl(0 {vddl} {thold} {vddl} {thold+0.2n} 0)
XDRV trkl stim vddl 0 sg13g2_buf_1
XLS trkl trk trkb vddl vdd 0 fbi_lvlshift

* block, bias sink and next stage
XSH in out trk trkb ibias vddsh 0 fbi_sh
IBIAS ibias 0 1u
XCL out 0 cparasitic c=1p

.options method=gear reltol=1e-4

.control
set levels = ( 0.45 0.7 0.95 1.2 1.45 1.7 1.95 )
let x = vector(7)
let ped = vector(7)
let droop = vector(7)
let held = vector(7)
let tracked = vector(7)
let supply = vector(7)
foreach ramp 0 1
  let i = 0
  foreach lev $levels
    alterparam vin = $lev
    alterparam ramp = $ramp
    reset
    tran 2n 56u
    let vtrk = 1e30
    let vhold = 1e30
    let vlate = 1e30
    let isup = 1e30
    meas tran vtrk find v(out) at=33.99u
    meas tran vhold find v(out) at=36u
    meas tran vlate find v(out) at=54u
    meas tran isup avg i(VSH) from=40u to=50u
    if vtrk > 1e20 | vhold > 1e20 | vlate > 1e20 | isup > 1e20
      echo "error: sh_hold transient measure failed at $lev V"
    end
    let x[i] = $lev
    if $ramp = 0
      let ped[i] = vhold - vtrk
      let tracked[i] = vtrk
      let droop[i] = vlate - vhold
      let supply[i] = -isup
    else
      let held[i] = vhold
    end
    let i = i + 1
  end
end

* follower in track, static sweep
alterparam vin = 1.2
alterparam ramp = 0
reset
dc VIN 0.45 1.95 0.05
let vsg = v(out) - v(in)
let vin_dc = v(in)
let fx = vin_dc - mean(vin_dc)
let fslope = mean(fx*(vsg - mean(vsg)))/mean(fx*fx)
let fdev = vsg - mean(vsg) - fslope*fx
let follower_nl_mv = 1e3*vecmax(abs(fdev))
let follower_gain = 1 + fslope
let headroom_v = vecmin(v(vdd) - v(out))

* pedestal offset and nonlinearity
let px = x - mean(x)
let pslope = mean(px*(ped - mean(ped)))/mean(px*px)
let pdev = ped - mean(ped) - pslope*px
let pedestal_mv = 1e3*vecmax(abs(ped))
let pedestal_nl_mv = 1e3*vecmax(abs(pdev))
let droop_mv = 1e3*vecmax(abs(droop))
let idd_ua = 1e6*vecmax(supply)

* held output after a full-scale ramp against the static follower
let ramp_err = held - tracked
let rslope = mean(px*(ramp_err - mean(ramp_err)))/mean(px*px)
let rdev = ramp_err - mean(ramp_err) - rslope*px
let ramp_nl_mv = 1e3*vecmax(abs(rdev))
print x ped droop ramp_err
echo "pedestal_mv = $&pedestal_mv"
echo "pedestal_nl_mv = $&pedestal_nl_mv"
echo "follower_nl_mv = $&follower_nl_mv"
echo "follower_gain = $&follower_gain"
echo "headroom_v = $&headroom_v"
echo "droop_mv = $&droop_mv"
echo "ramp_nl_mv = $&ramp_nl_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
