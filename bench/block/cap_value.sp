* cap_value: capacitor bank values and range ratio
.param freq=10k

* C_A: COL driven, the rest at ground
VA1 a_col 0 dc 1.2 ac 1
XA a_col 0 0 0 0 fbi_capbank

* C_B: CB driven
VB1 b_cb 0 dc 1.2 ac 1
XB 0 0 b_cb 0 0 fbi_capbank

* C_az: AZN driven
VZ1 z_azn 0 dc 1.2 ac 1
XZ 0 0 0 z_azn 0 fbi_capbank

.ac lin 1 {freq} {freq}

.control
run
let w = 2*pi*real(frequency)
let c_a_pf = 1e12*abs(imag(i(VA1)))/w
let c_b_pf = 1e12*abs(imag(i(VB1)))/w
let c_az_pf = 1e12*abs(imag(i(VZ1)))/w
let c_unit_pf = c_a_pf/4
let range_ratio = (c_a_pf + c_b_pf)/c_a_pf
echo "c_unit_pf = $&c_unit_pf"
echo "c_a_pf = $&c_a_pf"
echo "c_b_pf = $&c_b_pf"
echo "c_az_pf = $&c_az_pf"
echo "range_ratio = $&range_ratio"
.endc
.end
