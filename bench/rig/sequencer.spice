* Column bench controls from the sequencer's RTL, clocked at 4 MHz. Include after rig/column_rig.spice.

* clock and reset, 4 MHz
VCLK clk 0 PULSE(0 {vddl} 125n 2n 2n 123n {tclk})
VRSTN rstn 0 PWL(0 0 200n 0 202n {vddl})
VRNG rng_s 0 PWL(
+ 0 {r1*vddl}
+ {trs2-35u} {r1*vddl} {trs2-35u+2n} {r2*vddl}
+ {trs3-35u} {r2*vddl} {trs3-35u+2n} {r3*vddl}
+ {trs4-35u} {r3*vddl} {trs4-35u+2n} {r4*vddl}
+ {trs5-35u} {r4*vddl} {trs5-35u+2n} {r5*vddl}
+ {trs6-35u} {r5*vddl} {trs6-35u+2n} {r6*vddl}
+ {trs7-35u} {r6*vddl} {trs7-35u+2n} {r7*vddl}
+ {trs8-35u} {r7*vddl} {trs8-35u+2n} {r8*vddl}
+ {trs9-35u} {r8*vddl} {trs9-35u+2n} {r9*vddl}
+ {trs10-35u} {r9*vddl} {trs10-35u+2n} {r10*vddl}
+ {trs11-35u} {r10*vddl} {trs11-35u+2n} {r11*vddl}
+ {trs12-35u} {r11*vddl} {trs12-35u+2n} {r12*vddl})
RRNG rng_s rng_in 1k

* sequencer, Icarus through d_cosim
* ngspice cuts trtol to 1 when XSPICE devices are present. The sequencer's edges are breakpoints anyway, so
* xtrtol restores the default of 7, which moved held values by at most 30 uV and saved 10 to 20 % of the time.
.options xtrtol=7
ain [clk rstn rng_in bgood] [d_clk d_rstn d_rng d_bgood] seq_in
.model seq_in adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=50p fall_delay=50p
aseq [d_clk d_rstn d_rng d_bgood] [d_cref d_az d_rst d_sel d_trk d_rngo d_valid d_sync d_filt] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["fbi_seq.vvp"]

* ngspice lowercases d_cosim's file name, so a checkout under a path with capitals would lose the
* sequencer. d_cosim gets a name in the run folder, linked to the build before the first analysis. The
* build is the deck variant with a 64-cycle first auto-zero: the operating point has already settled the
* store, which the product's 1024 cycles do from a supply ramp.
.control
shell ln -sf $ROOT/build/rtl/fbi_seq_deck.vvp fbi_seq.vvp
.endc
aout [d_cref d_az d_rst d_sel d_trk d_rngo d_valid d_sync d_filt] [q_cref q_az s_rst s_sel s_trk s_rng valid sync
+ q_filt] seq_out
.model seq_out dac_bridge out_low=0 out_high={vddl} t_rise=200p t_fall=200p

* XSPICE gives d_cosim's outputs as 0 at the operating point, before Icarus has applied the reset. The
* sequencer's reset state (auto-zero) is forced here until its first clock edge has set it, so that the
* operating point solves the auto-zero loop.
VPOR por 0 PWL(0 {vddl} 300n {vddl} 302n 0)
BPORC s_cref 0 V = max(V(q_cref), V(por))
BPORA s_az 0 V = max(V(q_az), V(por))

* Decks that start from a solved operating point hold the filter in until the deck build has raised FILT,
* 2.63 us in when bias-good is high from t = 0. A deck that ramps the supply sets tfiltpor=0.
.param tfiltpor=3u
BPORF s_filt 0 V = max(V(q_filt), (time < {tfiltpor}) ? {vddl} : 0)
