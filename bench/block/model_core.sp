* model_core: g_m, DC gain over the swing, C_int and C_L of the drawn core, integrating, for the model

* supplies and bias
VDD vdd 0 {vdd}
XBIAS ib_ota ib_sh vref bgood vdd vddl vdd 0 fbi_bias
VDDL vddl 0 {vddl}

* switch controls at their integrate levels, range by wide
.param wide=0
VAZ az 0 0
VAZB azb 0 {vdd}
VRST rst 0 0
VRSTB rstb 0 {vdd}
VCREF cref 0 0
VCREFB crefb 0 {vdd}
VRNG rng 0 {wide*vdd}
VRNGB rngb 0 {(1-wide)*vdd}

* COL, OUT and AZN held at VREF, OUT through its level; the sources' currents are read
ECOL col_s 0 vref 0 1
VCOL col_s col 0 ac 0
EOUT out_s 0 vref 0 1
VOUT out_s out 0 ac 0
EAZN azn_s 0 vref 0 1
VAZN azn_s azn 0

XCORE col out ota_out cb azn ota_azn vref az azb ib_ota rst rstb cref crefb rng rngb vdd 0 fbi_core

* OUT's loads as in the column: the tracking sample-and-hold and the wire to it
XSH out out_h vdd 0 ib_sh vdd 0 fbi_sh
XWOUT out 0 cparasitic c=20f

* At -40 C the operating point of the bias and the core needs the column decks' shunts and more iterations
.options method=gear reltol=1e-4 rshunt=1e11 itl1=1000
.nodeset v(vref)=1.2

* the corner's MIM factor, for the bench's full-scale currents
VMIMK mimk 0 {cap_carea/1.5e-15}

.control
op
let mimk = v(mimk)
let vref = v(vref)
echo "mimk = $&mimk"
echo "vref = $&vref"

* ac runs make new plots, so values cross them as strings
foreach level -0.75 -0.375 0 0.375 0.75
  alter vout dc = $level

  * g_m: COL driven, OUT held
  alter vcol acmag = 1
  alter vout acmag = 0
  ac lin 1 10e3 10e3
  let gm = abs(real(i(vout)))
  set gm = "$&gm"

  * output conductance and capacitances at 10 kHz: OUT driven, COL held
  alter vcol acmag = 0
  alter vout acmag = 1
  ac lin 1 10e3 10e3
  let a0 = $gm/abs(real(i(vout)))
  let cint = abs(imag(i(vcol)))/(2*pi*10e3)
  let cload = abs(imag(i(vout)))/(2*pi*10e3) - cint
  echo "level $level gm $gm a0 $&a0 cint $&cint cload $&cload"
end
.endc
.end
