* ota_noise: OTA input-referred noise, white level and 1/f corner

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 1.2
ibias ib vss 5u
vaz az 0 0
vazb azb 0 {vdd}
vazn azn 0 1.2

* open loop at AC, follower at DC
vin inp vref dc 0 ac 1
xota out azn inn inp az azb ib vdd vss fbi_ota
lfollow out inn 1e9
cground inn vref 1
xload out vss cparasitic c=1.5p

.options sparse
.control
noise v(out) vin dec 20 10 100meg
setplot noise1
let f = frequency
let density = inoise_spectrum

* white level from 1 MHz to 3 MHz, above the 1/f region and below the poles
let band = density[100,110]
let white_nv = 1e9*mean(band)
let corner_khz = -1
let k = 100
while k > 0
  if density[k] > sqrt(2)*mean(band)
    let corner_khz = f[k]/1e3
    break
  end
  let k = k - 1
end
if corner_khz < 0
  echo "ota_noise: no 1/f corner found"
  quit 1
end
let at_1k_nv = 1e9*density[40]
let at_100k_nv = 1e9*density[80]

echo "noise_white_nv = $&white_nv"
echo "noise_1khz_nv = $&at_1k_nv"
echo "noise_100khz_nv = $&at_100k_nv"
echo "noise_corner_khz = $&corner_khz"
.endc
.end
