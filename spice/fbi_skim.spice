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
XM3A gate IREF dref VDD sg13_hv_pmos w=80u l=1u ng=8 ; cascode unit, moderate inversion for headroom
XM3B gate IREF dref VDD sg13_hv_pmos w=80u l=1u ng=8 ; cascode unit
XM3C gate IREF dref VDD sg13_hv_pmos w=80u l=1u ng=8 ; cascode unit

* The 30 uA through XRC sets the cascode gates 0.12 V below the mirror gate, so the
* IREF pin sits at 0.31 V at ss_3v0_m40 where a real sink can hold it. XM2 keeps
* 0.15 V, about 7 U_T at -40 C in weak inversion, and the cascode takes the rest.
XRC gate IREF VDD rppd w=2u l=30u b=0 ; 3.9 k, 0.12 V level shift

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
XM4 steer IREF dout VDD sg13_hv_pmos w=80u l=1u ng=8 ; cascode, same density as XM3

* steering
XSO OUT SELB steer steer sg13_hv_pmos w=10u l=0.45u ng=2 ; 15 mV drop at 10 uA
XSD DUMP SEL steer steer sg13_hv_pmos w=10u l=0.45u ng=2 ; matches XSO

* gate bypass to VDD
XCG1 gate VDD cap_cmim w=40u l=40u ; 2.4 pF, keeps the gate on VDD ripple past the IREF wiring
XCG2 gate VDD cap_cmim w=40u l=40u ; 2.4 pF
XCG3 gate VDD cap_cmim w=40u l=40u ; 2.4 pF
XCG4 gate VDD cap_cmim w=40u l=40u ; 2.4 pF
.ends fbi_skim
