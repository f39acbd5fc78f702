* fbi_sh: track and hold with a PMOS source follower
.subckt fbi_sh IN OUT TRK TRKB IBIAS VDD VSS

* track switch
XMTN IN TRK HOLD VSS sg13_hv_nmos w=0.5u l=0.45u ng=1   ; small for a low pedestal, R_on times C_h stays under 30 ns
XMTP IN TRKB HOLD VDD sg13_hv_pmos w=1u l=0.4u ng=1     ; twice the NMOS width so channel charges roughly cancel

* hold capacitor
XCH HOLD VSS cap_cmim w=25.765u l=25.765u               ; 1 pF, top plate on the hold node

* bias mirror, 1 uA in
* Each device sits on 75 mV of rhigh, which divides the bias line's noise and ripple by about three.
* More drop starves the copies at the top of the swing at ss.
* The resistor wells go to VDD so their substrate capacitance carries no ripple into the sources.
XRB VDD srcb VDD rhigh w=1u l=55u b=0                    ; 75 k
XRS1 VDD src1 VDD rhigh w=1u l=55u b=0                   ; matches XRB
XRS2 VDD src2 VDD rhigh w=1u l=55u b=0                   ; matches XRB
XMB IBIAS IBIAS srcb VDD sg13_hv_pmos w=10u l=2u ng=1    ; wide, so the copies need only 0.1 V above their resistors
XMS1 OUT gate src1 VDD sg13_hv_pmos w=10u l=2u ng=1      ; 1 uA each, two make the 2 uA follower current
XMS2 OUT gate src2 VDD sg13_hv_pmos w=10u l=2u ng=1      ; copy

* gate filter to VDD, 80 kHz
XRF IBIAS gate VDD rhigh w=0.5u l=368u b=0               ; 1 M
XCF1 gate VDD cap_cmim w=25.765u l=25.765u               ; 1 pF
XCF2 gate VDD cap_cmim w=25.765u l=25.765u               ; 1 pF

* follower
XMF VSS HOLD OUT OUT sg13_hv_pmos w=40u l=1u ng=4       ; deep weak inversion, well on source for unit gain
XCO OUT VSS cap_cmim w=25.765u l=25.765u                ; 1 pF, halves the follower's noise bandwidth with the next stage

.ends fbi_sh
