* pm: loop gain in the column's own wiring, integrate (4 pF and 12 pF) and auto-zero

* A copy of fbi_column's body in which the core's OTA outputs (OTA_OUT, OTA_AZN) get nets of their own, so
* the loops can be broken at the amplifier's outputs. tests/test_decks.py holds every other line to
* spice/fbi_column.spice.
.subckt pm_column COL OUT_H VREF IREF ISK_DUMP CREF AZ RST SEL TRK RNG VDDL VDD VSS out drive azn azn_ota
XLCREF CREF cref_h crefb_h VDDL VDD VSS fbi_lvlshift
XLAZ   AZ   az_h   azb_h   VDDL VDD VSS fbi_lvlshift
XLRST  RST  rst_h  rstb_h  VDDL VDD VSS fbi_lvlshift
XLSEL  SEL  sel_h  selb_h  VDDL VDD VSS fbi_lvlshift
XLTRK  TRK  trk_h  trkb_h  VDDL VDD VSS fbi_lvlshift
XLRNG  RNG  rng_h  rngb_h  VDDL VDD VSS fbi_lvlshift
XBIAS ib_ota ib_sh VREF VDD VSS fbi_bias
XCORE COL out drive cb azn azn_ota VREF az_h azb_h ib_ota rst_h rstb_h cref_h crefb_h rng_h rngb_h VDD VSS fbi_core
XSKIM COL ISK_DUMP IREF sel_h selb_h VDD VSS fbi_skim
XSH   out OUT_H trk_h trkb_h ib_sh VDD VSS fbi_sh
XWCOL  COL    VSS cparasitic c=20f
XWOUT  out    VSS cparasitic c=20f
XWVREF VREF   VSS cparasitic c=150f
XWIREF IREF   VSS cparasitic c=500f
XWOH   OUT_H  VSS cparasitic c=50f
XWCR   cref_h VSS cparasitic c=15f
XWAZ   az_h   VSS cparasitic c=15f
XWRS   rst_h  VSS cparasitic c=15f
XWSL   sel_h  VSS cparasitic c=15f
XWTK   trk_h  VSS cparasitic c=15f
XWRG   rng_h  VSS cparasitic c=15f
.ends pm_column

* one phase of the column: its bench around the copy, switch states as DC levels on the 1.2 V controls
.subckt pm_phase out drive azn azn_ota vref VDD VDDL VSS cref=0 az=0 rst=0 sel=0 trk=0 rng=0
VCREF cref VSS {cref}
VAZ   az   VSS {az}
VRST  rst  VSS {rst}
VSEL  sel  VSS {sel}
VTRK  trk  VSS {trk}
VRNG  rng  VSS {rng}
IREF iref VSS 30u
RIREF iref VSS 100meg
EDUMP dump_s VSS vref VSS 1
VAMM dump_s isk_dump 0
EDET vdet_s VSS vref VSS 1
VPULSE vdet_s vdet_p 1.0
RDRV vdet_p vdet 100
RBOLO col vdet 100k
XLINE col VSS cparasitic c=2p
XNEXT out_h VSS cap_cmim w=25.765u l=25.765u
XCOL col out_h vref iref isk_dump cref az rst sel trk rng VDDL VDD VSS out drive azn azn_ota pm_column

* DC path for the integrator, open at every frequency of the sweep
LDC out col 1e9
.ends pm_phase

VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}

* integrate, 4 pF: Middlebrook's double injection at the OTA's OUT pin
XI4 out4 drive4 azn4 azn4 vref4 vdd vddl 0 pm_phase sel={vddl} trk={vddl}
VBREAK4 out4 drive4 dc 0 ac 1
IINJECT4 0 out4 dc 0 ac 0

* The store holds AZN at its auto-zeroed level while integrating. The inductor gives it that level (VREF
* plus the OTA's small systematic offset times N) at DC and leaves C_az alone above a few hertz.
LAZN4 azn4 vref4 1e9

* integrate, 12 pF
XI12 out12 drive12 azn12 azn12 vref12 vdd vddl 0 pm_phase sel={vddl} trk={vddl} rng={vddl}
VBREAK12 out12 drive12 dc 0 ac 1
IINJECT12 0 out12 dc 0 ac 0
LAZN12 azn12 vref12 1e9

* Auto-zero: the nulling loop closes on the AZN pin alone, so it is broken between the pin and C_az. The
* pin is driven through a large capacitor and keeps its own operating point, and T = Y(pin) / Y(store).
XZ outz outz aznz_store aznz vrefz vdd vddl 0 pm_phase cref={vddl} az={vddl}
VDRIVEZ drivez 0 dc 0 ac 1
CDRIVEZ drivez aznz 1
VSTOREZ aznz_store storez_dc dc 0 ac 1
ESTOREZ storez_dc 0 vrefz 0 1

* Start Newton with OUT at its working point. More nodesets (VREF, COL, AZN) stopped the operating point
* at -40 C.
.nodeset v(out4)=1.2 v(out12)=1.2 v(outz)=1.2
.options method=gear reltol=1e-4 rshunt=1e11 itl1=1000

.control
save v(drive4) v(out4) i(vbreak4) v(drive12) v(out12) i(vbreak12) v(aznz) i(vdrivez) i(vstorez) v(vref4) v(vref12) v(vrefz) v(outz) v(xi4.col)
op
foreach loop 4 12 z
  let error = 1e30
  let error = v(out$loop) - v(vref$loop)
  echo "OUT - VREF, loop $loop: $&error V"
  if abs(error) > 0.3
    echo "pm: OUT is $&error V from VREF in loop $loop, not at the integrator's working point"
    quit 1
  end
end

ac dec 40 10 10g
alter @vbreak4[acmag] = 0
alter @vbreak12[acmag] = 0
alter @iinject4[acmag] = 1
alter @iinject12[acmag] = 1
ac dec 40 10 10g

* loop gains
let f = frequency
let tv4 = -ac1.v(drive4)/ac1.v(out4)
let ti4 = i(vbreak4)/(1 - i(vbreak4))
let t4 = (tv4*ti4 - 1)/(tv4 + ti4 + 2)
let tv12 = -ac1.v(drive12)/ac1.v(out12)
let ti12 = i(vbreak12)/(1 - i(vbreak12))
let t12 = (tv12*ti12 - 1)/(tv12 + ti12 + 2)
let tz = (-ac1.i(vdrivez)/ac1.v(aznz))/(-ac1.i(vstorez))

* margins at the last unity crossing
* We search down from the top for the crossing, then up from it for the phase reaching 180 degrees. A loop
* with no unity crossing, or an integrate loop with no phase crossing below 10 GHz, stops the deck.
let n = length(f)
foreach loop 4 12 z
  let mag = mag(t$loop)
  let phs = 180/pi*ph(t$loop)
  let found = -1
  let k = n - 2
  while k >= 0
    if mag[k] >= 1
      if mag[k+1] < 1
        let found = k
      end
      break
    end
    let k = k - 1
  end
  if found < 0
    echo "pm: no unity crossing in loop $loop"
    quit 1
  end
  let x = log10(mag[found])/(log10(mag[found]) - log10(mag[found+1]))
  let angle = phs[found]
  if abs(phs[found+1] - phs[found]) < 90
    let angle = phs[found] + x*(phs[found+1] - phs[found])
  end
  let pm$loop = 180 - abs(angle)
  let found$loop = found
  let fc_mhz = real(f[found])/1e6
  echo "unity crossing, loop $loop: $&fc_mhz MHz"
end

foreach loop 4 12
  let mag = mag(t$loop)
  let phs = 180/pi*ph(t$loop)
  let cross = -1
  let k = found$loop
  while k < n - 1
    if abs(phs[k]) >= 90 and abs(phs[k+1]) >= 90 and phs[k]*phs[k+1] < 0
      let cross = k
      break
    end
    let k = k + 1
  end
  if cross < 0
    echo "pm: no phase crossing in loop $loop"
    quit 1
  end
  let p0 = phs[cross]
  let p1 = phs[cross+1] - 360
  let target = -180
  if p0 > 0
    let p1 = phs[cross+1] + 360
    let target = 180
  end
  let x = (target - p0)/(p1 - p0)
  let gm$loop = -20*((1 - x)*log10(mag[cross]) + x*log10(mag[cross+1]))
  let fp_mhz = real(f[cross])/1e6
  echo "phase crossing, loop $loop: $&fp_mhz MHz"
end

let pmi = pm4
if pm12 < pm4
  let pmi = pm12
end
let gmi = gm4
if gm12 < gm4
  let gmi = gm12
end
echo "pm_4p_deg = $&pm4"
echo "pm_12p_deg = $&pm12"
echo "pm_integrate_deg = $&pmi"
echo "pm_autozero_deg = $&pmz"
echo "gm_integrate_db = $&gmi"
.endc
.end
