* fbi_lvlshift: 1.2 V to 3.3 V level shifter with output buffers
.subckt fbi_lvlshift IN OUT OUTB VDDL VDD VSS

* input inverter on VDDL
XMIN INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1     ; drives only the two latch gates
XMIP INB IN VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1     ; roughly symmetric with the NMOS

* cross-coupled latch
XMN1 SETB IN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2      ; must overpower the PMOS with only VDDL on its gate
XMN2 SET INB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2      ; mirror of MN1
XMP1 SETB SET VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1      ; weak and long so the NMOS wins at ss, -40 C, VDDL 1.08 V
XMP2 SET SETB VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1      ; mirror of MP1

* output inverters on VDD
XMON OUT SETB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1     ; 50 fF of gate load in a few ns
XMOP OUT SETB VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1      ; matches the NMOS drive
XMBN OUTB SET VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1     ; same as OUT
XMBP OUTB SET VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1      ; same as OUT

.ends fbi_lvlshift
