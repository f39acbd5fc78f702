* fagbolo-integrator column readout, top level
* The blocks are not included here: signoff supplies them, and tools/run_deck.py includes them.

.subckt fbi_column COL OUT_H VREF IREF ISK_DUMP CREF AZ RST SEL TRK RNG FILT BGOOD VDDL VDD VSS

* level shifters, 1.2 V to 3.3 V
XLCREF CREF cref_h crefb_h VDDL VDD VSS fbi_lvlshift
XLAZ   AZ   az_h   azb_h   VDDL VDD VSS fbi_lvlshift
XLRST  RST  rst_h  rstb_h  VDDL VDD VSS fbi_lvlshift
XLSEL  SEL  sel_h  selb_h  VDDL VDD VSS fbi_lvlshift
XLTRK  TRK  trk_h  trkb_h  VDDL VDD VSS fbi_lvlshift
XLRNG  RNG  rng_h  rngb_h  VDDL VDD VSS fbi_lvlshift
XLFILT FILT filt_h filtb_h VDDL VDD VSS fbi_lvlshift

* bias and reference
XBIAS ib_ota ib_sh VREF BGOOD filt_h VDDL VDD VSS fbi_bias

* integrator core, drawn; its OTA outputs reach OUT and AZN through the core's break resistors
XCORE COL out ota_out cb azn ota_azn VREF az_h azb_h ib_ota rst_h rstb_h cref_h crefb_h rng_h rngb_h VDD VSS fbi_core

* skimming source
XSKIM COL ISK_DUMP IREF sel_h selb_h VDD VSS fbi_skim

* sample-and-hold
XSH   out OUT_H trk_h trkb_h ib_sh VDD VSS fbi_sh

* estimated wire loads of the nets outside the drawn core
XWCOL  COL    VSS cparasitic c=20f   ; skim source to the core's edge
XWOUT  out    VSS cparasitic c=20f   ; core's edge to the track switch
XWVREF VREF   VSS cparasitic c=150f  ; reference across the column
XWIREF IREF   VSS cparasitic c=500f  ; reference current line from the bench edge
XWOH   OUT_H  VSS cparasitic c=50f   ; held output to the column edge
XWCR   cref_h VSS cparasitic c=15f   ; shifted controls, one per switch pair
XWAZ   az_h   VSS cparasitic c=15f
XWRS   rst_h  VSS cparasitic c=15f
XWSL   sel_h  VSS cparasitic c=15f
XWTK   trk_h  VSS cparasitic c=15f
XWRG   rng_h  VSS cparasitic c=15f
XWBG   BGOOD  VSS cparasitic c=50f   ; bias-good to the sequencer
XWFL   filt_h VSS cparasitic c=15f

.ends fbi_column
