* fbi_skim output current noise from .noise
.options sparse

VDD vdd 0 {vdd}
IREF iref 0 dc 30u ac 1
XCPREF iref 0 cparasitic c=0.5p

VSEL seldrv 0 {vdd}
VSELB selbdrv 0 0
RSEL seldrv sel 1k
RSELB selbdrv selb 1k

VOUT out 0 1.2
VDUMP dump 0 1.2

XSKIM out dump iref sel selb vdd 0 fbi_skim

* current probe, one volt per ampere
HSENSE sense 0 VOUT 1

* corner values the estimate needs: C_int in pF and kelvin
VCINT cint 0 {4*cap_carea/1.5e-15}
BKELVIN kelvin 0 v=temper+273.15

.control
op
let cint = v(cint)*1e-12
let kt4 = 4*1.380649e-23*v(kelvin)
let rout = (v(vdd) - v(xskim.sout))/i(vout)
let iratio = i(vout)/30e-6
set cint_val = "$&cint"
set kt4_val = "$&kt4"
set rout_val = "$&rout"
set iratio_val = "$&iratio"

noise v(sense) IREF dec 10 0.1 10meg 1
setplot previous
let s = onoise_spectrum^2
* grid points: 1 Hz is index 10, 19.95 kHz index 53
let s_white = s[53]
let s_1hz = s[10]
let x = sqrt(s_white)*1e12
echo "in_white_pa = $&x"
let x = sqrt(s_1hz)*1e12
echo "in_1hz_pa = $&x"

* corner where the 1/f part equals the white part
let k = 53
while k > 0
  if s[k-1] > 2*s_white
    break
  end
  let k = k - 1
end
let lo = k - 1
let frac = ln(s[lo]/s_white - 1)/ln((s[lo]/s_white - 1)/(s[k]/s_white - 1))
let f_corner = frequency[lo]*10^(frac/10)
echo "f_corner_hz = $&f_corner"

* rppd must show thermal and 1/f noise of its own
let sr = 0*s
let sr = sr + onoise_n.xskim.xro1.nr1^2 + onoise_n.xskim.xro2.nr1^2 + onoise_n.xskim.xro3.nr1^2
let sr = sr + onoise_n.xskim.xro4.nr1^2 + onoise_n.xskim.xro5.nr1^2 + onoise_n.xskim.xro6.nr1^2
let sr = sr + onoise_n.xskim.xro7.nr1^2 + onoise_n.xskim.xro8.nr1^2 + onoise_n.xskim.xro9.nr1^2
let sr = sr + onoise_n.xskim.xrr1.nr1^2 + onoise_n.xskim.xrr2.nr1^2 + onoise_n.xskim.xrr3.nr1^2
let sr_white = sr[53]
let sr_1hz = sr[10]
let expected = $kt4_val/$rout_val*(1 + $iratio_val)
let x = sr_white/expected
echo "rppd_white_ratio = $&x"
let x = sr_1hz/sr_white
echo "rppd_flicker_ratio_1hz = $&x"

* held-output estimate for t_pix 32 us in the 4 pF range
let x = sqrt(s_white*32u/2)/$cint_val*1e6
echo "noise_white_uv = $&x"
let ki = (s_1hz - s_white)*1
let x = sqrt(ki*ln(1/(2*pi*0.25*32u)))*32u/$cint_val*1e6
echo "noise_flicker_uv = $&x"
.endc
.end
