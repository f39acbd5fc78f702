* core_ratio: integration capacitance of the drawn core in both ranges, with its wiring and switches

* supplies, OTA bias and held nodes
VDD vdd 0 {vdd}
IBIAS ib 0 5u
VAZ az 0 0
VAZB azb 0 {vdd}
VREF vref 0 1.2
VAZN4 azn4 0 1.2
VAZN12 azn12 0 1.2

* integrate state: RST and CREF open, RNG low (C_B parked on OUT) or high (C_B on COL)
VOFF off 0 0
VON on 0 {vdd}

* COL held at VREF through an ammeter, OUT driven
VCOL4 col4 0 dc 1.2 ac 0
VOUT4 out4 0 dc 1.2 ac 1
VCOL12 col12 0 dc 1.2 ac 0
VOUT12 out12 0 dc 1.2 ac 1

* Each OTA output is joined to its net, so the wire before the break resistor counts with OUT.
XC4 col4 out4 out4 cb4 azn4 azn4 vref az azb ib off on off on off on vdd 0 fbi_core
XC12 col12 out12 out12 cb12 azn12 azn12 vref az azb ib off on off on on off vdd 0 fbi_core

.ac lin 1 10k 10k

.control
run
let w = 2*pi*real(frequency)
let c4_pf = 1e12*abs(imag(i(vcol4)))/w
let c12_pf = 1e12*abs(imag(i(vcol12)))/w
let ratio = c12_pf/c4_pf
echo "c4_pf = $&c4_pf"
echo "c12_pf = $&c12_pf"
echo "ratio = $&ratio"
.endc
.end
