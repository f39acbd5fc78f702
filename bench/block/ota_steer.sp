* ota_steer: auto-zero through AZN, then reset and one integration on OUT

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 1.2
ibias ib vss 5u

* A 2 mV offset on INP is nulled from the start and removed at 1 us, so AZN must settle back by N times 2 mV.
voffset inp vref pwl(0 2m 1u 2m 1.02u 0)

* AZ until 100 us, CREF opens at 100.2 us, reset from 101 to 103 us, then integrate
* The loop time constant is 10 to 20 us, so the store needs most of the 100 us to settle after the step.
vaz az_src 0 pwl(0 {vdd} 100u {vdd} 100.02u 0)
vazb azb_src 0 pwl(0 0 100u 0 100.02u {vdd})
raz az_src az 1k
razb azb_src azb 1k
xwaz az vss cparasitic c=15f
xwazb azb vss cparasitic c=15f
vcref cref 0 pwl(0 1 100.2u 1 100.22u 0)
vrst rst 0 pwl(0 0 101u 0 101.02u 1 103u 1 103.02u 0)
.model switch sw vt=0.5 vh=0.1 ron=2k roff=1e12
scref col vref cref 0 switch
sreset out col rst 0 switch

* OTA, capacitor bank in the 4 pF range, line and hold load
xota out azn col inp az azb ib vdd vss fbi_ota
xcap col out out azn vref fbi_capbank
xline col vss cparasitic c=2p
rtrack out hold 2k
xhold hold vss cap_cmim w=25.765u l=25.765u

* The bolometer takes 10 uA from COL and the skim source returns it, less I_FS/2 (93.75 nA) from 103 us.
rbolo col vdet 100k
vdet vdet 0 0.2
iskim 0 col pwl(0 10u 103u 10u 103.02u 9.90625u)

* the corner's MIM factor, for the ideal ramp
vmim mim 0 {cap_carea/1.5e-15}
rmim mim 0 1k

.options method=gear reltol=1e-4
.tran 10n 136u

.control
run
linearize v(azn) v(out) v(mim)
let shift = v(azn) - 1.2

* samples on the 10 ns grid
let start_v = shift[90]
let settled_v = shift[10000]
let after_3us = shift[400]
let azn_open = v(azn)[10050]
let azn_end = v(azn)[13500]
let out_begin = v(out)[10400]
let out_end = v(out)[13500]
let mim = v(mim)[0]

let n_ratio = (start_v - settled_v)/2m
let az_tau_us = 3/ln((start_v - settled_v)/(after_3us - settled_v))
let out_ramp_v = out_end - out_begin
let gain_err_pct = 100*(out_ramp_v/(93.75n*31u/(4p*mim)) - 1)
let azn_droop_uv = 1e6*(azn_end - azn_open)
echo "n_ratio = $&n_ratio"
echo "az_tau_us = $&az_tau_us"
echo "out_ramp_v = $&out_ramp_v"
echo "gain_err_pct = $&gain_err_pct"
echo "azn_droop_uv = $&azn_droop_uv"
.endc
.end
