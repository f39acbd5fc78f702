* fbi_skim: degenerated 3:1 PMOS skimming source with steering
.subckt fbi_skim OUT DUMP IREF SEL SELB VDD VSS

* The degeneration resistors sit on an n-well tied to VDD (bn = VDD). Their
* substrate capacitance would otherwise draw about 90 nA of 1 MHz ripple.

* reference degeneration
XRR1 VDD ref1 VDD rppd w=8u l=375.7u b=0 ; 12.2 k unit, 1.1 V at 30 uA over three, four times the output unit area for 1/f
XRR2 ref1 ref2 VDD rppd w=8u l=375.7u b=0 ; 12.2 k unit
XRR3 ref2 sref VDD rppd w=8u l=375.7u b=0 ; 12.2 k unit

* reference diode
XM1A dref gate sref VDD sg13_hv_pmos w=320u l=8u ng=32 ; one output unit, gate area for 1/f
XM1B dref gate sref VDD sg13_hv_pmos w=320u l=8u ng=32 ; one output unit
XM1C dref gate sref VDD sg13_hv_pmos w=320u l=8u ng=32 ; one output unit
XM3A gate IREF dref VDD sg13_hv_pmos w=60u l=0.5u ng=6 ; cascode unit, short for a low VSG (see XRC)
XM3B gate IREF dref VDD sg13_hv_pmos w=60u l=0.5u ng=6 ; cascode unit
XM3C gate IREF dref VDD sg13_hv_pmos w=60u l=0.5u ng=6 ; cascode unit

* The IREF pin sits one cascode VSG and XM2's VSD below XM2's source and follows VDD,
* so supply ripple takes it lower. The cascodes are at 0.5 um, the shortest length
* rated for 3.3 V, where threshold roll-off lowers their VSG by 75 mV against 1 um at
* ss_3v0_m40, and the small XRC hands that to the pin (0.38 V at ss_3v0_m40 while XM2
* keeps 0.156 V). They are only 60 um wide because XM4's drain capacitance to the VDD
* well and to its gate couples supply ripple into OUT (9.3 nA at 1 MHz at ss_3v0_m40,
* 10.7 nA at 80 um).
XRC gate IREF VDD rppd w=2u l=14u b=0 ; 1.8 k, 0.05 to 0.06 V level shift

* output degeneration
XRO1 VDD out1 VDD rppd w=4u l=188u b=0 ; 12.2 k unit, nine for the 3:1 ratio
XRO2 out1 out2 VDD rppd w=4u l=188u b=0 ; 12.2 k unit
XRO3 out2 out3 VDD rppd w=4u l=188u b=0 ; 12.2 k unit
XRO4 out3 out4 VDD rppd w=4u l=188u b=0 ; 12.2 k unit
XRO5 out4 out5 VDD rppd w=4u l=188u b=0 ; 12.2 k unit
XRO6 out5 out6 VDD rppd w=4u l=188u b=0 ; 12.2 k unit
XRO7 out6 out7 VDD rppd w=4u l=188u b=0 ; 12.2 k unit
XRO8 out7 out8 VDD rppd w=4u l=188u b=0 ; 12.2 k unit
XRO9 out8 sout VDD rppd w=4u l=188u b=0 ; 12.2 k unit

* output pair
XM2 dout gate sout VDD sg13_hv_pmos w=320u l=8u ng=32 ; 10 uA, same density as XM1, area for 1/f
XM4 steer IREF dout VDD sg13_hv_pmos w=60u l=0.5u ng=6 ; cascode, same density as XM3

* steering
XSO OUT SELB steer steer sg13_hv_pmos w=10u l=0.45u ng=2 ; 15 mV drop at 10 uA
XSD DUMP SEL steer steer sg13_hv_pmos w=10u l=0.45u ng=2 ; matches XSO

* gate bypass to VDD
XCG1 gate VDD cap_cmim w=40u l=40u ; 2.4 pF, keeps the gate on VDD ripple past the IREF wiring
XCG2 gate VDD cap_cmim w=40u l=40u ; 2.4 pF
XCG3 gate VDD cap_cmim w=40u l=40u ; 2.4 pF
XCG4 gate VDD cap_cmim w=40u l=40u ; 2.4 pF
.ends fbi_skim
