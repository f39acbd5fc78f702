* Column bench rig: supplies, clock and sequencer, row driver, scheduled bolometer and the column
* A deck sets nline and, for each line k up to 12, the range rk (0 for 4 pF, 1 for 12 pF), the net current
* fk as a fraction of that range's I_FS, and optionally supply ripple (rak volts, rfk hertz, rpk degrees
* against the line's start of integration).

* bench settings
.param tclk=250n t0=16.875u tline={275*tclk} tend={34.375u+tshift} tpix_us=32 tshift=0
.param tramp=0 tskim=10u
.param vpulse=1.0 rdrv=100 rdrv_meg={rdrv*1e-6} vp_sel=0
.param mimk={cap_carea/1.5e-15}
.param nline=1
.param r1=0 r2=0 r3=0 r4=0 r5=0 r6=0 r7=0 r8=0 r9=0 r10=0 r11=0 r12=0
.param f1=0 f2=0 f3=0 f4=0 f5=0 f6=0 f7=0 f8=0 f9=0 f10=0 f11=0 f12=0
.param ra1=0 ra2=0 ra3=0 ra4=0 ra5=0 ra6=0 ra7=0 ra8=0 ra9=0 ra10=0 ra11=0 ra12=0
.param rf1=1meg rf2=1meg rf3=1meg rf4=1meg rf5=1meg rf6=1meg rf7=1meg rf8=1meg rf9=1meg rf10=1meg rf11=1meg rf12=1meg
.param rp1=0 rp2=0 rp3=0 rp4=0 rp5=0 rp6=0 rp7=0 rp8=0 rp9=0 rp10=0 rp11=0 rp12=0

* line schedule, net current in uA
.param trs1={t0+0*tline} a1={vpulse*(1<=nline)} in1={f1*1.5*(4+8*r1)*mimk/tpix_us}
.param trs2={t0+1*tline} a2={vpulse*(2<=nline)} in2={f2*1.5*(4+8*r2)*mimk/tpix_us}
.param trs3={t0+2*tline} a3={vpulse*(3<=nline)} in3={f3*1.5*(4+8*r3)*mimk/tpix_us}
.param trs4={t0+3*tline} a4={vpulse*(4<=nline)} in4={f4*1.5*(4+8*r4)*mimk/tpix_us}
.param trs5={t0+4*tline} a5={vpulse*(5<=nline)} in5={f5*1.5*(4+8*r5)*mimk/tpix_us}
.param trs6={t0+5*tline} a6={vpulse*(6<=nline)} in6={f6*1.5*(4+8*r6)*mimk/tpix_us}
.param trs7={t0+6*tline} a7={vpulse*(7<=nline)} in7={f7*1.5*(4+8*r7)*mimk/tpix_us}
.param trs8={t0+7*tline} a8={vpulse*(8<=nline)} in8={f8*1.5*(4+8*r8)*mimk/tpix_us}
.param trs9={t0+8*tline} a9={vpulse*(9<=nline)} in9={f9*1.5*(4+8*r9)*mimk/tpix_us}
.param trs10={t0+9*tline} a10={vpulse*(10<=nline)} in10={f10*1.5*(4+8*r10)*mimk/tpix_us}
.param trs11={t0+10*tline} a11={vpulse*(11<=nline)} in11={f11*1.5*(4+8*r11)*mimk/tpix_us}
.param trs12={t0+11*tline} a12={vpulse*(12<=nline)} in12={f12*1.5*(4+8*r12)*mimk/tpix_us}

* supply with the logic's ripple, set per line: the envelope ramps down after the last line is read and up
* again within 1 us each, during auto-zero, so the supply never steps. A deck that sets tramp ramps the
* supply up from zero instead of starting at its operating point.
BVDD vdd_s 0 V = {vdd} * (time < tramp ? time / tramp : 1) + V(ripple_amp) * sin(6.283185307 * V(ripple_freq) * (time - V(ripple_t0)) + V(ripple_phase) * 0.017453293)
VIDD vdd_s vdd_m 0
RVDD vdd_m vdd 0.5
VRA ripple_amp 0 PWL(
+ 0 {ra1}
+ {trs2-4.2u} {ra1} {trs2-3.2u} 0 {trs2-2.2u} {ra2}
+ {trs3-4.2u} {ra2} {trs3-3.2u} 0 {trs3-2.2u} {ra3}
+ {trs4-4.2u} {ra3} {trs4-3.2u} 0 {trs4-2.2u} {ra4}
+ {trs5-4.2u} {ra4} {trs5-3.2u} 0 {trs5-2.2u} {ra5}
+ {trs6-4.2u} {ra5} {trs6-3.2u} 0 {trs6-2.2u} {ra6}
+ {trs7-4.2u} {ra6} {trs7-3.2u} 0 {trs7-2.2u} {ra7}
+ {trs8-4.2u} {ra7} {trs8-3.2u} 0 {trs8-2.2u} {ra8}
+ {trs9-4.2u} {ra8} {trs9-3.2u} 0 {trs9-2.2u} {ra9}
+ {trs10-4.2u} {ra9} {trs10-3.2u} 0 {trs10-2.2u} {ra10}
+ {trs11-4.2u} {ra10} {trs11-3.2u} 0 {trs11-2.2u} {ra11}
+ {trs12-4.2u} {ra11} {trs12-3.2u} 0 {trs12-2.2u} {ra12})
VRF ripple_freq 0 PWL(
+ 0 {rf1}
+ {trs2-3.2u} {rf1} {trs2-3.2u+2n} {rf2}
+ {trs3-3.2u} {rf2} {trs3-3.2u+2n} {rf3}
+ {trs4-3.2u} {rf3} {trs4-3.2u+2n} {rf4}
+ {trs5-3.2u} {rf4} {trs5-3.2u+2n} {rf5}
+ {trs6-3.2u} {rf5} {trs6-3.2u+2n} {rf6}
+ {trs7-3.2u} {rf6} {trs7-3.2u+2n} {rf7}
+ {trs8-3.2u} {rf7} {trs8-3.2u+2n} {rf8}
+ {trs9-3.2u} {rf8} {trs9-3.2u+2n} {rf9}
+ {trs10-3.2u} {rf9} {trs10-3.2u+2n} {rf10}
+ {trs11-3.2u} {rf10} {trs11-3.2u+2n} {rf11}
+ {trs12-3.2u} {rf11} {trs12-3.2u+2n} {rf12})
VRP ripple_phase 0 PWL(
+ 0 {rp1}
+ {trs2-3.2u} {rp1} {trs2-3.2u+2n} {rp2}
+ {trs3-3.2u} {rp2} {trs3-3.2u+2n} {rp3}
+ {trs4-3.2u} {rp3} {trs4-3.2u+2n} {rp4}
+ {trs5-3.2u} {rp4} {trs5-3.2u+2n} {rp5}
+ {trs6-3.2u} {rp5} {trs6-3.2u+2n} {rp6}
+ {trs7-3.2u} {rp6} {trs7-3.2u+2n} {rp7}
+ {trs8-3.2u} {rp7} {trs8-3.2u+2n} {rp8}
+ {trs9-3.2u} {rp8} {trs9-3.2u+2n} {rp9}
+ {trs10-3.2u} {rp9} {trs10-3.2u+2n} {rp10}
+ {trs11-3.2u} {rp10} {trs11-3.2u+2n} {rp11}
+ {trs12-3.2u} {rp11} {trs12-3.2u+2n} {rp12})
VRT ripple_t0 0 PWL(
+ 0 {trs1+8*tclk}
+ {trs2-3.2u} {trs1+8*tclk} {trs2-3.2u+2n} {trs2+8*tclk}
+ {trs3-3.2u} {trs2+8*tclk} {trs3-3.2u+2n} {trs3+8*tclk}
+ {trs4-3.2u} {trs3+8*tclk} {trs4-3.2u+2n} {trs4+8*tclk}
+ {trs5-3.2u} {trs4+8*tclk} {trs5-3.2u+2n} {trs5+8*tclk}
+ {trs6-3.2u} {trs5+8*tclk} {trs6-3.2u+2n} {trs6+8*tclk}
+ {trs7-3.2u} {trs6+8*tclk} {trs7-3.2u+2n} {trs7+8*tclk}
+ {trs8-3.2u} {trs7+8*tclk} {trs8-3.2u+2n} {trs8+8*tclk}
+ {trs9-3.2u} {trs8+8*tclk} {trs9-3.2u+2n} {trs9+8*tclk}
+ {trs10-3.2u} {trs9+8*tclk} {trs10-3.2u+2n} {trs10+8*tclk}
+ {trs11-3.2u} {trs10+8*tclk} {trs11-3.2u+2n} {trs11+8*tclk}
+ {trs12-3.2u} {trs11+8*tclk} {trs12-3.2u+2n} {trs12+8*tclk})
VDDL vddl 0 {vddl}
VSS vss 0 0

* the controls through 1.2 V kit buffers, from the sequencer (rig/sequencer.spice) or its playback
* (rig/playback.spice)
XBCREF cref s_cref vddl vss sg13g2_buf_2
XBAZ   az   s_az   vddl vss sg13g2_buf_2
XBRST  rst  s_rst  vddl vss sg13g2_buf_2
XBSEL  sel  s_sel  vddl vss sg13g2_buf_2
XBTRK  trk  s_trk  vddl vss sg13g2_buf_2
XBRNG  rng  s_rng  vddl vss sg13g2_buf_2
XBFILT filt s_filt vddl vss sg13g2_buf_2

* reference current and skim dump, held at VREF through the ammeter
IREF iref vss 30u
RIREF iref vss 100meg
EDUMP dump_s vss vref vss 1
VAMM dump_s isk_dump 0

* The skim current is read at ISK_DUMP during the first auto-zero, where the column still sits at its
* operating point, and held for the bolometer schedule (isk_held in units of 100 uA per volt, filtered by
* 1 us while it tracks). A transient cannot be restarted with d_cosim. The hold is 1 uF because rshunt's
* 1e12 Ohm on a 1 nF hold let the held current fall 7 ppm a line, which the held output showed as 6 uV a line.
HSKIM isk_sense 0 VAMM -1e4
SHOLD isk_sense isk_held hold_read 0 skim_hold
.model skim_hold sw vt=0.5 vh=0.1 ron=1 roff=1e16
VHOLD hold_read 0 PWL(0 1 {tskim} 1 {tskim+10n} 0)
CHOLD isk_held 0 1u

* row driver, VDET = VREF - vpulse, 20 ns edges through its output resistance
VP vps 0 PWL(0 0
+ {trs1+250n} 0 {trs1+270n} {a1} {trs1+tend} {a1} {trs1+tend+20n} 0
+ {trs2+250n} 0 {trs2+270n} {a2} {trs2+tend} {a2} {trs2+tend+20n} 0
+ {trs3+250n} 0 {trs3+270n} {a3} {trs3+tend} {a3} {trs3+tend+20n} 0
+ {trs4+250n} 0 {trs4+270n} {a4} {trs4+tend} {a4} {trs4+tend+20n} 0
+ {trs5+250n} 0 {trs5+270n} {a5} {trs5+tend} {a5} {trs5+tend+20n} 0
+ {trs6+250n} 0 {trs6+270n} {a6} {trs6+tend} {a6} {trs6+tend+20n} 0
+ {trs7+250n} 0 {trs7+270n} {a7} {trs7+tend} {a7} {trs7+tend+20n} 0
+ {trs8+250n} 0 {trs8+270n} {a8} {trs8+tend} {a8} {trs8+tend+20n} 0
+ {trs9+250n} 0 {trs9+270n} {a9} {trs9+tend} {a9} {trs9+tend+20n} 0
+ {trs10+250n} 0 {trs10+270n} {a10} {trs10+tend} {a10} {trs10+tend+20n} 0
+ {trs11+250n} 0 {trs11+270n} {a11} {trs11+tend} {a11} {trs11+tend+20n} 0
+ {trs12+250n} 0 {trs12+270n} {a12} {trs12+tend} {a12} {trs12+tend+20n} 0)
* From a supply ramp bias-good sets when the lines start, so such a deck (vp_sel=1) takes the pulse
* from SEL, which the sequencer raises with reset and drops after the hold, instead of from the schedule.
RVPSEL sel vp_sel_rc 2k
CVPSEL vp_sel_rc 0 10p
BVP vp 0 V = {vp_sel} * {vpulse} * V(vp_sel_rc) / {vddl} + (1 - {vp_sel}) * V(vps)
BDET vdet_s 0 V = V(vref) - V(vp)
RDRV vdet_s vdet {rdrv}

* bench bolometer, conductance in uS for the line's net current with a 1.0 V pulse
VIN inet 0 PWL(
+ 0 {in1}
+ {trs2-2u} {in1} {trs2-2u+2n} {in2}
+ {trs3-2u} {in2} {trs3-2u+2n} {in3}
+ {trs4-2u} {in3} {trs4-2u+2n} {in4}
+ {trs5-2u} {in4} {trs5-2u+2n} {in5}
+ {trs6-2u} {in5} {trs6-2u+2n} {in6}
+ {trs7-2u} {in6} {trs7-2u+2n} {in7}
+ {trs8-2u} {in7} {trs8-2u+2n} {in8}
+ {trs9-2u} {in8} {trs9-2u+2n} {in9}
+ {trs10-2u} {in9} {trs10-2u+2n} {in10}
+ {trs11-2u} {in10} {trs11-2u+2n} {in11}
+ {trs12-2u} {in11} {trs12-2u+2n} {in12})
BGS gsch 0 V = 1 / (1 / min(max(100 * V(isk_held) + V(inet), 0.1), 1000) - rdrv_meg)
BBOLO col vdet I = V(col,vdet) * V(gsch) * 1e-6

* targets for the post-processing: net current fraction and MIM factor
VF fsch 0 PWL(
+ 0 {f1}
+ {trs2-2u} {f1} {trs2-2u+2n} {f2}
+ {trs3-2u} {f2} {trs3-2u+2n} {f3}
+ {trs4-2u} {f3} {trs4-2u+2n} {f4}
+ {trs5-2u} {f4} {trs5-2u+2n} {f5}
+ {trs6-2u} {f5} {trs6-2u+2n} {f6}
+ {trs7-2u} {f6} {trs7-2u+2n} {f7}
+ {trs8-2u} {f7} {trs8-2u+2n} {f8}
+ {trs9-2u} {f8} {trs9-2u+2n} {f9}
+ {trs10-2u} {f9} {trs10-2u+2n} {f10}
+ {trs11-2u} {f10} {trs11-2u+2n} {f11}
+ {trs12-2u} {f11} {trs12-2u+2n} {f12})
VMIM mimk 0 {mimk}

* In the sequencer's reset state (auto-zero) every switch on OUT and CB is open and the OUT cascodes are
* off, so both float and leakage takes them to VSS. Newton starts them there.
.nodeset v(xcol.out)=0 v(xcol.cb)=0 v(col)=1.2 v(vref)=1.2

* column line, 2 pF
XLINE col vss cparasitic c=2p

* the column and its next stage
XCOL col out_h vref iref isk_dump cref az rst sel trk rng filt bgood vddl vdd vss fbi_column
XNEXT out_h vss cap_cmim w=25.765u l=25.765u
