* lvl_delay: level shifter delays, skew and static current
.param tedge=20n
.param cload=50f

* supplies
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
VDRV vdrv 0 {vddl}

* kit buffer drives IN
VSTIM stim 0 pwl(0 0 100n 0 100.2n {vddl} 300n {vddl} 300.2n 0)
XDRV in stim vdrv 0 sg13g2_buf_1

* block and its gate loads
XLS in out outb vddl vdd 0 fbi_lvlshift
XCO out 0 cparasitic c={cload}
XCB outb 0 cparasitic c={cload}

.options method=gear reltol=1e-4
.tran 10p 500n

.control
run
let vh = v(vdd)[0]/2
let vl = v(vddl)[0]/2
let t_in_r = 1e30
let t_in_f = 1e30
let t_out_r = 1e30
let t_out_f = 1e30
let t_outb_r = 1e30
let t_outb_f = 1e30
let idd_high = 1e30
let idd_low = 1e30
let iddl_high = 1e30
let iddl_low = 1e30
meas tran t_in_r when v(in)=vl rise=1
meas tran t_in_f when v(in)=vl fall=1
meas tran t_out_r when v(out)=vh rise=1
meas tran t_out_f when v(out)=vh fall=1
meas tran t_outb_f when v(outb)=vh fall=1
meas tran t_outb_r when v(outb)=vh rise=1
meas tran idd_high avg i(VDD) from=250n to=295n
meas tran iddl_high avg i(VDDL) from=250n to=295n
meas tran idd_low avg i(VDD) from=450n to=495n
meas tran iddl_low avg i(VDDL) from=450n to=495n
if t_in_r > 1e20 | t_in_f > 1e20 | t_out_r > 1e20 | t_out_f > 1e20 | t_outb_r > 1e20 | t_outb_f > 1e20
  echo "error: lvl_delay edge measure failed"
end
if idd_high > 1e20 | idd_low > 1e20 | iddl_high > 1e20 | iddl_low > 1e20
  echo "error: lvl_delay current measure failed"
end
let out_rise_ns = (t_out_r - t_in_r)*1e9
let outb_fall_ns = (t_outb_f - t_in_r)*1e9
let out_fall_ns = (t_out_f - t_in_f)*1e9
let outb_rise_ns = (t_outb_r - t_in_f)*1e9
let skew_rise_ns = abs(t_out_r - t_outb_f)*1e9
let skew_fall_ns = abs(t_out_f - t_outb_r)*1e9
let ihigh = abs(idd_high + iddl_high)
let ilow = abs(idd_low + iddl_low)
let idd_static_na = 1e9*(ihigh + ilow + abs(ihigh - ilow))/2
echo "out_rise_ns = $&out_rise_ns"
echo "out_fall_ns = $&out_fall_ns"
echo "outb_rise_ns = $&outb_rise_ns"
echo "outb_fall_ns = $&outb_fall_ns"
echo "skew_rise_ns = $&skew_rise_ns"
echo "skew_fall_ns = $&skew_fall_ns"
echo "idd_static_na = $&idd_static_na"
.endc
.end
