* fbi_ota: recycling folded-cascode OTA with a nulling port
.subckt fbi_ota OUT AZN INN INP AZ AZB IBIAS VDD VSS

* Every PMOS current source is a self-cascode pair (a long bottom device in triode under a wide top
* device) with both gates on IBIAS, and the PMOS cascodes use the same line, so the 5 uA reference
* sets every PMOS bias with no second branch.

* reference, 5 uA into IBIAS
XP1 ref_mid IBIAS VDD VDD sg13_hv_pmos w=5u l=6u ng=5        ; five 1 uA units, about 0.2 V in triode
XP2 IBIAS IBIAS ref_mid VDD sg13_hv_pmos w=20u l=2u ng=5     ; top of each unit, same density as the PMOS cascodes

* tail, 24 uA
XP3 tail_mid IBIAS VDD VDD sg13_hv_pmos w=24u l=6u ng=24     ; 24 reference units
XP4 tail IBIAS tail_mid VDD sg13_hv_pmos w=96u l=2u ng=24    ; 24 reference units

* main pair
* The direct devices (a) fold straight into the output branches. The recycled devices (b) feed a 1:3 mirror
* on the opposite side, so each b device counts three times and the output branches stay at about 3.5 uA.
XP5 fold_left INP tail tail sg13_hv_pmos w=460u l=0.5u ng=46    ; a side, 8.5 uA, weak inversion for gm/Id 24
XP6 mirror_p INP tail tail sg13_hv_pmos w=200u l=0.5u ng=20     ; b side, 3.5 uA at the same density
XP7 fold_right INN tail tail sg13_hv_pmos w=460u l=0.5u ng=46   ; a side
XP8 mirror_n INN tail tail sg13_hv_pmos w=200u l=0.5u ng=20     ; b side

* recycling mirrors, 1:3
XN14 mirror_p casc_n diode_p VSS sg13_hv_nmos w=60u l=2u ng=1   ; holds the diode drain at the folding node level, so 1:3 holds at L = 1 um
XN1 diode_p mirror_p VSS VSS sg13_hv_nmos w=2u l=1u ng=1        ; short for a mirror pole above 100 MHz
XN2 fold_right mirror_p VSS VSS sg13_hv_nmos w=6u l=1u ng=3     ; three diode units
XN15 mirror_n casc_n diode_n VSS sg13_hv_nmos w=60u l=2u ng=1   ; as XN14
XN3 diode_n mirror_n VSS VSS sg13_hv_nmos w=2u l=1u ng=1        ; as XN1
XN4 fold_left mirror_n VSS VSS sg13_hv_nmos w=6u l=1u ng=3      ; three diode units

* nulling pair
* It feeds the mirror inputs, so its correction reaches the folding nodes three times over and 1 uA of
* tail covers AZN = VREF +- 0.3 V.
XP9 null_mid IBIAS VDD VDD sg13_hv_pmos w=1u l=6u ng=1                        ; one reference unit
XP10 null_tail IBIAS null_mid VDD sg13_hv_pmos w=4u l=2u ng=1                 ; one reference unit
XR1 null_tail null_source_n VSS rhigh w=0.5u l=50u b=0                        ; 140 k, sets g_m about 1/64 of the main pair
XR2 null_tail null_source_p VSS rhigh w=0.5u l=50u b=0                        ; 140 k
XP11 mirror_n AZN null_source_n null_tail sg13_hv_pmos w=4u l=2u ng=1         ; small, the resistors set the gain
XP12 mirror_p INP null_source_p null_tail sg13_hv_pmos w=4u l=2u ng=1         ; small

* output branch mirror
XP13 load_left load_gate VDD VDD sg13_hv_pmos w=4u l=1u ng=1     ; 3.5 uA in 0.3 V, short to keep its pole high
XP14 load_right load_gate VDD VDD sg13_hv_pmos w=4u l=1u ng=1    ; matches XP13
XP15 load_gate IBIAS load_left VDD sg13_hv_pmos w=6u l=2u ng=1   ; cascode at the reference density
XN5 load_gate casc_n fold_left VSS sg13_hv_nmos w=40u l=2u ng=1  ; weak inversion, low drop at the folding node

* OUT cascodes
XP16 OUT pc_out load_right VDD sg13_hv_pmos w=6u l=2u ng=1       ; as XP15
XN6 OUT nc_out fold_right VSS sg13_hv_nmos w=40u l=2u ng=1       ; as XN5, sets A0 at the low end of the swing

* AZN cascodes
XP17 AZN pc_az load_right VDD sg13_hv_pmos w=6u l=2u ng=1        ; copy of XP16
XN7 AZN nc_az fold_right VSS sg13_hv_nmos w=40u l=2u ng=1        ; copy of XN6

* NMOS cascode bias
XP18 nb_mid IBIAS VDD VDD sg13_hv_pmos w=1u l=6u ng=1            ; one reference unit
XP19 casc_n IBIAS nb_mid VDD sg13_hv_pmos w=4u l=2u ng=1         ; one reference unit
XN8 casc_n casc_n casc_n_mid VSS sg13_hv_nmos w=16u l=2u ng=1    ; cascode density at 1 uA
XN9 casc_n_mid casc_n VSS VSS sg13_hv_nmos w=1u l=4u ng=1        ; triode, puts the folding nodes near 0.2 V
XC1 casc_n VSS cap_cmim w=10u l=10u                              ; 0.15 pF against coupling from the gate switches
XC2 VDD IBIAS cap_cmim w=10u l=10u                               ; 0.15 pF, keeps IBIAS on VDD for ripple

* cascode gate steering
* A deselected cascode has its gate on the rail, so its output holds its charge.
XP20 pc_out AZ IBIAS VDD sg13_hv_pmos w=1u l=0.5u ng=1     ; small, only moves a gate
XP21 pc_out AZB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1      ; small
XN10 nc_out AZB casc_n VSS sg13_hv_nmos w=1u l=0.5u ng=1   ; small
XN11 nc_out AZ VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1       ; small
XP22 pc_az AZB IBIAS VDD sg13_hv_pmos w=1u l=0.5u ng=1     ; small
XP23 pc_az AZ VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1        ; small
XN12 nc_az AZ casc_n VSS sg13_hv_nmos w=1u l=0.5u ng=1     ; small
XN13 nc_az AZB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1       ; small

.ends fbi_ota
