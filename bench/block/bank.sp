* bank: range ratio of the capacitor bank as the column sees it
.param freq=10k

* OUT driven, COL and CB on their ammeters, VREF and AZN at AC ground
VOUT out 0 dc 1.2 ac 1
VCOL col 0 1.2
VCB cb 0 1.2
VREF vref 0 1.2
VAZN azn 0 1.2
XBANK col out cb azn vref fbi_capbank

* C_az: VREF driven, AZN on its ammeter
VSREF sref 0 dc 1.2 ac 1
VSAZN sazn 0 1.2
VSREST srest 0 1.2
XSTORE srest srest srest sazn sref fbi_capbank

.ac lin 1 {freq} {freq}

.control
run
let w = 2*pi*real(frequency)
let c_a_pf = 1e12*imag(i(VCOL))/w
let c_b_pf = 1e12*imag(i(VCB))/w
let c_az_pf = 1e12*imag(i(VSAZN))/w
let ratio = (c_a_pf + c_b_pf)/c_a_pf
echo "c_a_pf = $&c_a_pf"
echo "c_b_pf = $&c_b_pf"
echo "c_az_pf = $&c_az_pf"
echo "ratio = $&ratio"
.endc
.end
