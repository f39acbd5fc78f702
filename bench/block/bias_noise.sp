* fbi_bias VREF noise from .noise
.options sparse

VDD vdd 0 dc {vdd} ac 1

* loads as in the column
XPOTA ota ota vdd vdd sg13_hv_pmos w=8u l=2u ng=2
XPSH sh sh vdd vdd sg13_hv_pmos w=2u l=2u ng=1
XCREF vref 0 cap_cmim w=150u l=150u

XBIAS ota sh vref bgood vdd vddl vdd 0 fbi_bias
VDDL vddl 0 {vddl}

.control
noise v(vref) VDD dec 100 1 10meg
setplot previous
let s = onoise_spectrum^2
let f = frequency

* grid points: index 200 is 100 Hz, 300 is 1 kHz, 400 is 10 kHz, 500 is 100 kHz
let x = sqrt(s[300])*1e9
echo "vref_noise_1k_nv = $&x"
let x = sqrt(s[400])*1e9
echo "vref_noise_10k_nv = $&x"
let x = sqrt(s[500])*1e9
echo "vref_noise_100k_nv = $&x"

* Reset-to-hold difference 32 us apart. Above 15.6 kHz the 4 sin^2 weight is
* replaced by its mean of 2, since the grid is too coarse to follow it.
let tpix = 32u
let w = 4*sin(pi*f*tpix)^2
let n = length(f) - 1
let k = 0
let var = 0
while k < n
  let wk = w[k]
  let wk1 = w[k+1]
  if f[k] > 0.5/tpix
    let wk = 2
  end
  if f[k+1] > 0.5/tpix
    let wk1 = 2
  end
  let var = var + 0.5*(s[k]*wk + s[k+1]*wk1)*(f[k+1] - f[k])
  let k = k + 1
end
let x = sqrt(var)*1e6
echo "vref_cds_uv = $&x"
.endc
.end
