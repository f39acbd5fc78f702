# COL impedance, attempt 2: 1:3 recycling mirrors

The zcol rows need g_m near 560 uS at every corner (COL impedance about (1 + C_L / C_int) / g_m against
R_bolo / 40 = 2.5 kOhm).

Change: the recycling folded cascode's NMOS mirrors from 1:2 to 1:3, which recycles more of the input current
into the output at the same supply current (spice/fbi_ota.spice, schematic, before the core was drawn).

Run: `tools/run_deck.sh bench/block/ota_dc.sp CORNER` and `tools/run_deck.sh bench/block/ota_noise.sp CORNER`
at tt_3v3_27 (schematic).

Result: 14 % more g_m (about 425 uS at tt, still short of 560 uS), input noise 14.2 nV/rtHz against
12.5 nV/rtHz, and 5 dB less DC gain at the low end of the output swing, where A0 must stay at 10^4 or more
for the linearity rows.

Outcome: rejected. The impedance rows would still miss, and the noise row, the column's main figure, would
lose about 14 % of its OTA term.
