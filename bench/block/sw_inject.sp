* sw_inject: reset settling and switch charge injection with a macro OTA
.param range=0
.param vstart=1.95
.param gm=600u
.param imax=12u

* supplies and reference
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
VREFS vrefs 0 1.2
RREF vrefs vref 500

* phase controls at VDDL: auto-zero to 2 us, gap, reset 2.25 to 4.25 us
VCREF crefl0 0 pwl(0 {vddl} 2u {vddl} 2.0002u 0)
VRST rstl0 0 pwl(0 0 2.25u 0 2.2502u {vddl} 4.25u {vddl} 4.2502u 0)
VRNG rngl0 0 {range*vddl}
VTRK trkl0 0 {vddl}
XBC crefl crefl0 vddl 0 sg13g2_buf_1
XBR rstl rstl0 vddl 0 sg13g2_buf_1
XBG rngl rngl0 vddl 0 sg13g2_buf_1
XBT trkl trkl0 vddl 0 sg13g2_buf_1
XLC crefl cref crefb vddl vdd 0 fbi_lvlshift
XLR rstl rst rstb vddl vdd 0 fbi_lvlshift
XLG rngl rng rngb vddl vdd 0 fbi_lvlshift
XLT trkl trk trkb vddl vdd 0 fbi_lvlshift

* macro OTA, output enabled outside auto-zero
VEN en 0 pwl(0 0 2u 0 2.001u 1)
BOTA 0 out I = v(en)*{imax}*tanh({gm}*(v(vref)-v(col))/{imax})
ROTA out vref 100meg
COTA out 0 0.2p
CIN col 0 0.3p

* column line and a bolometer at zero bias
XCP col 0 cparasitic c=2p
RBOLO col vdet 100k
VDET vdet vref 0

* blocks under test and the next stage
XSW out col vref cb rst rstb cref crefb rng rngb vdd 0 fbi_switches
XCAP col out cb azn vref fbi_capbank
RAZN azn vref 1g
XSH out outh trk trkb ibias vdd 0 fbi_sh
IBIAS ibias 0 1u

.ic v(out)={vstart}
.options method=gear reltol=1e-4

.control
let settle = vector(4)
let rinj = vector(4)
let ckick = vector(4)
let k = 0
foreach rng 0 1
  foreach vs 0.45 1.95
    alterparam range = $rng
    alterparam vstart = $vs
    reset
    tran 1n 8u
    let vaz = 1e30
    let vgap = 1e30
    let vrst = 1e30
    let vint = 1e30
    let tset = 1e30
    meas tran vaz find v(out) at=1.99u
    meas tran vgap find v(out) at=2.24u
    meas tran vrst find v(out) at=4.24u
    meas tran vint find v(out) at=7u
    let err = abs(v(out) - vrst)
    meas tran tset when err=1m fall=last from=2.25u to=4.25u
    if vaz > 1e20 | vgap > 1e20 | vrst > 1e20 | vint > 1e20 | tset > 1e20
      echo "error: sw_inject measure failed at range $rng start $vs"
    end
    let settle[k] = tset - 2.25u
    let rinj[k] = vint - vrst
    let ckick[k] = vgap - vaz
    let k = k + 1
  end
end
print settle rinj ckick
let reset_settle_us = 1e6*vecmax(settle)
let reset_inject_4p_mv = 1e3*vecmax(abs(rinj[0,1]))
let reset_inject_12p_mv = 1e3*vecmax(abs(rinj[2,3]))
let cref_kick_4p_mv = 1e3*vecmax(abs(ckick[0,1]))
let cref_kick_12p_mv = 1e3*vecmax(abs(ckick[2,3]))
echo "reset_settle_us = $&reset_settle_us"
echo "reset_inject_4p_mv = $&reset_inject_4p_mv"
echo "reset_inject_12p_mv = $&reset_inject_12p_mv"
echo "cref_kick_4p_mv = $&cref_kick_4p_mv"
echo "cref_kick_12p_mv = $&cref_kick_12p_mv"
.endc
.end
