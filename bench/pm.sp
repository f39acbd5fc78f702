* pm: loop gain in the column's own wiring, integrate (4 pF and 12 pF), auto-zero and reset

* A copy of fbi_column's body with both ends of the core's two break resistors brought out as ports, so
* the loops can be broken there. tests/test_decks.py holds every line to spice/fbi_column.spice.
.subckt pm_column COL OUT_H VREF IREF ISK_DUMP CREF AZ RST SEL TRK RNG FILT BGOOD VDDL VDD VSS out ota_out azn ota_azn
XLCREF CREF cref_h crefb_h VDDL VDD VSS fbi_lvlshift
XLAZ   AZ   az_h   azb_h   VDDL VDD VSS fbi_lvlshift
XLRST  RST  rst_h  rstb_h  VDDL VDD VSS fbi_lvlshift
XLSEL  SEL  sel_h  selb_h  VDDL VDD VSS fbi_lvlshift
XLTRK  TRK  trk_h  trkb_h  VDDL VDD VSS fbi_lvlshift
XLRNG  RNG  rng_h  rngb_h  VDDL VDD VSS fbi_lvlshift
XLFILT FILT filt_h filtb_h VDDL VDD VSS fbi_lvlshift
XBIAS ib_ota ib_sh VREF BGOOD filt_h VDDL VDD VSS fbi_bias
XCORE COL out ota_out cb azn ota_azn VREF az_h azb_h ib_ota rst_h rstb_h cref_h crefb_h rng_h rngb_h VDD VSS fbi_core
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
XWFL   filt_h VSS cparasitic c=15f
XWBG   BGOOD  VSS cparasitic c=50f
.ends pm_column

* the column's bench around the copy; the switch states are DC levels on the 1.2 V controls, set by
* parameters. Each phase solves its operating point afresh (alterparam and reset), integrate first: at
* -40 C the extracted column found no integrate operating point by continuation from another phase.
* Reset is the integrate state with RST closed, in either range.
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
.param integrate=1 wide=0 resetting=0
VCREF cref 0 {vddl*(1-integrate)}
VAZ az 0 {vddl*(1-integrate)}
VRST rst 0 {vddl*resetting}
VSEL sel 0 {vddl*integrate}
VTRK trk 0 {vddl*integrate}
VRNG rng 0 {vddl*wide}
VFILT filt 0 {vddl}
IREF iref 0 30u
RIREF iref 0 100meg
EDUMP dump_s 0 vref 0 1
VAMM dump_s isk_dump 0
EDET vdet_s 0 vref 0 1
VPULSE vdet_s vdet_p {integrate}
RDRV vdet_p vdet 100
RBOLO col vdet 100k
XLINE col 0 cparasitic c=2p
XNEXT out_h 0 cap_cmim w=25.765u l=25.765u
XCOL col out_h vref iref isk_dump cref az rst sel trk rng filt bgood vddl vdd 0 out ota_out azn ota_azn pm_column

* DC path for the integrator, open at every frequency of the sweep
LDC out col 1e9

* Middlebrook's double injection at the OUT break. The source across the drawn resistor shorts it, so the
* loop sees an ideal series source in its place.
VBREAK out ota_out dc 0 ac 0
IINJECT 0 out dc 0 ac 0

* The AZN break gets a source across its resistor too. In auto-zero the OTA's pin is an admittance that
* holds the store, and KCL at the two ends gives T = Y(pin) / Y(store) = -v(azn) / v(ota_azn), whatever the
* resistor. While integrating, RHOLD ties the store to VREF (auto-zero leaves it within a few mV of there),
* so it is AC ground, as 48 pF is at the loop's frequencies. RHOLD is 1 Ohm, because 1 mOhm among the 10 pS
* shunts left the operating point unsolved at -40 C.
* In auto-zero, 1 MOhm through LHOLD gives the store and the pin a DC path to VREF, and the inductor opens
* it at the loop's frequencies. The pin's own DC impedance is about 0.5 MOhm (one over the nulling path's
* g_m), so the store settles about a third of the way from its null toward VREF, within a few mV. The store
* floating on the pin, or held through 1 Ohm against the loop, found no operating point at -40 C.
VAZBREAK azn ota_azn dc 0 ac 0
RHOLD azn store_dc {1 + (1 - integrate)*1e12}
LHOLD azn hold 1e9
RLHOLD hold store_dc {1e6 + integrate*1e12}
ESTORE store_dc 0 vref 0 1

* Start Newton with OUT at its working point.
.nodeset v(out)=1.2
.options method=gear reltol=1e-4 rshunt=1e11

.control
* phases 1 and 2 integrate at 4 pF and 12 pF, phase 3 is auto-zero, phases 4 and 5 reset at 4 and 12 pF
foreach phase 1 2 3 4 5
  if $phase = 2
    alterparam wide = 1
    reset
  end
  if $phase = 3
    alterparam integrate = 0
    alterparam wide = 0
    reset
  end
  if $phase = 4
    alterparam integrate = 1
    alterparam wide = 0
    alterparam resetting = 1
    reset
  end
  if $phase = 5
    alterparam wide = 1
    reset
  end
  save v(ota_out) v(out) i(vbreak) v(ota_azn) v(azn) v(vref)

  op
  let error = 1e30
  let error = v(out) - v(vref)
  echo "OUT - VREF, phase $phase: $&error V"
  if abs(error) > 0.3
    echo "pm: OUT is $&error V from VREF in phase $phase, not at the integrator's working point"
    quit 1
  end

  if $phase = 3
    alter @vazbreak[acmag] = 1
    ac dec 40 10 10g
    alter @vazbreak[acmag] = 0
    let f = frequency
    let t = -v(azn)/v(ota_azn)
  else
    alter @vbreak[acmag] = 1
    ac dec 40 10 10g
    set voltage_run = "$curplot"
    alter @vbreak[acmag] = 0
    alter @iinject[acmag] = 1
    ac dec 40 10 10g
    alter @iinject[acmag] = 0
    let f = frequency
    let tv = -{$voltage_run}.v(ota_out)/{$voltage_run}.v(out)
    let ti = i(vbreak)/(1 - i(vbreak))
    let t = (tv*ti - 1)/(tv + ti + 2)
  end

  * margins at the last unity crossing
  * We search down from the top for the crossing, then, for the loops through OUT, up from it for the phase
  * reaching 180 degrees. A loop with no unity crossing, or a loop through OUT with no phase crossing below
  * 10 GHz, stops the deck.
  let n = length(f)
  let mag = mag(t)
  let phs = 180/pi*ph(t)
  set wr_singlescale
  set wr_vecnames
  wrdata loop_gain_{$phase}.txt mag phs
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
    echo "pm: no unity crossing in phase $phase"
    quit 1
  end
  let x = log10(mag[found])/(log10(mag[found]) - log10(mag[found+1]))
  let angle = phs[found]
  if abs(phs[found+1] - phs[found]) < 90
    let angle = phs[found] + x*(phs[found+1] - phs[found])
  end
  let pm{$phase} = 180 - abs(angle)
  set margins{$phase} = "$curplot"
  let fc_mhz = real(f[found])/1e6
  echo "unity crossing, phase $phase: $&fc_mhz MHz"

  if $phase <> 3
    let cross = -1
    let k = found
    while k < n - 1
      if abs(phs[k]) >= 90 and abs(phs[k+1]) >= 90 and phs[k]*phs[k+1] < 0
        let cross = k
        break
      end
      let k = k + 1
    end
    if cross < 0
      echo "pm: no phase crossing in phase $phase"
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
    let gm{$phase} = -20*((1 - x)*log10(mag[cross]) + x*log10(mag[cross+1]))
    let fp_mhz = real(f[cross])/1e6
    echo "phase crossing, phase $phase: $&fp_mhz MHz"
  end
end

let pm_4p = {$margins1}.pm1
let pm_12p = {$margins2}.pm2
let gm_4p = {$margins1}.gm1
let gm_12p = {$margins2}.gm2
let pm_autozero = {$margins3}.pm3
let pm_reset_4p = {$margins4}.pm4
let pm_reset_12p = {$margins5}.pm5
let gm_reset_4p = {$margins4}.gm4
let gm_reset_12p = {$margins5}.gm5
let pmi = pm_4p
if pm_12p < pm_4p
  let pmi = pm_12p
end
let gmi = gm_4p
if gm_12p < gm_4p
  let gmi = gm_12p
end
echo "pm_4p_deg = $&pm_4p"
echo "pm_12p_deg = $&pm_12p"
echo "pm_integrate_deg = $&pmi"
echo "pm_autozero_deg = $&pm_autozero"
echo "gm_integrate_db = $&gmi"
let pmr = pm_reset_4p
if pm_reset_12p < pm_reset_4p
  let pmr = pm_reset_12p
end
let gmr = gm_reset_4p
if gm_reset_12p < gm_reset_4p
  let gmr = gm_reset_12p
end
echo "pm_reset_4p_deg = $&pm_reset_4p"
echo "pm_reset_12p_deg = $&pm_reset_12p"
echo "pm_reset_deg = $&pmr"
echo "gm_reset_db = $&gmr"
.endc
.end
