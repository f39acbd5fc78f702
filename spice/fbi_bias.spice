* fbi_bias: beta multiplier with start-up, bias sinks and 1.2 V reference
.subckt fbi_bias IB_OTA IB_SH VREF BGOOD FILT VDDL VDD VSS

* core mirror, degenerated against its own noise
* The resistor wells and the gate capacitor go to VDD, so 1 MHz ripple on VDD moves the
* whole PMOS side together and leaves the core current alone.
XRPA VDD srca VDD rhigh w=1u l=220u b=0 ; 0.3 V at 1 uA
XRPB VDD srcb VDD rhigh w=1u l=220u b=0 ; matches XRPA
XMPA ngate pgate srca VDD sg13_hv_pmos w=4u l=4u ng=1 ; 1 uA unit, long L for matching
XMPB pgate pgate srcb VDD sg13_hv_pmos w=4u l=4u ng=1 ; 1 uA unit
XCPG pgate VDD cap_cmim w=20u l=20u ; 0.6 pF, a larger one slows the start-up at ss

* core pair, 8:1 in weak inversion
XMN1 ngate ngate VSS VSS sg13_hv_nmos w=20u l=2u ng=2 ; 1 uA unit, weak inversion
XMN2A pgate ngate core VSS sg13_hv_nmos w=20u l=2u ng=2 ; unit of the 8x device
XMN2B pgate ngate core VSS sg13_hv_nmos w=20u l=2u ng=2 ; unit
XMN2C pgate ngate core VSS sg13_hv_nmos w=20u l=2u ng=2 ; unit
XMN2D pgate ngate core VSS sg13_hv_nmos w=20u l=2u ng=2 ; unit
XMN2E pgate ngate core VSS sg13_hv_nmos w=20u l=2u ng=2 ; unit
XMN2F pgate ngate core VSS sg13_hv_nmos w=20u l=2u ng=2 ; unit
XMN2G pgate ngate core VSS sg13_hv_nmos w=20u l=2u ng=2 ; unit
XMN2H pgate ngate core VSS sg13_hv_nmos w=20u l=2u ng=2 ; unit
XR1 core VSS VSS rppd w=1u l=246u b=0 ; 64 k sets 1.1 uA from n VT ln 8

* start-up
XMSP sense VSS VDD VDD sg13_hv_pmos w=0.3u l=30u ng=1 ; pull-up, about 1 uA; at l=100u it was too weak at -40 C for the operating point to solve
XMSN sense ngate VSS VSS sg13_hv_nmos w=80u l=2u ng=8 ; four units, overpowers XMSP once the core runs
XMSI pgate sense ngate VSS sg13_hv_nmos w=1u l=1u ng=1 ; kicks the core when sense is high

* reference branch, 2 uA: VBE plus PTAT drop, then a replica of the follower VGS
XRPC1 VDD srcc VDD rhigh w=1u l=220u b=0 ; matches XRPA
XRPC2 VDD srcc VDD rhigh w=1u l=220u b=0 ; matches XRPA
XMPC1 replica pgate srcc VDD sg13_hv_pmos w=4u l=4u ng=1 ; unit
XMPC2 replica pgate srcc VDD sg13_hv_pmos w=4u l=4u ng=1 ; unit
XMRA replica replica ptat VSS sg13_hv_nmos w=8u l=4u ng=2 ; follower replica, same density as XMF, area for 1/f
XMRB replica replica ptat VSS sg13_hv_nmos w=8u l=4u ng=2 ; follower replica
XR2 ptat vbe VSS rppd w=1u l=985u b=0 ; PTAT drop, about 0.5 V
XQ1 vbe vbe VSS VSS npn13G2 Nx=1 selft=0 ; VBE at 2 uA; self-heating off, 5 mK here, and its thermal node stalls the operating point at -40 C

* follower gate filter
XRF replica filtered VSS rhigh w=0.5u l=6760u b=0 ; 20 M, 1.6 kHz with XCF
XCF1 filtered VSS cap_cmim w=40u l=40u ; 2.4 pF
XCF2 filtered VSS cap_cmim w=40u l=40u ; 2.4 pF

* The sequencer shorts XRF until the bias is good and a count has passed (FILT low),
* so VREF comes up with the core and the filter then starts from replica.
XMSW filtered FILT replica VDD sg13_hv_pmos w=0.5u l=0.5u ng=1 ; bypass, tens of k on, small so its release moves filtered little

* follower
XMF VDD filtered VREF VSS sg13_hv_nmos w=8u l=4u ng=2 ; 1.1 uA, area for 1/f
XRS VREF VSS VSS rhigh w=1u l=770u b=0 ; 1.1 uA follower load, quieter than a mirror
XCD1 VREF VSS cap_cmim w=40u l=40u ; 2.4 pF unit, three narrow the follower's noise band
XCD2 VREF VSS cap_cmim w=40u l=40u ; unit
XCD3 VREF VSS cap_cmim w=40u l=40u ; unit

* outputs, cascoded from VREF
XMO1 cota ngate VSS VSS sg13_hv_nmos w=20u l=2u ng=2 ; 1 uA unit
XMO2 cota ngate VSS VSS sg13_hv_nmos w=20u l=2u ng=2 ; 1 uA unit
XMO3 cota ngate VSS VSS sg13_hv_nmos w=20u l=2u ng=2 ; 1 uA unit
XMO4 cota ngate VSS VSS sg13_hv_nmos w=20u l=2u ng=2 ; 1 uA unit
XMO5 cota ngate VSS VSS sg13_hv_nmos w=20u l=2u ng=2 ; 1 uA unit
XMO6 csh ngate VSS VSS sg13_hv_nmos w=20u l=2u ng=2 ; 1 uA unit
XMKO IB_OTA VREF cota VSS sg13_hv_nmos w=20u l=1u ng=2 ; cascode, keeps 0.4 V on the mirror
XMKS IB_SH VREF csh VSS sg13_hv_nmos w=4u l=1u ng=1 ; cascode, same density as XMKO

* Supply sense: VDD / 1.28 against replica, about 2.8 V rising and 2.6 V falling. While the
* supply is too low for the reference branch, replica sits within 0.5 V of VDD, so the sense
* reads low at every lower VDD.
XRD1A VDD dtop VSS rhigh w=0.5u l=193u b=0 ; 0.57 M, shorted once good for the hysteresis
XRD1B dtop vdiv VSS rhigh w=0.5u l=700u b=0 ; 2.1 M
XRD2 vdiv VSS VSS rhigh w=0.5u l=3164u b=0 ; 9.4 M, about 0.25 uA through the divider
XMCT ctail ngate VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; 50 nA tail
XMCA cleft replica ctail VSS sg13_hv_nmos w=4u l=2u ng=1 ; input pair
XMCB cright vdiv ctail VSS sg13_hv_nmos w=4u l=2u ng=1 ; input pair
XMCL cleft cleft VDD VDD sg13_hv_pmos w=2u l=2u ng=1 ; mirror load
XMCR cright cleft VDD VDD sg13_hv_pmos w=2u l=2u ng=1 ; mirror load
XMCO vok cright VDD VDD sg13_hv_pmos w=2u l=2u ng=1 ; output stage, high when vdiv is above replica
XMCS vok ngate VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; 50 nA pull-down, low while the core is off
XMVN vokb vok VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 ; inverter
XMVP vokb vok VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 ; inverter
XMHY dtop vokb VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 ; hysteresis switch

* Delay: dly rides on VDD through XCDL, so it starts high on any ramp, and a 3 nA sink takes it
* down to the inverter's threshold 200 to 370 us after the supply is good.
XCDL VDD dly cap_cmim w=28.285u l=28.285u ; 1.2 pF
XMDP dly vok VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 ; holds dly at VDD while the supply is low
XMDN dly ngate VSS VSS sg13_hv_nmos w=2u l=36u ng=1 ; 1/360 of XMN1, wide and long so the delay spreads less over the corners
XMJP bgh dly VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1 ; long, limits the crowbar while dly passes slowly
XMJN bgh dly VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 ; long

* bias-good to the 1.2 V side: a thick-oxide inverter on VDDL, then a core inverter
XMKN bgl bgh VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; takes the 3.3 V gate
XMKP bgl bgh VDDL VDDL sg13_hv_pmos w=2u l=0.45u ng=1 ; holds bgl high while VDD is off
XMLN BGOOD bgl VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; output inverter
XMLP BGOOD bgl VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 ; output inverter
.ends fbi_bias
