* sw_charge: charge left on COL as the auto-zero and reset switches open

* supplies, OUT and VREF held through 1 kOhm
VDD vdd 0 {vdd}
VOUTS outs 0 1.2
ROUT outs out 1k
VREFS vrefs 0 1.2
RREF vrefs vref 1k

* sequencer order: CREF opens at 200 ns with RST open, RST closes at 450 ns and opens at 1.2 us
VCREF cref 0 pwl(0 {vdd} 200n {vdd} 202n 0)
VCREFB crefb 0 pwl(0 0 200n 0 202n {vdd})
VRST rst 0 pwl(0 0 450n 0 452n {vdd} 1.2u {vdd} 1.202u 0)
VRSTB rstb 0 pwl(0 {vdd} 450n {vdd} 452n 0 1.2u 0 1.202u {vdd})
VRNG rng 0 0
VRNGB rngb 0 {vdd}

* column line and C_A, each through an ammeter
VQP col colp 0
XCP colp 0 cparasitic c=2p
VQA col cola 0
XCA1 cola out cap_cmim w=25.765u l=25.765u
XCA2 cola out cap_cmim w=25.765u l=25.765u
XCA3 cola out cap_cmim w=25.765u l=25.765u
XCA4 cola out cap_cmim w=25.765u l=25.765u

XSW out col vref cb rst rstb cref crefb rng rngb vdd 0 fbi_switches

.options method=gear reltol=1e-4

.control
save i(vqp) i(vqa)
tran 0.1n 1.6u
let iload = i(vqp) + i(vqa)
let qcref = 1e30
let qrst = 1e30
meas tran qcref integ iload from=150n to=440n
meas tran qrst integ iload from=1.15u to=1.6u
if qcref > 1e20 | qrst > 1e20
  echo "error: sw_charge measure failed"
  quit 1
end
let q_cref_fc = 1e15*qcref
let q_rst_fc = 1e15*qrst
let q_max_fc = abs(q_cref_fc)
if abs(q_rst_fc) > q_max_fc
  let q_max_fc = abs(q_rst_fc)
end
echo "q_cref_fc = $&q_cref_fc"
echo "q_rst_fc = $&q_rst_fc"
echo "q_max_fc = $&q_max_fc"
.endc
.end
