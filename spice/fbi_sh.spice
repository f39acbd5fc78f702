* fbi_sh: track and hold with a PMOS source follower
.subckt fbi_sh IN OUT TRK TRKB IBIAS VDD VSS

* track switch
XMTN IN TRK HOLD VSS sg13_hv_nmos w=0.5u l=0.45u ng=1   ; small for a low pedestal, R_on times C_h stays under 30 ns
XMTP IN TRKB HOLD VDD sg13_hv_pmos w=1u l=0.4u ng=1     ; twice the NMOS width so channel charges roughly cancel

* hold capacitor
XCH HOLD VSS cap_cmim w=25.765u l=25.765u               ; 1 pF, top plate on the hold node

* bias mirror, 1 uA in
XMB IBIAS IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1    ; wide so the copies saturate within 0.2 V of VDD
XMS1 OUT IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1     ; 1 uA each, two make the 2 uA follower current
XMS2 OUT IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1     ; copy

* follower
XMF VSS HOLD OUT OUT sg13_hv_pmos w=40u l=1u ng=4       ; deep weak inversion, well on source for unit gain

.ends fbi_sh
