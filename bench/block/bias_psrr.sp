* fbi_bias supply rejection of VREF at 1 MHz

VDD vdd 0 dc {vdd} ac 1 sin({vdd} 50m 1meg)

VMOTA ota_diode ota 0
VMSH sh_diode sh 0
XPOTA ota_diode ota_diode vdd vdd sg13_hv_pmos w=8u l=2u ng=2
XPSH sh_diode sh_diode vdd vdd sg13_hv_pmos w=2u l=2u ng=1
XCREF vref 0 cap_cmim w=150u l=150u

XBIAS ota sh vref bgood vdd vddl vdd 0 fbi_bias
VDDL vddl 0 {vddl}

* test current for the output resistance, off during the other runs
IPROBE 0 vref dc 0 ac 0

.control
op
let iota = i(vmota)
let ish = i(vmsh)
set iota = "$&iota"
set ish = "$&ish"
ac lin 1 1meg 1meg
let x = -db(v(vref))
echo "psrr_1meg_db = $&x"

* output current ripple for 50 mV at 1 MHz, in percent of the DC current
let x = -1
let x = abs(i(vmota))*50m/$iota*100
echo "ib_ota_ripple_pct = $&x"
let x = -1
let x = abs(i(vmsh))*50m/$ish*100
echo "ib_sh_ripple_pct = $&x"

* 50 mV of ripple, peak over the last two periods
tran 5n 12u 0 5n
meas tran vmax max v(vref) from=10u to=12u
meas tran vmin min v(vref) from=10u to=12u
let x = (vmax - vmin)/2*1e3
echo "vref_ripple_mv = $&x"

* output impedance at 10 kHz with the load in place
alter VDD ac=0
alter IPROBE ac=1
ac lin 1 10k 10k
let x = abs(v(vref))/1e3
echo "vref_zout_10k_kohm = $&x"
.endc
.end
