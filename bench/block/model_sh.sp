* model_sh: gain and offset of the sample-and-hold on a column ramp, held against the tracked reset level

* supplies and bias
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
XBIAS ib_ota ib_sh vref bgood vdd vddl vdd 0 fbi_bias

* OTA output stand-in: at VREF through reset, then a 32 us ramp to VREF plus level, held by TRK falling
.param level=0 tstart=4u tpix=32u
EIN src 0 vref 0 1
VRAMP src ramp_s pwl(0 0 {tstart} 0 {tstart+tpix} {-level} {tstart+tpix+250n} {-level*(1+250n/tpix)})
RIN ramp_s in 2k

* TRK through a kit buffer and the level shifter
VSTIM stim 0 pwl(0 {vddl} {tstart+tpix} {vddl} {tstart+tpix+0.2n} 0)
XDRV trkl stim vddl 0 sg13g2_buf_2
XLS trkl trk trkb vddl vdd 0 fbi_lvlshift

* block and next stage
XSH in out trk trkb ib_sh vdd 0 fbi_sh
XCL out 0 cparasitic c=50f

.options method=gear reltol=1e-4

.control
foreach level -0.75 -0.375 0 0.375 0.75
  alterparam level = $level
  reset
  tran 5n 37u 0 40n
  let before = 1e30
  let after = 1e30
  meas tran before find v(out) at=3.98u
  meas tran after find v(out) at=36.5u
  if before > 1e20 | after > 1e20
    echo "error: model_sh measure failed at $level V"
  end
  let held = after - before
  echo "level $level held $&held"
end
.endc
.end
