* fbi_switches: reset, auto-zero, range and park transmission gates
.subckt fbi_switches OUT COL VREF CB RST RSTB CREF CREFB RNG RNGB VDD VSS

* reset, OUT to COL
XMRN COL RST OUT VSS sg13_hv_nmos w=4u l=0.45u ng=2    ; 0.6 kOhm keeps the reset loop pole near 70 MHz, COL on the inner drain
XMRP COL RSTB OUT VDD sg13_hv_pmos w=2u l=0.4u ng=1    ; trims the NMOS charge, no wider because its drain leaks into COL when hot
XMRD COL RSTB COL VSS sg13_hv_nmos w=1.5u l=0.45u ng=1  ; dummy a bit under half size, takes back the NMOS charge left on COL

* auto-zero, COL to VREF
* Its resistance is in series with the input during auto-zero, so its noise lands on the store.
XMCN COL CREF VREF VSS sg13_hv_nmos w=2u l=0.45u ng=1    ; 2 um keeps its noise well under the OTA's
XMCP COL CREFB VREF VDD sg13_hv_pmos w=6u l=0.4u ng=1    ; three times the NMOS so their charges cancel, kick 0.3 mV

* range, CB to COL
XMGN COL RNG CB VSS sg13_hv_nmos w=10u l=0.45u ng=4    ; 0.25 kOhm puts the C_B zero past 80 MHz, edges fall in auto-zero
XMGP COL RNGB CB VDD sg13_hv_pmos w=1u l=0.4u ng=1     ; narrow for leakage, COL sits at 1.2 V where the NMOS conducts

* park, CB to OUT while RNG is low
XMKN CB RNGB OUT VSS sg13_hv_nmos w=0.5u l=0.45u ng=1  ; carries no signal current, passes the low half of OUT
XMKP CB RNG OUT VDD sg13_hv_pmos w=1u l=0.4u ng=1      ; passes the high half of OUT, down to 3.0 V VDD

.ends fbi_switches
