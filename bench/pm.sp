* pm: OTA loop gain with the 2 pF line, integrate (4 pF and 12 pF) and auto-zero

* supplies and reference
vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 1.2
vhigh logic_high 0 {vdd}

* integrate, 4 pF range with C_B parked on OUT
* The loop is broken at OUT by Middlebrook double injection. lreset keeps OUT at COL for the operating
* point, as the reset switch does, and is open at every frequency that matters.
ibias4 ib4 vss 5u
xota4 drive4 azn4 col4 vref vss logic_high ib4 vdd vss fbi_ota
vbreak4 out4 drive4 dc 0 ac 1
iinject4 vss out4 dc 0 ac 0
xcap4 col4 out4 out4 azn4 vref fbi_capbank
xline4 col4 vss cparasitic c=2p
rbolo4 col4 vref 100k
lreset4 out4 col4 1e9
rtrack4 out4 hold4 2k
xhold4 hold4 vss cap_cmim w=25.765u l=25.765u
xwire4 out4 vss cparasitic c=0.5p
rstore4 azn4 vref 1e9

* integrate, 12 pF range with C_B on COL
ibias12 ib12 vss 5u
xota12 drive12 azn12 col12 vref vss logic_high ib12 vdd vss fbi_ota
vbreak12 out12 drive12 dc 0 ac 1
iinject12 vss out12 dc 0 ac 0
xcap12 col12 out12 col12 azn12 vref fbi_capbank
xline12 col12 vss cparasitic c=2p
rbolo12 col12 vref 100k
lreset12 out12 col12 1e9
rtrack12 out12 hold12 2k
xhold12 hold12 vss cap_cmim w=25.765u l=25.765u
xwire12 out12 vss cparasitic c=0.5p
rstore12 azn12 vref 1e9

* auto-zero, COL on VREF through CREF and OUT floating
* The nulling loop closes inside the OTA at its AZN pin, so it is broken between the pin and C_az. The pin
* is driven through a large capacitor and keeps its own operating point, and T = Y(pin) / Y(C_az).
ibiasz ibz vss 5u
xotaz outz aznz colz vref logic_high vss ibz vdd vss fbi_ota
vdrivez drivez 0 dc 0 ac 1
cdrivez drivez aznz 1
vstorez storez vref dc 0 ac 1
xcapz colz outz outz storez vref fbi_capbank
xlinez colz vss cparasitic c=2p
rcref colz vref 2k
rfloat outz vref 1e9

* The operating point fails at ss_3v0_m40 without help, so the floating stores start at VREF and every
* node gets 1 TOhm to ground, far above any impedance in these loops.
.nodeset v(azn4)=1.2 v(azn12)=1.2 v(aznz)=1.2 v(outz)=1.2
.options rshunt=1e12

.control
save v(drive4) v(out4) i(vbreak4) v(drive12) v(out12) i(vbreak12) v(aznz) i(vdrivez) i(vstorez)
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

* margin at the last unity crossing
* The integrate loops also rise through unity at low frequency, because C_A gives no feedback at DC, so we
* search down from the top. A loop with no crossing stops the deck before anything is printed.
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
end

let pmi = pm4
if pm12 < pm4
  let pmi = pm12
end
echo "pm_integrate_deg = $&pmi"
echo "pm_autozero_deg = $&pmz"
.endc
.end
