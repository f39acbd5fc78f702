* fbi_core: the drawn integrator core, OTA, switches and capacitor bank with their wiring
* Each OTA output reaches its net through a small rsil (RBOUT, RBAZN), and the ports on both sides of each
* let the stability bench break the loops on the extracted core.
.subckt fbi_core COL OUT OTA_OUT CB AZN OTA_AZN VREF AZ AZB IBIAS RST RSTB CREF CREFB RNG RNGB VDD VSS
XOTA OTA_OUT OTA_AZN COL VREF AZ AZB IBIAS VDD VSS fbi_ota
XSW  OUT COL VREF CB RST RSTB CREF CREFB RNG RNGB VDD VSS fbi_switches
XCAP COL OUT CB AZN VREF fbi_capbank

* break points
XRBOUT OTA_OUT OUT VSS rsil w=2u l=2u b=0  ; about 11 Ohm
XRBAZN OTA_AZN AZN VSS rsil w=2u l=2u b=0  ; about 11 Ohm
.ends fbi_core
