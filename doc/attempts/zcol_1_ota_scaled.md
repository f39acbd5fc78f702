# COL impedance, attempt 1: the OTA scaled by 1.6

The zcol rows hold COL's impedance while integrating to R_bolo / 40 = 2.5 kOhm. It is about
(1 + C_L / C_int) / g_m, so the rows need g_m near 560 uS at every corner.

Change: every device of the recycling folded-cascode OTA (spice/fbi_ota.spice) scaled in width and current by
1.6, on the schematic, before the core was drawn.

Run: `tools/run_deck.sh bench/block/ota_dc.sp CORNER` for g_m and the bias, and `bench/pm.sp` for the phase
margin, at tt_3v3_27 (schematic).

Result: g_m 591 uS from 52 uA, which would meet the impedance rows, but the phase margin fell to 51 degrees
against the specification's 60, and the supply grew by 16 uA, which the column's 90 uA at typical cannot take
(the column draws 85 uA with the OTA at 36 uA).

Outcome: rejected. The OTA kept its 36 uA and 373 uS at tt.
