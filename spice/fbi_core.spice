* fbi_core: the drawn integrator core, OTA, switches and capacitor bank with their wiring
* The OTA's two outputs (OTA_OUT, OTA_AZN) stop at the core's edge beside OUT and AZN, and fbi_column joins
* each pair. The stability bench cuts them there, so the loops can be broken on the extracted core.
.subckt fbi_core COL OUT OTA_OUT CB AZN OTA_AZN VREF AZ AZB IBIAS RST RSTB CREF CREFB RNG RNGB VDD VSS
XOTA OTA_OUT OTA_AZN COL VREF AZ AZB IBIAS VDD VSS fbi_ota
XSW  OUT COL VREF CB RST RSTB CREF CREFB RNG RNGB VDD VSS fbi_switches
XCAP COL OUT CB AZN VREF fbi_capbank
.ends fbi_core
