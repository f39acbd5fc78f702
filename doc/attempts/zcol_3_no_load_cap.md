# COL impedance, attempt 3: no compensation capacitor on OUT

The zcol rows need COL's impedance at most R_bolo / 40 = 2.5 kOhm while integrating. The impedance is about
(1 + C_L / C_int) / g_m, so a smaller load on OUT lowers it as well as more g_m does.

Change: the 1.0 pF capacitor from OUT to VSS, then part of the OTA's compensation, taken out
(spice/fbi_ota.spice, schematic, before the core was drawn).

Run: `tools/run_deck.sh bench/ratio.sp tt_3v3_27` for the range ratio and `bench/pm.sp` at tt_3v3_27,
ss_3v0_m40 and ff_3v6_85 for the phase margin (schematic).

Result: about 7 % less impedance (still above 2.5 kOhm at tt and ss) and a nominal range ratio of 2.983, but
phase margins of 57.6, 55.5 and 57.8 degrees at tt, ss and ff against the specification's 60.

Outcome: rejected. The OTA now carries 88 fF from the load mirror's cascode source to VDD and, on the
extracted core, 0.4 pF from OUT to VSS, which the phase margin rows need.
