# Design notes

Each entry is a failure met while building the column, with its cause and its fix. Figures name the run that
made them; "tt" is tt_3v3_27, "ss" ss_3v0_m40 and "ff" ff_3v6_85.

## Simulation set-up

**The operating point of the whole column did not converge.** ngspice's gmin and source stepping both failed
and fell back to a transient operating point, reporting a singular matrix at the internal nodes of the skim
source's rppd chain (r3_cmc). The skim source alone converged. Cause: the chain of series rppd segments with their
bodies on VDD, inside a column whose integrator has nodes tied only through switches. Fix: every column bench
sets `rshunt=1e12` (1 pA per volt on every node, 10 uV of output over 32 us at 4 pF). The benches also use gear
integration, because the default method showed a false step of up to 30 nA in the 10 uA skim current after each
SEL edge.

**The sequencer could not be restarted.** After `op` or `alterparam` and `reset`, d_cosim reported
"mismatched XSPICE/co-simulator input counts: 3/0" and the sequencer stopped. Cause: Icarus is loaded once per
ngspice process. Fix: each column deck runs exactly one transient. The skim current, which the bench needs before
it can schedule the bolometer, is read at ISK_DUMP during the first auto-zero and held by a bench sample-and-hold
(`HSKIM`, `SHOLD`, `CHOLD` in the rig); supply ripple is switched per line inside that one transient.

**The operating point had every switch open.** XSPICE gives d_cosim's outputs as 0 at the operating point,
before Icarus has applied its reset, so the column started with CREF and AZ open and the auto-zero loop unsolved.
Fix: the rig forces CREF and AZ high until the sequencer's first clock edge has set its reset state (`VPOR`),
so the operating point solves the auto-zero loop as the design intends.

**The bench bolometer returned NaN.** The conductance expression divided by the held skim current, which is zero
in the first Newton iterations. Fix: the expression clamps its argument between 0.1 and 1000 uA.

**The frozen integrate phase has no DC operating point.** With RST open the integrator has no DC path. Fix: the
noise bench ties OUT_H back to COL through a noiseless 1 GOhm and sets the bolometer by three Newton steps so that
OUT sits at VREF (about 10 mV off at tt). The budget undoes the resulting low-pass below 40 Hz exactly.

## OTA transconductance

The plan asked for g_m of at least 600 uS from about 25 uA. A second review showed that a recycling folded
cascode gives at most I / (2 n U_T), 370 uS from 25 uA. The OTA was rebudgeted at 36 uA with an unequal input
split (7.4 uA direct, 4.6 uA recycled devices per side, 1:2 mirror). The hv PMOS input reaches g_m / I_D of only
about 24 at L = 0.5 um, so the OTA gives 373 uS at tt, 464 uS at ss and 316 uS at ff
(`tools/run_deck.sh bench/block/ota_dc.sp CORNER`). Scaled up by 1.6 it gave 591 uS at 52 uA but only 51 degrees
of phase margin, and the column's supply row (90 uA) leaves the OTA about 40 uA. The loop gain L is therefore 27
at 4 pF instead of 40, so the gain error is about 4 % at 4 pF and 3 % at 12 pF. func_typ (5 %) holds with little
margin. The 1:3 mirror gave 14 % more g_m but more noise (14.2 against 12.5 nV/rtHz) and 5 dB less gain at the
low end of the swing, so 1:2 was kept.

## Readout noise

The first whole-column estimate was 690 uV at tt and 910 uV at ff
(`tools/run_deck.sh bench/noise.sp CORNER`, then `budget/noise.py`), against 650 uV at every corner. Its largest
terms at tt were the skim source (421 uV), the auto-zero store (413 uV, budgeted at 150) and the OTA (274 uV,
budgeted at 180). A per-device breakdown of the frozen auto-zero phase put 32 % in the OTA's recycling mirror
inputs, 18 % in the recycled input devices, 16 % in the NMOS mirrors, 13 % in the PMOS loads and 12 % in the CREF
switch; the nulling pair itself was negligible. The OTA's excess noise factor is about 3.5 rather than the 1.6 of
the plan, so n_f kT / (N C_az) came out more than twice the budget.

Attempts on the auto-zero and OTA terms, each at tt unless named, on one snapshot of the other blocks:

| Attempt | Change | Total (uV) | Outcome |
|---|---|---|---|
| 1 | nulling pair degeneration 100 k to 200 k | 655 | N 65 to 97; kept and taken further |
| 2 | NMOS mirrors four times the area | 628 | phase margin 55 degrees; rejected |
| 3 | mirrors w 4u l 4u | 620 | phase margin 57 degrees, A0 72.5 dB; rejected |
| 4 | mirrors w 6u l 3u | 644 | phase margin 57 to 60 degrees; needs compensation |
| 5 | PMOS loads w 6u l 1.5u | 667 | worse; rejected |
| 6 | CREF switch 2u/2u | 674 | kick 0.92 mV on a 1 mV budget; with a 6u PMOS the kick is 0.28 mV; kept |
| 7 | narrower NMOS cascodes | | A0 73 to 77 dB; rejected |
| 8 | extra capacitance at OUT | 602 | phase margin 61 degrees with 0.3 pF |
| 9 | nulling degeneration 300 k | 587 (ff 791) | N 129 |
| 10 | nulling degeneration 430 k | 573 (ff 770) | N 178, phase margin 61 to 63 degrees |
| 11 | input pair L 0.5 to 1 um | (ff 784) | g_m 349 uS; rejected |
| 12 | PMOS loads w 4u l 1u | 555 (ff 737) | phase margin 59.4 degrees at ss |
| 13 | C_az 32 to 48 pF (32,000 um2 of MIM) | 543 (ff 711) | kept |
| 14 | 1.0 pF from OUT to VSS | 542 (ff 710) | phase margin 61.6 / 63.5 / 63.7 degrees at ss / tt / ff; later replaced (see the range ratio) |

With the other blocks as they stood afterwards, the estimate was 506 uV at tt, which meets the stretch row, and
670 uV at ff, where the skim source alone gives 530 uV. The auto-zero and OTA terms at ff (306 and 242 uV) are now
about 90 % OTA flicker below 100 kHz, and more gate area there costs phase margin, which is 1.6 degrees above its
limit at ss. N is now 178 at tt (113 at ff, 288 at ss), so the auto-zero loop's time constant is 23 us at tt and
33 us at ss. Each 16-cycle auto-zero therefore only tracks drift, as intended; the operating point solves the
loop at t = 0. Note that the frozen auto-zero .noise treats the loop as closed all the time, while it is closed
for 16 of every 155 cycles. For white noise the time-sliced loop settles to the same variance, because it both
gathers and forgets noise only while closed, so the term stands as estimated.

### The hot fast corner

The estimate was still 673 uV at ff_3v6_85 against 650. The skim source gave 532 uV there and is at the floor
of its topology (the reference branch adds 1/K = 1/3 of the output branch's power), so the other terms had to
fall from 412 to under 373 uV: auto-zero 306, OTA 244, hold 89, bias 88 and reset 34 uV. The nulling ratio N,
measured at a fixed 5 uA bias in the noise bench, fell from 178 at tt to 113 at ff, because rhigh (-2300 ppm/K,
10 % low at bcs) degenerated the nulling pair while the main g_m fell 15 %. The stability bench, rebuilt on the
column's own wiring, showed 63.8 to 67.8 degrees of phase margin and 10.9 to 11.1 dB of gain margin, more phase
than the old OTA-only bench, so some of it could be spent on flicker.

Each attempt was run on a copy of the tree with `tools/run_deck.py bench/noise.sp CORNER` and
`budget/noise.py` (SIGNOFF_TEMP set to the corner's temperature) and `tools/run_deck.py bench/pm.sp CORNER`,
on the schematic before the core was drawn:

| Attempt | Change | N tt / ff / ss | Noise tt / ff (uV) | Worst PM / GM | Outcome |
|---|---|---|---|---|---|
| 1 | nulling degeneration rhigh 430 k to rppd 620 k (w 0.5 um, l 1190 um), the bias core's material | 201 / 162 / 263 | 505 / 655 | 63.8 deg / 11.1 dB | N held; auto-zero 306 to 260 uV at ff, but the bias term rose from 88 to 102 uV |
| 2 | recycling mirrors XN1 to XN4 from 6u/3u to 8u/4u | 178 / 113 / 296 | 496 / 652 | 59.9 deg / 13.4 dB | OTA 244 to 220 uV at ff, phase margin under 60 degrees at ff |
| 3 | 1 and 2, with the load-mirror zero XC3 from 0.09 to 0.12 pF | 201 / 162 / 263 | 493 / 637 | 61.8 deg / 10.7 dB | kept |

Two side runs: XC3 at 0.15 pF gave 63.4 degrees but 9.0 dB of gain margin, under the project's 10 dB; and the
rppd at w 1 um (l 2380 um) gave the same 637 uV as at w 0.5 um, so the rise of the bias term in attempt 1 is not
the resistor's flicker. Its cause was not traced. With attempt 3 the row is met at every corner on the
schematic, with 13 uV to spare at ff. The rppd resistors are 7.4 times longer than the rhigh ones, and the drawn
OTA grew from 228 to 260 um wide to hold them.

## Supply ripple

The first ripple bench gave 3.7 to 4.3 mV at tt (`bench/ripple.sp`), and most of it came from the bench: the
ripple was switched on per line with a step, and at 90 degrees the supply stepped by 50 mV during auto-zero. The
rig now ramps the ripple envelope down after the previous line is read and up again within 1 us each, during
auto-zero, and the held output is read 0.5 us after TRK falls (VALID rises after 0.25 us). The same column then
gave 1.15 mV at tt.

## Convergence at -40 C

**The operating point failed at ss_3v0_m40** in func, noise and ripple, with ngspice reporting "trouble with
xcol.xbias.xq1" (the npn13G2 of the reference) at the initial time point. Cause: the HBT's self-heating node.
Fix: the reference's npn runs with `selft=0`; at 2 uA and 0.8 V it would heat itself by about 5 mK. The column
decks then still failed with `rshunt=1e12` and converged with `rshunt=1e11` (10 pA per volt, 0.1 mV of output
offset over a line at 4 pF, the same in every line, so it cancels in gain, INL and ratio). In the frozen
integrate phase of the noise bench Newton settled with OUT railed at -40 C, so that deck sets `.nodeset` on OUT,
COL and VREF at 1.2 V.

## Reference and follower ripple

The 4.3 mV ripple shift at tt (`bench/ripple.sp`, with the stepped envelope) came mostly through the follower:
the bias core's PMOS gate followed VDD at only 0.76, so IB_SH rippled by 2.9 %, and the S/H mirror turned that
into follower current. The resistor wells and a 0.6 pF gate capacitor now go to VDD in the bias core (1.4 pF
slowed start-up at ss to 21 us, over its 20 us limit), the follower's current mirror is degenerated by 75 k
(150 k cost 1.48 mV of follower nonlinearity at ss) and its gate is filtered by 1 M and 2 pF to VDD. VREF has
7.2 pF of decoupling and OUT_H 1 pF. The bias term of the noise estimate fell from 148 to 70 uV and the hold term
from 135 to 75 uV at tt.

## Open items of the blocks

**IREF sat at 0.14 V at ss_3v0_m40** (0.71 V at tt, 1.29 V at ff), too low for a real 30 uA sink. The mirror
gate is at 0.44 V there: 3.0 V less 1.2 V of degeneration less 1.36 V of VSG with the well on VDD, and the
cascode gates (the IREF pin) sat 0.3 V below it. Putting the mirror wells on their sources would gain about
0.26 V but hangs the well capacitance on the degenerated sources, which then draw about 0.3 uA per pF of 1 MHz
ripple from the output. Cascode wells on their sources (tried) only moved the drop to the cascode, which then
sat in triode. Less degeneration costs skim noise, which is the largest term. Fix: the cascode level shift XRC
went from 9.4 k to 3.9 k (0.28 V to 0.12 V), which moves headroom from the mirror device to its cascode. The
IREF pin now sits at 0.314 V at ss_3v0_m40, 0.87 V at tt and 1.43 V at ff (`tools/run_deck.py
bench/block/skim_dc.sp CORNER`), and the mirror device XM2 keeps 0.15 V, about 7 U_T at -40 C, where a
weak-inversion device is saturated. The output resistance fell from 0.71 to 0.17 GOhm at ff, which moves the
skim current by 18 pA for a 3 mV step on COL, and the skim noise term did not move (532 uV at ff before and
after). func now prints the pin's lowest level over the run as `func.iref_v`, held by the project row
`iref_level` (at least 0.3 V at every corner).

**The reference sink's own noise** reaches COL at 1/9 of its power through the 3:1 mirror. A white sink noise
of 0.6 pA/rtHz adds 198 uV at tt and 221 uV at ff to the readout noise, which then reads 531 and 674 uV; at
0.3 pA/rtHz it adds 99 and 110 uV and the totals are 503 and 647 uV (`tools/run_deck.py bench/noise.sp CORNER
--param iref_noise_pa=D`, then `budget/noise.py` with SIGNOFF_TEMP set, schematic, before the core was drawn).
The datasheet therefore asks for at most 0.3 pA/rtHz up to 20 kHz. In signoff the reference stays ideal, as
the specification's bench has it.

**The skim source's 1/f** is 108 uV at tt against its 100 uV budget line after the reference resistors went to
four times the area; widening the output resistors as well reached 104 uV for another 8,500 um2 and was not
adopted.

**A0 at the low end of the swing** is 71 dB at ff (80 dB over the nominal 0.46 to 1.94 V swing), where the
architecture asked for 80 dB from VREF - 0.8 V. INL at ff is 0.02 %, so the shortfall does not show in a row.

## Range ratio and the load on OUT

After the noise work the range ratio fell from 2.980 to 2.984 (20 mismatch samples at tt) to 2.968 to 2.973, and
8 samples missed the 2.97 limit (`signoff run signoff/fbi_column.toml`, ratio bench). Cause: the 1.0 pF added
from OUT to VSS for phase margin raised C_L, and the ratio error of the finite loop gain is about
C_L / (6 pF g_m R_bolo), 1 % for C_L of 2.2 pF at g_m of 373 uS. Taking the capacitor out gave a nominal ratio of
2.983 (`tools/run_deck.sh bench/ratio.sp tt_3v3_27`) but phase margins of 57.6, 55.5 and 57.8 degrees at tt, ss
and ff (`bench/pm.sp`). Attempts to win the margin back at ss:

| Attempt | Change | Outcome |
|---|---|---|
| 1 | NMOS cascodes in two fingers | +0.8 degrees |
| 2 | cascodes 20u/1u, 30u/1.5u, 40u/1.5u | 64.8, 61.0 and 59.9 degrees for 6, 2.5 and 1 dB less A0 |
| 3 | cascodes 20u/2u | g_m 6 % lower, A0 4.7 dB lower |
| 4 | 2.6 uA more in the output branches | 58.1 degrees, A0 4.5 dB lower |
| 5 | 20 fF on each inner node in turn, to find the limiting pole | the load mirror's cascode source raises the margin |
| 6 | 50 to 400 fF at that node | 59.7 to 68.7 degrees up to 200 fF, 21 degrees at 400 fF |
| 7 | that capacitor with a series resistor | no better trade |

The OTA now carries 88 fF from the load mirror's cascode source to VDD in place of the 1 pF on OUT. No transistor
changed, so its operating point, g_m and A0 are as before. Phase margin is 61.6, 63.1 and 62.7 degrees at ss, tt
and ff, the nominal ratio 2.983 and func's error 3.3 % at tt. The gain margin fell to 9.9 dB at ss in
`bench/pm.sp` (8.4 dB with the column's real loads in a check deck outside the project), against about 15 dB
before. The noise estimate rose by about 3 uV at every corner, exactly as the signal gain did, so noise against
signal is unchanged. COL's impedance fell to 3.3 and 2.8 kOhm at tt in the two ranges.

## Stability in the column

The first pm bench judged the OTA alone, biased from an ideal 5 uA with 0.5 pF on OUT and no switches, skim
source or track switch. It now runs one copy of fbi_column's wiring (tests/test_decks.py holds it to the
schematic) with fbi_bias, the shifters driven by DC levels, the skim source and the sample-and-hold, and breaks
each loop at the core's OTA outputs. Each OTA output reaches its net through a small rsil drawn in the core
(RBOUT and RBAZN, about 11 ohm), and fbi_column gives OTA_OUT and OTA_AZN nets of their own. pm puts its
injection source across each resistor, which takes the resistor out of the loop, so the loops are broken on
the extracted core at a drawn point.
Three failures on the way:

- **The deck's own check caught a wrong operating point.** The first run printed OUT 5 mV from VREF in all
  three loops. The auto-zero loop's line had failed ("RHS v(outz) invalid", the vector was not saved) and left
  the previous value in place. Fix: OUT is saved in every loop, and the figure is set to 1e30 before each
  reading, so a failed reading stops the deck.
- **AZN floated in the integrate copies.** With AZ low only rshunt held the store, so the nulling pair sat far
  off balance. Fix: the store is held at VREF at DC (first by a 1 GH inductor, in the final deck by VSTORE
  through RJOIN, see "The column on the extracted core").
- **The operating point failed at ss_3v0_m40** ("Transient op failed", NaN in the recycling mirrors) once the
  bank had its 48 units of C_az. Nodesets on VREF, COL and the auto-zero store caused it; gear integration and
  nodesets on OUT alone converged at every corner on the schematic. The extracted core needed more (below).

The gain margin is printed as `pm.gm_integrate_db` and held by the project row `gm_integrate` (at least 10 dB).
The old bench's estimate of 57 to 59 degrees with the column's loads did not hold in the column itself: before
the noise work it gave 63.8 (ff) to 67.8 (ss) degrees and 10.9 to 11.1 dB (`tools/run_deck.py bench/pm.sp
CORNER`, schematic).

## Paths with capitals

ngspice lowercases the file name in d_cosim's sim_args, so a checkout under a folder named with capitals lost
the sequencer and func found no line. The rig now hands d_cosim the bare name fbi_seq.vvp and links it from the
build into the run folder in a `.control` block ahead of the deck's own, which ngspice runs before the first
analysis. `tests/test_decks.py` checks that every d_cosim name is a bare lowercase name that the rig links in.
From a copy of the tree at /tmp/Work/Readout, `tools/run_deck.py bench/func.sp tt_3v3_27 ... --param nline=1`
held 725.2 mV for +93.75 nA at 4 pF (3.3 % low, as from /work/main), so the sequencer ran.

## Crossings

`make crossings` runs the skim source's and the bias block's DC decks and the start-up deck at four crossings
outside the signoff corners (headers in bench/corner/x_*.spice): ss at -40 C and 3.6 V; ff at 85 C with VDD
3.0 V and VDDL 1.08 V; ss MOS at -40 C with bcs passives; ff MOS at 85 C with wcs passives. Results:

| Crossing | Skim current (uA) | IREF pin (V) | VREF error (mV) | OTA bias (uA) | Start-up (us) |
|---|---|---|---|---|---|
| x_ss_3v6_m40 | 10.000 | 0.91 | -9.0 | 3.64 | 15.7 |
| x_ff_3v0_85 | 9.999 | 0.83 | +8.3 | 6.69 | 8.4 |
| x_ss_bcs_3v0_m40 | 9.998 | 0.63 | -26.2 | 4.48 | 9.6 |
| x_ff_wcs_3v6_85 | 10.001 | 1.11 | +31.7 | 5.43 | 14.4 |

Nothing stopped working: VREF stays within its 40 mV, IREF above 0.3 V and start-up under 20 us, so no
crossing became a row.

## Drawn core

The three blocks and the core were drawn with one Magic script each (layout/), from the kit's generators.
Failures met while drawing them:

- **The kit's via procs refused every via** ("Via2 width must be at least 0.2um"), and LVS found 43 nets in the
  switches. The procs read the box in internal units while the script had set `units microns`. Fix: internal
  units, every coordinate with an `um` suffix.
- **LVS read XMGN as 8 um wide instead of 10.** Tcl's integer division (10/4) gave the finger width. Fix:
  `double($w) / $nf`.
- **NW.e1 in the switches.** The thick-oxide well tap needs 0.62 um of NWell around it. Fix: tap moved in.
- **COL to CB was 13.0 fF in the bank's first cut,** from facing TopMetal1 plates of neighbouring C_A and C_B
  units at minimum gap, about 0.01 of range ratio. Fix: 4 um gaps in the core of the array with a VREF
  TopMetal1 line down each gap where C_A faces C_B; Magic then extracts no COL-CB capacitance. The shields
  first floated (TM1.b), and LVS passed anyway, because a floating wire holds no device.
- **CB to OUT was 34.5 fF,** from Metal5 tabs under the CB straps. Moving the tabs to one end of each gap gave
  25.4 fF; minimum strap widths (TM1.a) and a Metal5 bridge under the OUT via followed.
- **The cap_cmim generator draws at most 30 um a side,** so C_az's 4 pF units could not be drawn. C_az is now 48
  units of 1 pF.
- **OTA DRC:** pSD to a thick-oxide gate (the generator's guard ring sits 0.07 um past the gate ends with
  one-sided gate contacts, fixed with `set_y_to_guard 0.6`), Metal2 area on the dummy gates' 0.28 um via pads,
  end-cap enclosure at wire ends, Metal1 notches at ring corners and two contact columns 0.38 um apart on one
  bus, each mended in the script.
- **OTA LVS:** XN7 had two fingers with floating gates (bus too short), and after the rppd field went in, the
  sources of XP11a and XP12a were left open because the null_source buses no longer passed over them.
- **Magic exits 0 after a script error,** so each script sources itself under `catch` and exits 1. The kit's
  generator names its cells at random, so the OTA script seeds Magic's random generator.
- **The core's GDS lost the rppd markers** that the OTA's marker script adds, because Magic rewrites cells it has
  read. Fix: the core script reads the blocks with `gds readonly true`.

## The column on the extracted core

The first whole run on the extracted core (`signoff run signoff/fbi_column.toml`) failed in four ways, and
each was traced to the drawn OTA or to the benches:

- **No operating point at -40 C.** func, ratio and pm at ss_3v0_m40 stopped with "Transient op failed", and
  the mismatch samples at tt converged only by ngspice's transient fallback, with offsets of -57 to +77 mV and
  a range ratio down to 2.948. Cause: the nulling resistors were drawn as 34 straight rppd cells each, joined in
  metal, so the extracted OTA held 68 rppd devices in series where the schematic has two. The same netlist with
  the two chains put back as two resistors solved at once, and so did the schematic with each resistor split
  in four, while the extracted netlist failed with the chains cut into 4, 7 or 17 pieces and with every
  option tried (gmin, source steps, shunt resistance, a longer transient start). Fix: each resistor is one
  rppd serpentine drawn by hand (34 legs of 33.6 um, 0.5 um wide), which Magic extracts as one device of
  1190 um. The kit's generator draws a serpentine too (`snake 1`), but Magic extracted it with both terminals
  on one net and a width of 5 um.
- **The noise estimate read 643 uV at tt and 800 uV at ff.** The operating point behind it was the transient
  fallback's, and the extracted core's devices carry no block name, so the OTA's noise fell into "other"
  without the auto-zero's high-pass. Fix: the serpentines above, and a `core` term in the budget that takes the
  OTA's high-pass. The run at ff then gave 634 uV, with the core at 219 uV where the schematic OTA gave 220.
- **pm at ss found no operating point** even with the serpentines. Two causes: the copy joined the AZN pin to
  the store through 1 mOhm, which among the 10 pS shunts left the matrix ill-conditioned (1 Ohm solves), and
  the integrate phases did not solve by continuation from another phase. The deck now has one copy of the
  column, solves each phase afresh with alterparam and reset, integrate first, and starts auto-zero with the
  bolometer pulse off as a line does. Before, its auto-zero copy drew the bolometer's 10 uA from VREF.
- **The phase margin at ff fell from 61.8 degrees on the schematic to 58.5 on the extracted core** (12 pF
  range), with about 100 fF of wiring on each folding node and mirror gate. A larger XC3 alone traded gain
  margin for phase (0.15 pF: 60.0 degrees and 9.5 dB at tt). Fix: 0.4 pF from OUT to VSS in the OTA (XC4),
  which lowers the crossing and raises both margins, and XC3 at 0.14 pF: 61.1 degrees and 11.4 dB at ff,
  63.8 and 11.1 at tt, 64.9 and 10.7 at ss (`signoff sim signoff/fbi_column.toml pm --corner C`, extracted).
  The load costs about 0.2 % of range ratio.

- **The store was left unsettled by the operating point.** With the column decks at `rshunt=1e11`, gmin and
  source stepping failed at every corner on the extracted core and ngspice's transient fallback solved the
  operating point. It stops after 10 us of pseudo-time, before the auto-zero loop (about 30 us at ss) has
  settled, so at ss the store started 107 mV from its null and climbed about 10 mV a line. func's zero line
  then read 31.5 mV at ss and 5.8 mV at tt, and the offset samples at tt read 3.5 to 6.3 mV; COL sat 0.38 mV
  above VREF while integrating (a run of the func deck with COL and AZN saved). The same deck with the
  schematic core solved by gmin stepping, with the store 3.6 mV from VREF and a zero line of 1.2 mV. The
  extracted OTA alone showed no difference between its OUT and AZN paths (3 nV). Fix: the column decks run at
  `rshunt=1e12`, where gmin stepping solves tt and ff and the fallback at ss leaves the store 11 mV from VREF
  (checked on short runs of func, inl, ratio, offset and ripple from the same folders). ripple at ss found no
  operating point at all with 1e11.

The extracted core had 11.0 fF of wiring from COL to OUT and 2.3 fF from COL to CB outside C_A (summed from
`build/signoff/fbi_core/netlists/fbi_core.spice`), and its capacitive range ratio, from the `core_ratio`
bench, was 2.9999 at the three corners. With the OUT and AZN wires drawn (below) it has 11.0 fF from COL to
OUT, 0.2 fF to the OTA side of the OUT break, 0.3 fF to AZN and 0.2 fF to the OTA side of the AZN break, and
still 2.3 fF from COL to CB.

## Bench run times

Each ngspice run is one thread. With the model, the sequencer's bench and the flow added, `.ci/run` on a clean
clone (/tmp/CiTest/main, 8 cores, commit fb66aaf) took 35 minutes and 232 CPU-minutes (`/usr/bin/time -v`),
against about 200. signoff starts more runs than there are cores, so a run's wall time in its folder is no
measure of its CPU time; the CPU-seconds of single runs of each deck (`signoff sim`, or ngspice on the run's
own deck in a copy of its folder) are:

| Bench | Runs in CI | One run | Note |
|---|---|---|---|
| ratio | 20 samples at tt, nominal at ss and ff | 190 to 274 | five lines since the first-line fix |
| offset | 20 samples at tt | 113 to 126 | |
| model | 3 corners | 521 to 687 | block decks about 70, the rest the inl schedule on the column |
| inl | 3 corners | 400 to 630 | |
| ripple | 3 corners | 320 to 400 | |
| func | 3 corners | 150 to 240 | |
| noise | 3 corners | 150 to 210 | |
| pm | 3 corners | 50 to 80 | |
| model_range | 3 corners | 50 to 100 | |
| flow | once | about 100 | three openroad threads |
| startup, seq, seq_reset | | a few | |

ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices, and the column decks have the sequencer's
d_cosim and bridges. Their edges are breakpoints anyway, so the rig now sets `xtrtol=7`. Runs of one deck at
both settings, on copies of the CI run's own folders:

| Run | trtol 1 | xtrtol 7 | Figures |
|---|---|---|---|
| offset, tt sample 1 | 113 s | 91 s | -0.507 and -0.496 mV |
| ratio, ss nominal | 274 s | 226 s | 2.97436 and 2.97435 |
| func, tt | 148 s | 133 s | held values within 28 uV, err_pct 3.99999 and 3.99998 |
| ripple, ff | 321 s | 272 s | shift_mv 1.1432 and 1.1446 |

With it, `.ci/run` on a clean clone of commit 5f4d959 took 29.9 minutes and 194 CPU-minutes.

## Pulse end moved by 60 ns

`make overlap` (func and offset at tt with the bolometer pulse ending 60 ns early and late, one nominal sample)
gave err_pct 3.313 and 3.313 % and offsets of 0.174 and 0.172 mV with the final blocks, against 3.313 % with the
pulse where the sequencer puts it. The idle cycle keeps the pulse end away from every switch edge.

## The first line after reset

At ss_3v0_m40 the first line after the operating point read 8 mV at zero net current where the following lines
read 0.2 to 0.4 mV, and it put the 4 pF INL at 0.196 % of its 0.2 % limit (`signoff run`, inl bench, whose
first line was its -I_FS/2 point). The operating point leaves the auto-zero store at the loop's DC null, while in
line-to-line operation each 16-cycle auto-zero only partly corrects what the steering kicks into the store; at
-40 C the loop's time constant is 33 us. The inl bench now runs a first line at zero current and fits the five
points of each range on the lines after it, which gave 0.005 % at 4 pF at ss (`tools/run_deck.sh bench/inl.sp
ss_3v0_m40`). The offset bench already reads its second line. The datasheet asks the system to discard the
first line after reset.

## The real-number model

model/fbi_column_model.sv follows RST, SEL, TRK and RNG as the sequencer drives them. RST clears the charge,
the net current (the bolometer current less the skim current while SEL is high) is integrated from RST falling
to TRK falling, and TRK falling holds A_sh (Q / C_int) / (1 + 1/L + t_pix / (2 R_bolo C_int A0)) + V_os. Its
parameters come from three block decks that the model bench runs at its own corner through signoff's header
and netlist (model/bench.py):

| Parameter | Deck | How |
|---|---|---|
| g_m, A0 at five OUT levels | bench/block/model_core.sp | the extracted core integrating, COL and OUT held by sources at VREF and VREF + level; .ac at 10 kHz with COL driven gives g_m, with OUT driven gives g_out (A0 = g_m / g_out) |
| C_A, C_B, C_L | bench/block/model_core.sp | the same .ac with OUT driven: the current into COL's source is C_int, the rest of OUT's current is C_L (sample-and-hold tracking, wire, OTA output, parked C_B's parasitics) |
| A_sh, V_os | bench/block/model_sh.sp | fbi_sh after a 32 us ramp from VREF to VREF + level, held 0.5 us after TRK falls, against the tracked value before the ramp; a line through five levels |
| I_skim | bench/block/skim_dc.sp | the skim current into COL at VREF |

Two things surprised us. A0 is 45,000 at the bottom of the swing and 16,000 at the top at tt, so the
finite-gain term is 0.09 % to 0.25 % at 4 pF and A0 must be taken along the ramp: the model uses the harmonic mean of
A0 from VREF to the level reached, which is what the mean COL error over a linear ramp gives. C_L is 1.63 pF in
the 4 pF range and 1.58 pF in the 12 pF range (the parked C_B's bottom-plate parasitics), and the model keeps
the 4 pF value, which moves the 12 pF gain by 0.01 %.

The model bench runs the inl deck's schedule on the transistor column (a first line at zero, then the five
currents of each range) and feeds the model the net current that each transistor line received, through
fbi_seq in Icarus. At tt the largest difference was 0.64 mV, 0.043 % of full scale, on the 4 pF line at
-I_FS/2 (`signoff sim signoff/fbi_column.toml model --corner tt_3v3_27`, extracted core). The model's own
range ratio is 2.9769 against 2.9766 for the ratio bench's nominal sample at tt
(`signoff sim signoff/fbi_column.toml model_range --corner tt_3v3_27`).

The short bench model_range runs only the block decks and the model, and prints the model's range ratio. The
project row `model_range_ratio` holds it to 2.97 to 3.03 at every corner, and the planted fault
`capbank_unit_to_ca` (one C_B unit counted as C_A in both the array plan and the schematic, so LVS still
matches) brings it to 2.387 at tt.

## COL impedance

The project rows `zcol_*` hold COL's impedance while integrating to R_bolo / 40 (2.5 kOhm), where the
bolometer turns it into a gain error of 2.5 %. On the extracted core the noise bench reads 2.74 to 2.82 kOhm
at tt, 3.04 to 3.18 kOhm at ss and 2.48 to 2.52 kOhm at ff (`signoff run signoff/fbi_column.toml`, noise
bench). The impedance is about (1 + C_L / C_int) / g_m, and 1 / g_m alone is 2.67 kOhm at tt, so the row needs
g_m near 560 uS at every corner. Three attempts, each recorded above, show that the OTA cannot give it within
the other rows:

| Attempt | Result | Row that it breaks |
|---|---|---|
| the OTA scaled 1.6 times (OTA transconductance) | 591 uS at 52 uA | phase margin (51 degrees) and supply (16 uA over) |
| 1:3 recycling mirrors (OTA transconductance) | 14 % more g_m | noise (14.2 against 12.5 nV/rtHz) and 5 dB less gain low in the swing |
| no capacitor on OUT (range ratio and the load on OUT) | about 7 % less impedance | phase margin (57.6, 55.5 and 57.8 degrees) |

The gain error that the impedance causes is inside the transfer rows, which hold (func_typ 4.0 % against 5 %).
The rows stay unmet in signoff/pending with their figures and this analysis.

## The sequencer in the flow

flow/run.sh takes fbi_seq through the kit's stock ORFS flow (ihp-sg13g2, 100.8 um square die, CORNERS = slow
fast with the 1.08 V 125 C and 1.32 V -40 C libraries, hold margin 0.1 ns) and then times the routed design in
two separate openroad sessions, each with one corner's Liberty, the flow's SPEF and 5 % early and late derates.
`bash flow/run.sh` gave no routing violation, 0.344 ns of slack at the slow corner and 0.113 ns at the fast
one, in about 80 s and under 2 CPU-minutes with three cores. The fast figure is a hold check on an output,
because the SDC lets the outputs be taken as early as the clock's mean arrival (output delay -min 0); the flow
put three hold buffers there. The port budgets (inputs and outputs up to 50 ns, a fifth of the period, driven
by sg13g2_buf_4 into 10 fF) are the SDC's own choice: the shifters and the row driver take the outputs well
inside a cycle.

## The sequencer bench around the model

tb/fbi_seq_tb.sv runs fbi_seq and the real-number model through twelve line starts at 4 MHz: ten complete
lines in both ranges with known net currents, and two lines cut by an asynchronous reset during integration.
Range requests arrive during integration, in the first and second auto-zero cycle and in the idle stop. The
bench checks each held value against the model's equation with the range that the sequencer latched and
t_pix of 128 cycles (1e-6 relative), VALID, the 64-cycle auto-zero after power-up and after each reset, every
phase length and order, and the edge rules (no edge both closes and opens switches, TRK opens alone and SEL one
cycle later, RNG moves alone on the first auto-zero edge). VALID rises one cycle after TRK opens, with SEL,
when the held value has settled, and falls when RST closes. Mutations of the RTL in a copy (t_pix of 127
cycles, the range latched one cycle late, VALID kept over a reset, a 16-cycle auto-zero after reset, SEL with
TRK) each make `make seq-check` fail, and tests/test_sequencer.py applies five of them.

## Transient step of the column decks

The CI run took 211 CPU-minutes before the model was added, against a target of about 200. The column decks
had a 10 ns maximum step, which the integrate phases do not need: every switch edge is a breakpoint of the
sequencer's bridges, and the ramps are straight. At 40 ns, runs of one nominal sample at tt on the extracted
core (`signoff sim` of each deck at both steps) gave:

| Deck | 10 ns | 40 ns | Figures |
|---|---|---|---|
| ratio | 219 s | 157 s | gain_ratio 2.9766 in both |
| func | 206 s | 172 s | every held value equal to 1 uV |
| offset | 140 s | 126 s | -0.0339 and -0.0349 mV |
| inl (in the model bench) | 797 s | 527 s | 4 pF lines within 2 uV, 12 pF lines within 44 uV (0.003 % of full scale) |
| ripple, at 20 ns | 407 s | 337 s | every held value within 8 uV, shift_mv 1.02079 and 1.02063 |

func, inl, ratio and offset now run at 40 ns, and ripple at 20 ns, which gives its 1 MHz supply sine 50
points a period. The model's
sample-and-hold deck gave the same five held values at 40 ns as at its 5 ns step, in 5 s instead of 36 s
(`tools/run_deck.py bench/block/model_sh.sp tt_3v3_27`, schematic). About a third of a column run goes to the
phases around the hold and the auto-zero, where ngspice takes many Newton iterations per step, rather than
to the number of steps.

## The range ratio's first line

The model's range ratio at ss was 2.9755 (`signoff sim signoff/fbi_column.toml model_range --corner
ss_3v0_m40`), where the ratio bench's nominal sample had read 3.002, while the inl bench's two gains at ss gave
2.977. Cause: the ratio deck began with its +I_FS/2 line at 4 pF, and at -40 C the first line after the
operating point reads about 13 mV apart from the steady lines (see the first line after reset), 1.8 % of that
line's 720 mV. Fix: the ratio deck now runs a first line at zero, as inl does, and reads the four lines after
it. The nominal ratio at ss is then 2.9744 (`signoff sim` of the ratio bench at ss_3v0_m40, nominal sample),
0.004 above its limit, and the model agrees with it within 0.0011. The extra line costs the ratio bench about
a fifth more time.

## Records on the model

`make model-records CORNER=...` takes the model's parameters from a model_range run at that corner and runs the
model over 41 net currents in each range and over a map of g_m and C_L. Linearity, from -I_FS/2 to +I_FS/2:

| Corner | 4 pF gain error | 4 pF INL | 12 pF gain error | 12 pF INL |
|---|---|---|---|---|
| tt_3v3_27 | 4.022 % | 0.0105 % | 3.283 % | 0.0036 % |
| ss_3v0_m40 | 4.301 % | 0.0071 % | 3.515 % | 0.0024 % |
| ff_3v6_85 | 3.790 % | 0.0205 % | 3.088 % | 0.0071 % |

The INL comes from A0 falling toward the top of the swing (16,000 at +0.75 V at tt) and is far inside the
0.2 % row. The first run at ss failed: model_core had no operating point at -40 C and ngspice's fallback left
the bias unstarted (VREF 0.85 V, g_m 0.5 uS), so the model's ratio read 2.378. The deck now has the column
decks' shunts, more iterations and a nodeset on VREF, and the fit refuses a VREF outside 1.1 to 1.3 V or g_m
that differs by more than 25 % over the swing.

The range ratio over g_m (0.6 to 1.5 times the corner's) and C_L at tt, with the other parameters as
extracted (20 of the 42 points miss 2.97 to 3.03, marked):

| g_m (uS) | C_L 0.5 pF | C_L 1.0 pF | C_L 1.6 pF | C_L 2.5 pF | C_L 4.0 pF | C_L 6.0 pF |
|---|---|---|---|---|---|---|
| 228 | 2.9872 | 2.9769 | 2.9647 (miss) | 2.9467 (miss) | 2.9173 (miss) | 2.8796 (miss) |
| 303 | 2.9897 | 2.9819 | 2.9725 | 2.9587 (miss) | 2.9361 (miss) | 2.9068 (miss) |
| 341 | 2.9905 | 2.9835 | 2.9752 | 2.9628 (miss) | 2.9426 (miss) | 2.9162 (miss) |
| 379 | 2.9912 | 2.9849 | 2.9774 | 2.9662 (miss) | 2.9478 (miss) | 2.9238 (miss) |
| 417 | 2.9918 | 2.9860 | 2.9791 | 2.9689 (miss) | 2.9521 (miss) | 2.9301 (miss) |
| 474 | 2.9924 | 2.9873 | 2.9813 | 2.9722 | 2.9573 (miss) | 2.9378 (miss) |
| 569 | 2.9933 | 2.9890 | 2.9839 | 2.9763 | 2.9638 (miss) | 2.9474 (miss) |

The ratio depends on g_m and C_L alone, within 0.001 between corners, and the column sits at 342 to 422 uS and
1.6 to 1.8 pF, where about 0.005 is left. Any C_L above 2.5 pF, or g_m below about 250 uS at today's C_L,
loses the ratio row; C_p does not enter.

## Operating point at -40 C

Every column deck at ss_3v0_m40 started from ngspice's transient fallback: gmin and source stepping both
failed, and the pseudo-transient left VREF at 0.97 V and the store 11 mV off at t = 0. Nodesets alone did not
mend it. On copies of the func deck reduced to an operating point (`op`), we counted how many of eight starts,
differing only in the nodeset of VREF and COL (1.14 to 1.23 V), solved by gmin stepping:

| Attempt | Solved |
|---|---|
| nodesets on OUT and CB at 0 V (they float in the reset state), COL and VREF | 1 to 2 of 4 |
| the same and the bias lines, the follower gate filter, the store, HOLD and OUT_H | 2 to 5 of 8 |
| more gmin steps, itl1 500 to 1000, other reltol, abstol, vntol or pivot settings, KLU | no better |
| rshunt 1e11 or 3e11 | 3 of 4 each, the same lottery |

A run with `set ngdebug` showed the cause. Dynamic gmin stepping stalled at a gmin of 5.4e-8 S, and source
stepping stalled at 13 % of the supplies, which are folds of the two continuation paths. A temperature
sweep (`dc temp 27 -40 -1`) of the same circuit reached -40 C in 4 s and landed on the same solution as the
runs that did solve, so the operating point is unique and the trouble was the path to it. The fold's gmin
times a volt is about the current of the bias block's start-up pull-up XMSP (w 0.3 um, l 100 um), which at
-40 C and ss is a few tens of nA: the conductance that gmin stepping adds overpowers the start-up until it
is nearly gone, and the core's on state then has to be found in one jump. XMSP at l = 50 um and 30 um solved
8 of 8 starts on the schematic and 4 of 4 on the extracted core at ss; it now has l = 30 um for margin, which
costs about 0.7 uA at tt (`i(vidd)` at the schematic's operating point, 85.2 to 85.9 uA). The rig's nodesets put OUT and CB at
0 V, where leakage takes them in the reset state. A diagnostic copy with the follower's well on VDD also
solved 8 of 8, but the follower needs its well on its source for unit gain, so that was not a fix. KLU was
tried for the run time and solved 4 of 4 extracted starts but none of 2 schematic ones at ss, so the decks
keep ngspice's default solver. `tools/run_deck.py` now fails on a transient fallback, so `make func` at
every corner shows a solved operating point or stops.

## Steady state of the store

This entry belongs to the 16-cycle auto-zero. The window is now 136 cycles (The store within the line), and no
bench uses the ratios below.

The offset bench read its second line, while the store still moves a share of its remaining error in every
line's auto-zero. `make settling CORNER=...` runs twelve zero lines at 4 pF (bench/records.toml, bench
`settle`, extracted core, nominal sample, or with SAMPLES=2 the first two mismatch samples at tt) and fits
y_k = y_inf + a r^k from the second line on:

| Run | r per line | Loop time constant | Line 1 | Line 2 | Steady state |
|---|---|---|---|---|---|
| tt_3v3_27 | 0.865 | 27.6 us | 0.136 mV | -0.022 mV | -0.638 mV |
| ss_3v0_m40 | 0.841 | 23.1 us | 7.951 mV | 0.359 mV | 0.506 mV |
| ff_3v6_85 | 0.834 | 22.0 us | -0.074 mV | -0.279 mV | -1.057 mV |
| tt, sample 1 | 0.835 | | -0.475 mV | -0.496 mV | -0.269 mV |
| tt, sample 2 | 0.857 | | -0.766 mV | -1.234 mV | -3.620 mV |

Sample 2 is the one that the review ran for eight lines, and it does head to about -3.6 mV. The first line
after the operating point lies off the curve at every corner, by 7.6 mV at ss, so neither the fit nor the
offset reads it. The offset bench now runs three zero lines and extrapolates the second and third with the
corner's ratio, y_inf = y_3 + (y_3 - y_2) r / (1 - r). On sample 2 that gives -3.74 mV against the long run's
-3.62, and the nominal sample at tt reads -0.623 mV against -0.638 (`signoff sim signoff/fbi_column.toml
offset --corner tt_3v3_27 --samples 0`). A test holds the extrapolation to the long run of sample 2. The
ratios differ by a few hundredths between samples, which moves an extrapolated offset by about 0.1 mV.

The other line figures take differences of lines a few lines apart, and the nominal store moves 0.01 to
0.13 mV a line after the second line, against 720 mV full-scale lines, so gains, INL and the range ratio are
not measurably moved. A mismatch sample that moves 0.3 mV a line shifts a ratio sample by about 0.0005.

## The noise budget and the reference sink

The budget applied the auto-zero high-pass to the whole spectrum of the OTA (the whole core, once extracted)
and of the store, though the store cancels only what it holds alike at auto-zero and at the hold, which is
the flicker floor. ngspice's .noise lists each OSDI device's noise by source, named after the model's noise
contributions (PSP103 `flicker` for the channel and the edge, r3_cmc `body 1/f noise`), so the budget now
takes the flicker parts by name and lets the white rest pass unreduced. The raw-file reader had kept only
the second of PSP103's two `flicker` columns; duplicate names now add. N came from two OTA copies on an ideal
5 uA, while the bias block gives 3.55 to 6.80 uA over the corners, so each copy now runs from its own copy of
fbi_bias. Before and after, on the extracted core (`signoff sim signoff/fbi_column.toml noise --corner C`):

| Corner | N before | N after | Estimate before | Estimate after | With a sink at its floor |
|---|---|---|---|---|---|
| ss_3v0_m40 | 263 | 199 | 374.9 uV | 389.0 uV | 509.1 uV |
| tt_3v3_27 | 202 | 204 | 489.7 uV | 498.6 uV | 556.5 uV |
| ff_3v6_85 | 163 | 208 | 632.9 uV | 626.4 uV | 669.2 uV |

A real 30 uA sink with the IREF pin's level V across it has at least sqrt(4kT I / V) of white current noise
(1.11, 0.76 and 0.64 pA/rtHz at ss, tt and ff). The noise deck keeps a 1 pA/rtHz probe at IREF in the same
.noise, and the budget takes it out for the specification's row and scales it to that floor for
`noise_4p_sink_uv`. Each pA/rtHz at IREF adds 365 uV in quadrature at ff. The project row `noise_4p_sink`
(650 uV) misses at ff: the other terms would have to fall from 626 to 606 uV. Three attempts, each
`signoff sim ... noise --corner ff_3v6_85` on the extracted core with the change in the schematic blocks:

| Attempt | Change | With the sink | Outcome |
|---|---|---|---|
| 1 | skim mirror and cascode wells on their own sources, degeneration 1.1 to 1.3 V | 637.1 uV; IREF pin 0.58, 1.12 and 1.66 V | the wells' capacitance on the degenerated sources raised the block's 1 MHz ripple current from 9.4 to 115 nA, and ripple read 8.58 mV at tt against 2; rejected |
| 2 | follower output capacitor 1 to 2 pF | 665.9 uV | too small; not kept |
| 3 | 4:1 reference (40 uA, a fourth reference unit) | 646.5 uV | 10 uA more supply, about 95 uA at tt against 90; not kept |

The skim source's twelve degeneration resistors hold 262,000 of the 392,000 uV^2 at ff and are at the floor
of the topology; the drawn core's OTA flicker and store hold 94,000 uV^2. The row stays pending with these
attempts. Closing it needs less OTA flicker in the drawn OTA or the supply for a 4:1 reference.

## Drawn OUT and AZN wires, reset's loop and the range ratio

The core left the OTA's two outputs unwired at its edge, and fbi_column joined them to OUT and AZN ideally.
layout/fbi_core.tcl now draws both wires, each through a kit rsil of 2 by 2 um (about 11 ohm), which costs a
few ohms in series and needs no marker fix. The resistors need `bar 0`, or DRC fails on CntB.h1. The stability
bench drives its injection voltage across each resistor. In auto-zero the loop gain is then
-v(azn)/v(ota_azn), and it reads 96 to 97 degrees against 84 to 85 with the old split, which drove the store
against an ideal copy of VREF; the new reading lets the store's current flow into the real VREF, as in the
column. With the store hanging on the pin, the auto-zero phase found no operating point at ss, so in that
phase alone the store reaches VREF through 1 Mohm and 1 GH (the tt and ff figures are the same with and without
it). core_ratio and model_core now give each core's OTA outputs nets of their own.

pm also breaks the loop in reset (RST closed, CREF open, AZ low), where the OTA runs at unity feedback, in both
ranges. It reads 59.8, 61.2 and 56.9 degrees at tt, ss and ff, with at least 10.4 dB of gain margin
(`signoff sim signoff/fbi_column.toml pm --corner C`, extracted core), against the project row's 45 degrees.

The column's range ratio sat at 2.974 to 2.978, because the 4 pF range loses about 0.8 % more gain to the
finite loop gain than the 12 pF range. C_A's units are now 25.615 um a side (0.988 pF), each centred in its old
place so the common centroid holds, for a designed ratio of 3.023. The extracted bank reads 3.0255 and the
core 3.0232 at every corner, and the bank and core rows are centred on 3.023 with their old window of
+-0.015. The column's nominal ratio then read 2.9992, 2.9973 and 3.0006 at tt, ss and ff, and 2.9980 to
3.0006 over 20 samples at tt (`signoff sim ... ratio`, before the bias and shifters were drawn). gain_4p rose
by 1.2 %. The planted fault capbank_unit_to_ca first ended in a parse error instead of a ratio: ngspice's
unbuffered notes on stderr split a printed row, so tools/run_deck.py now logs stdout whole and stderr after it.

## Drawn shifter and bias

The level shifter and the bias block are drawn with one Magic script each (layout/fbi_lvlshift.tcl,
layout/fbi_bias.tcl). The shifter is one row of ten ringed devices with the latch pairs side by side in one
orientation, 46.5 by 16.4 um. The bias places its devices in a PMOS row and an NMOS row, each device in its
own guard ring, with the 8:1 pair as A B C D XMN1 E F G H along the row, XR1 beside it, the PMOS mirror as
XMPC1 XMPA XMPB XMPC2 with its four rhigh degenerations in the same order in one well on VDD, and the replica
pair side by side. Sources and drains drop to Metal2 and Metal3 tracks below each row, gates rise to tracks
above it, the resistors are hand-drawn serpentines, the npn13G2 is the kit's cell, and the MIM capacitors sit
in two rows on top (262.6 by 273.7 um). Their rows: the shifter's slowest edge (OUT falling) is 1.52, 1.85
and 1.33 ns extracted at tt, ss and ff against 10 ns, and VREF is 1.2034, 1.1792 and 1.2203 V extracted
(`signoff run signoff/fbi_lvlshift.toml`, `signoff run signoff/fbi_bias.toml`). No wire load of fbi_column
lies inside either cell, so none was dropped. Failures met on the way:

- **M2.b on the thin-oxide gates.** The generator's gate via on a 0.13 um device sat 0.1 um from the drain's
  Metal2; the pad now climbs 0.3 um on Metal1 first.
- **LVS found 9 NMOS against 14.** Magic drops a generated cell made exactly on top of an identical one, and
  the script made every device at the origin before placing it. Each device is now made at its own spot.
- **Resistor heads missed their wires,** because `getcell` places the lower left corner of a cell's bounding
  box, not its origin.
- **The 40 um MIM squares came out 30 um** (the generator's limit); each is drawn as two of 28.285 um.
- **Rhi.b on rhigh.** The marker script drew nSD on the body's bounding box, larger than Magic's pSD for a
  serpentine; it now copies the cell's pSD. The script serves the OTA and the bias (layout/resistor_markers.py).
- **bias_dc found no `xbias.sense`,** because unlabelled nets get generated names in the extraction; every
  inner net is labelled.
- **Start-up at ss took 20.7 us on the extracted bias** against 20 us, with 49 fF between pgate and ngate on
  tracks 0.4 um apart. Tracks 1.2 um apart and ordered to keep the two gates apart gave 17.7 us, and 15.5 us
  once XMSP was stronger.
- **The extracted npn loses `selft=0`.** Magic writes the device without the instance parameter, so the
  extracted bias runs the HBT with self-heating, and ngspice prints a NaN thermal-resistance message for it.
  Putting selft=0 back by hand moved func at ss from 3.260 to 3.246 %. Signing off on a netlist of our own
  (`extracted = ...`) would need that netlist before `signoff extract` can make it, so the extracted model is
  used as it comes.

When the supply sense, the delayed bias-good and the FILT pin came in, we redrew the bias with the same
script. The new inverters sit at the right end of the PMOS row, each pair side by side, and XMKP and XMLP
have their own wells on VDDL with NMOS on both sides, so NW.b1's 1.8 um to the VDD wells holds. The divider
lies in one field after XRF, XMDN (2 by 36 um) sits under XRD2, and XCDL ends the lower MIM row. The new nets
join their tracks on Metal4 risers over their own devices instead of on trunks at the left, and their tracks
take the heights of tracks that end further left. The block is now 285.1 by 272.1 um (77,642 um2, 8 % more
than before). XR2 and XRS now fold to the field's full height. Magic extracts every serpentine at its drawn length,
so their values are unchanged. Results from `signoff run signoff/fbi_bias.toml` (mismatch rows at tt) and
`signoff sim ... bias_mc --samples 20` at ss and ff:

| Row | tt_3v3_27 | ss_3v0_m40 | ff_3v6_85 |
|---|---|---|---|
| vref (V) | 1.2034 | 1.1791 | 1.2203 |
| bypass_off, 20 samples (V) | 1.103 to 1.155 | 0.761 to 0.811 | 1.442 to 1.496 (19 samples) |
| sense_margin, 20 samples (mV) | 502.6 to 554.6 | 215.8 to 266.1 | 786.6 to 840.6 (19 samples) |

Sample 5 at ff found no operating point, with a NaN in the npn's thermal node, because signoff's own
extraction runs the HBT with self-heating. With selft=0 put back on that deck by hand it gave 1.454 V and
801.9 mV. `signoff run` samples these rows at tt only, so this sample lies outside the signed-off run.


## First auto-zero and VALID after a reset

This entry belongs to the 16-cycle auto-zero; with the long window one unmarked line is enough (First valid
line with the long auto-zero).

From a supply ramp the store starts far from its null, and 64 cycles of auto-zero are about two of its time
constants. The sequencer now auto-zeroes for 1024 cycles after a reset (256 us, about nine time constants at
tt), and the column decks, which start from a solved operating point, run a build with 64 cycles so their line
timing stays. After the long auto-zero the store sits at its DC null, while the lines settle toward a periodic
steady state 0.5 to 1 mV away (Steady state of the store), and the first line after a reset reads apart by up
to 7.6 mV at ss. The startup bench therefore also runs the whole column from a 10 us supply ramp with the
product's sequencer, and reads the first line that VALID marks against the steady state that it and the next
line extrapolate to (project row `first_valid_line`, 1 mV).

| Attempt | Unmarked lines | tt | ss | ff | Run |
|---|---|---|---|---|---|
| 1 | 1 | | 0.148 mV | 0.93 mV | `signoff sim ... startup` (first_line record at ss), bias and shifters schematic |
| 2 | 4 | 1.227 mV | 0.865 mV | 0.938 mV | the clean-clone CI run, bias and shifters extracted |

With four unmarked lines the row misses at tt, where the store settles slowest (0.865 a line), and it stands in
signoff/pending. More unmarked lines cost about 39 us each after a reset and a line of simulation in the bench;
a smaller kick to the store each line (switch charge on the AZN cascodes) would shrink the distance to steady
state instead.

## Bias noise at ss on the extracted bias

With the bias block extracted, the noise bench's bias term at ss_3v0_m40 reads 346.6 uV against 58 uV with its
schematic, while tt and ff read 64 and 101 uV as before. The first run had the extracted npn without selft=0,
and ngspice reported a NaN in the HBT's self-heating at -40 C; with the parameter put back (Makefile,
build/netlist) the NaN went away and the term stayed at 346.6 uV (`signoff sim signoff/fbi_column.toml noise
--corner ss_3v0_m40`). The estimate at ss is 520 uV, inside the 650 uV row. An operating point of the CI run's
own noise deck at ss (its run.sp with `op` in place of the analyses, extracted bias) shows the likely cause:
filtered sits 5.7 mV below replica, so about 0.3 nA flows in the 20 Mohm gate filter resistor XRF, and the
comparator that shorts XRF when filtered is some 8 mV low sits part-way, with the bypass PMOS's gate at 1.38 V
against 2.2 V on its source. The bypass is then partly on and shorts the filter that narrows the follower's
noise band. Where the 0.3 nA comes from in the drawn bias (a junction or a resistor body on the filtered
node) is not traced, and the comparator's window needs more margin against it. It was traced later to the deck's own
shunt conductance, and the comparator is gone (Bias-good and the filter release).

## CI time with the drawn bias and shifters

`.ci/run` on a clean clone of commit 2b37f5f (/tmp/ci2/main, `taskset -c 2-7`, six cores, `/usr/bin/time -v`)
passed in 39.5 minutes and 220 CPU-minutes, against a target of 200. The first clean-clone run of the same
work (eight cores, before first_valid_line went to the pending list) took 35.6 minutes and 243 CPU-minutes
of user time. Per bench, in wall seconds of the runs on a loaded machine (so roughly CPU): ratio 4500 over 22
runs, offset 3019 over 20 (three lines now), model 1816, startup 1458 (the column from a supply ramp, new),
inl 1116, ripple 904, noise 452, func 339, model_range 293, pm 250, flow 74. On two cores
(`taskset -c 0,1 bash .ci/run` on another clean clone of the same commit, started alongside the six-core run)
CI passed in 116.4 minutes and 227 CPU-minutes, so it misses its 100-minute aim on a two-core machine and
comes within 4 minutes of a 120-minute limit. KLU was left out, because it
broke the operating point at -40 C on the schematic. The largest costs to cut are the ratio and offset
mismatch runs (20 samples each) and the model bench's own run of the inl schedule.

## The kick on the store

Every auto-zero edge kicked the store through the OTA's cascode bias. The output cascodes were selected by their
gates: a deselected NMOS cascode (XN6 or XN7, 80 um2 of gate) sat at VSS, and each AZ edge connected it to
casc_n, which has 0.15 pF and a 1 uA refill. The level shifters also overlap AZ and AZB for a nanosecond or two,
which shorted casc_n to VSS through the two gate switches. casc_n fell from 0.90 V to 0.55 V and took some
400 ns to recover, and while it was low the selected NMOS cascode carried less than its PMOS partner, so the
difference ran into AZN. Against VREF, which is what the nulling pair reads, the store stepped +0.80 mV when
auto-zero started and -0.27 mV when it ended. (Read against ground, AZN also carries VREF's own movement at the
edges, which is where the review's larger steps come from.)

Both cascode pairs now keep their gates on casc_n and IBIAS, and AZ selects a pair through four small switches
in their sources (XN10 and XN12 from fold_right, XP20 and XP22 from load_right). Nothing switches on casc_n or
IBIAS any more. An overlap of AZ and AZB leaves both NMOS switches on and both PMOS switches off for a
nanosecond, which splits the branch current and never joins OUT to AZN. A deselected pair's sources float up
until it cuts off, so its output holds its charge. `make kick` (bench/kick.sp at tt on the schematic, three
lines in the 4 pF range, with bench/post/kick.py) gave:

| OTA | casc_n, lowest | Store step, auto-zero starts | Store step, auto-zero ends |
|---|---|---|---|
| gate steering (the same deck on commit 067152f) | 0.554 V | +0.80 mV | -0.27 mV |
| source steering | 0.887 V | +0.11 to +0.13 mV | -0.09 mV |

doc/plots/kick.png (doc/plots/kick_png.py from the two runs) shows casc_n and the store around one edge of each
kind. What is left when auto-zero ends is the deselected pair's sources charging from AZN, a few fC that taper
off over the line, and the switches' own charge. The OTA layout was redrawn with the four switches between the
cascodes of each row; fbi_ota and fbi_core sign off (DRC, LVS and their rows).

## The store within the line

With a 16-cycle auto-zero the store moved about 13 % of its error a line (its time constant N C_az / g_m is
20 to 30 us), so a line's kick was multiplied some six times in steady state and every line figure leaned on a
settling ratio typed in from an outside run. N C_az cannot fall: the store's noise term goes as
1 / sqrt(N C_az) and the noise rows have no room for it at ff. The auto-zero window is therefore 136 cycles
(34 us), and a line 275 cycles (68.75 us), within the 69.4 us of a 480-row frame at 30 Hz. `make settling`
(bench/records.toml, bench `settle`, eight zero lines at 4 pF, extracted core) gave:

| Run | Line 1 | Line 2 | Line 3 | Line 4 | Lines 5 to 8 |
|---|---|---|---|---|---|
| tt, nominal | 0.371 mV | 0.226 | 0.200 | 0.186 | 0.176 (line 5 only) |
| ss, nominal | 8.466 mV | 0.803 | 0.903 | 0.927 | 0.924 to 0.932 |
| tt, sample 1 | -0.182 mV | -0.324 | -0.344 | -0.353 | -0.352 to -0.355 |
| tt, sample 2 | -0.324 mV | -0.465 | -0.486 | -0.495 | -0.494 to -0.498 |
| tt, sample 3 | -0.281 mV | -0.446 | -0.474 | -0.484 | -0.485 to -0.487 |

The tt and ss nominal rows were run with the sequencer and a 1 nF skim hold, the samples with the playback
below and the 1 uF hold. The store now keeps about 0.3 of its error a line (0.301 to 0.309 over the three
samples), and the third line is within 0.03 mV of the lines after it. The first line after the operating point
still reads apart, by 8 mV at ss, as it did with the short auto-zero; its cause is not traced, and no figure
reads it.

The offset bench now runs four zero lines and takes the steady state from the last three, with the ratio of
their two steps fitted in the same run, y_inf = y_4 + (y_4 - y_3) r / (1 - r) (bench/post/column.py,
`settled`). On sample 3 that gives -0.491 mV against -0.486 for the mean of lines 5 to 8, and a test holds the
method to that run (tests/cases/settle_tt_sample3.txt). The project row `offset_settled` holds the third line
within 0.1 mV of that steady state at every corner (nominal, `signoff sim signoff/fbi_column.toml offset
--samples 0`): 0.015 mV at tt, -0.041 at ss and -0.001 at ff. The project row `offset_6mv` holds the offset's
mean and 3 sigma to 6 mV. No settling ratio is typed in any more.

**The held skim current leaked.** With the store settled, the zero lines still fell by 6 uV a line at ff
without end (`make settling CORNER=ff_3v6_85`: -0.008 mV on line 1, -0.037 on line 8, fitted ratio 0.99). Cause:
rshunt's 1e12 Ohm from the bench's 1 nF skim hold to ground, a 1000 s time constant, so the held skim current,
and with it the bench bolometer's conductance, fell by 7 ppm a line. Fix: the hold is 1 uF behind a 1 Ohm
switch, which leaves 7 ppb a line and still tracks within 1 us.

**The sequencer's counter was too narrow for the deck build.** The counter width came from the longer of the
first auto-zero and the integration, and the deck build's first auto-zero is 64 cycles, so its 7-bit counter
ended every 136-cycle auto-zero after 8 cycles. Fix: the width covers every phase length. tests/test_playback.py
holds the rig's line timing to the reset edges of an Icarus run of the deck build.

## First valid line with the long auto-zero

The startup bench runs the column from a 10 us supply ramp with the product's sequencer (1024-cycle first
auto-zero) through four zero lines, and reads the first line that VALID marks against the steady state that it
and the two lines after it settle to (`signoff sim signoff/fbi_column.toml startup`, bias and shifters
extracted):

| Corner | Line 1 | First valid (line 2) | Line 3 | Line 4 | Ratio a line | first_valid_error |
|---|---|---|---|---|---|---|
| tt | 0.560 mV | 0.295 | 0.254 | 0.232 | 0.52 | 0.086 mV |
| ss | 3.146 mV | 0.898 | 0.969 | 0.981 | 0.20 | -0.104 mV |

From the ramp, the first line after the long auto-zero reads 2.1 mV off at ss, the slowest case, and the
second line 0.1 mV, so the sequencer leaves one line unmarked (SETTLE_LINES = 1) and VALID first rises 359 us
after the ramp starts. At tt the lines after a ramp settle by about half a line, slower than the store,
because the bias block's gate filter (20 MOhm and 4.8 pF, about 100 us) is still settling. The post therefore
accepts ratios up to 0.8 a line before it calls the lines unsettled.

The number of unmarked lines was checked at the slowest corner over mismatch (`signoff sim
signoff/fbi_column.toml startup --corner ss_3v0_m40 --samples 20`, outside CI). The first line after the long
auto-zero read 0.2 to 44 mV off (sample 16), so it must stay unmarked. In 19 samples the first valid line read
-0.28 to +0.03 mV from the steady state of its run, mean -0.09 mV and sigma 0.09 mV, so mean and 3 sigma span
-0.36 to +0.18 mV. In sample 10 the lines were still falling 0.05 mV a line (1.388, 1.337, 1.282 mV on lines 2
to 4), four lines could not tell its steady state, and the post failed, as it should. The same sample's column
deck run for nine lines gave 1.468, 1.388, 1.337, 1.282, 1.243, 1.205, 1.184, 1.163 and 1.154 mV, heading to about
1.14 mV, so its first valid line is some 0.25 mV off. In that run the bias block's filtered node sat 3.5 mV
below the replica when the first auto-zero ended and crept up with a time constant of about 200 us, with the
bypass off from the start: the bypass lets go before the filter has settled in that die. One unmarked line is
therefore enough for every sample run, and the slow settling of the filter belongs with the bias filter's
release by the start-up (architecture, The bias filter).

## Sequencer playback in the column benches

A 155-cycle line cost some 41 CPU-seconds on the extracted core, and the long line would have cost about half
as much again, with ratio and offset running 20 samples each. Most of the time steps went to the clock: the
4 MHz pulse that feeds the sequencer's bridge puts four breakpoints in every cycle, and ngspice restarts its step
small after each. The offset deck at tt on the schematic (`tools/run_deck.py`, three lines) took 51.8 s with
24,364 time points; with the sequencer's outputs played back as PWL sources and no clock it took 19.8 s with
6,985 time points, and the held values agreed within 1.2 uV. A digital clock source (XSPICE d_osc) with the RTL
still acting halved the time too, but failed with "timestep too small" at sequencer edges in some runs (maximum
steps of 10 and 40 ns), so it was dropped.

The benches that judge the logic with the analog column keep the RTL in the loop: func, the startup bench's
column run and the kick record. ratio, offset, inl, ripple, the model bench's column run and the settling record
play the sequencer back from bench/rig/playback.spice, which tools/playback.py writes from an Icarus run of the
deck build (tb/fbi_seq_trace.sv). tests/test_playback.py regenerates it and fails on any difference, so a change
to the RTL's timing fails the test until the playback is written again (`make playback`).

The model bench ran the inl bench's eleven-line schedule a second time. signoff runs each bench on its own and
shares no results, so the model's comparison cannot read the inl bench's lines, and offset and ratio cannot
share one deck either. The model bench now runs its own six lines (bench/model_column.sp): a first line at zero
and five currents across both ranges (-1/2 at 4 pF, -1/4 at 12 pF, 0, +1/4 at 12 pF, +1/2 at 4 pF). At ss it
gave err_pct_fs 0.084 % (`signoff sim signoff/fbi_column.toml model --corner ss_3v0_m40`).

## CI time with the long line

Two clean clones of commit 9cf3273, each with shared/ beside it, ran `.ci/run` side by side with CI=true, an
empty HOME and `/usr/bin/time -v`, one pinned to two cores and one to the other six:

| Run | Wall | CPU, user and system | Result |
|---|---|---|---|
| `taskset -c 2-7 bash .ci/run` | 30.9 min | 144.3 min | exit 0; 114 tests passed; every drawn cell SIGNOFF PASS; fbi_column SIGNOFF OPEN on its pending rows only |
| `taskset -c 0,1 bash .ci/run` | 69.2 min | 135.7 min | the same |

Per bench, the sum of the wall seconds of its runs in the run folders (on a loaded machine, so roughly CPU
seconds), six-core run and two-core run:

| Bench | Runs | Six cores | Two cores |
|---|---|---|---|
| ratio | 22 | 1921 s | 1813 s |
| startup | 3 | 1689 s | 1620 s |
| offset | 23 (20 samples, nominal at three corners) | 1658 s | 1432 s |
| inl | 3 | 553 s | 572 s |
| func | 3 | 506 s | 510 s |
| model | 3 | 506 s | 482 s |
| ripple | 3 | 502 s | 433 s |
| noise | 3 | 354 s | 332 s |
| pm | 3 | 207 s | 196 s |
| model_range | 3 | 205 s | 205 s |
| flow | 1 | 51 s | 54 s |

Against the previous clean-clone run (227 CPU-minutes, 116.4 minutes on two cores) the total falls by some 85
CPU-minutes although each line is 1.8 times longer: ratio from 4500 to 1900 s, offset from 3019 to 1660 s with
a fourth line and three more runs, and model from 1816 to 506 s. The startup bench, which keeps the RTL and its
1024-cycle first auto-zero, is now the second largest.

## Power-up in the sequencer

The sequencer runs on VDDL, which can be up long before VDD, so it now waits for the bias block's bias-good
flag before it starts a line. The flag arrives at VDDL on `bgood_i` and passes through two flops reset low.
While the synchronised flag is low the sequencer sits in its reset state, the first auto-zero, with CREF and AZ
closed, its count held at zero, VALID and FILT low and the range left as it is. The first auto-zero counts its
cycles from the edge on which the synchronised flag rises, so the flag has been high for the whole first
auto-zero before the first gap, and the range is latched on the first counted cycle as after a reset. With the
flag already high when reset lifts, the two synchroniser cycles come on top, and the first gap comes 1026
cycles after the release.

`filt_o` goes to the bias block through one of the column's 1.2 V to 3.3 V shifters. FILT high means the
filter is in and its bypass released. It rises on the edge that completes FILTER_CYCLES cycles of the first
auto-zero with the flag high (64 us with the product's values) and stays high as long as the flag does.

| Parameter | Product | Deck build | Meaning |
|---|---|---|---|
| AZ_FIRST_CYCLES | 1024 | 64 | first auto-zero, counted from the synchronised rise of the flag |
| FILTER_CYCLES | 256 | 8 | cycles of that count before FILT rises, at least 1 and below AZ_FIRST_CYCLES |

An elaboration-time `$error` rejects a FILTER_CYCLES outside that range, in Icarus and in Yosys alike, so the
deck build must set both parameters.

If the flag falls later, for example in a supply dip, VALID and FILT fall on the first edge that sees the
synchronised flag low, two to three cycles after `bgood_i` falls. The running line is left by the usual edge
rules. A reset passes through one cycle of integration so that TRK opens alone, an integration goes on to idle
with TRK open, then SEL falls and CREF and AZ close, and the gap goes straight back to auto-zero. A cut line is
never marked valid. When the flag returns, the first auto-zero and the unmarked first line start over as after
a reset. A dip that is over before the line has closed still ends the line, because the fall sets the
first-auto-zero state and that state closes any line it finds.

The column decks start from a solved operating point with the filter in. The deck build raises FILT 2.63 us
into a deck whose flag is high from t = 0, so the rig's BPORF holds `s_filt` high until `tfiltpor` (3 us), and
the playback holds FILT high from t = 0. A deck that ramps the supply sets `tfiltpor=0`. The two synchroniser
cycles move every edge of the deck build 500 ns later, so the rig's `t0` went from 16.375 to 16.875 us and
every column deck that plays back or runs the deck build stops 0.5 us later, to read its last hold as before.

tb/fbi_seq_tb.sv models the synchroniser and holds the flag low for 300 cycles after the power-up reset, with a
range request in that time that must not move RNG. It then drops the flag for 40 cycles in an integration, for
30 cycles in an auto-zero while VALID is high, for 1.5 cycles in a reset, and so that the sequencer sees it
low in the gap. It checks the count of the first auto-zero, the cycle on which FILT rises, VALID, and the edge
rules on every way back. tests/test_sequencer.py adds thirteen mutations for the flag and FILT, and the bench
catches each one with its own message. The three older mutations of reset values (VALID kept over a reset, a
short first auto-zero, one unmarked line fewer) can no longer be seen at any output, because the synchronised
flag is low after every reset and sets the same state. They stay in the list as expected failures. With `bgood_i`
budgeted like the other inputs, `bash flow/run.sh` gave no routing violation and 0.3258 ns of slack at the slow
corner and 0.1077 ns at the fast one.

## Bias-good and the filter release

fbi_bias now tells the sequencer when the analog side is up, and the sequencer tells it when to put the
follower's gate filter in. Both replace the millivolt comparator that used to short the filter resistor XRF
while `filtered` sat more than some 8 mV below `replica`.

The supply sense is the old comparator with new inputs. A divider of rhigh (XRD1A, XRD1B, XRD2, about 12 MOhm,
0.25 uA) puts VDD / 1.28 on `vdiv`, and the pair compares it with `replica`, the follower replica's gate at
about 2.2 V. XMHY shorts XRD1A once the sense reads high, so it lets go some 150 mV lower. While the supply is
too low for the reference branch, `replica` sits within 0.5 V of VDD, far above VDD / 1.28, so the sense reads
low at every lower VDD. A slow ramp up to the corner's supply and back down to 2.0 V
(`python3 tools/run_deck.py bench/block/bias_sense.sp CORNER`, schematic) gives:

| | ss_3v0_m40 | tt_3v3_27 | ff_3v6_85 |
|---|---|---|---|
| Sense rises at VDD | 2.83 V | 2.77 V | 2.70 V |
| Sense and bias-good fall at VDD | 2.69 V | 2.61 V | 2.54 V |
| Bias-good after the sense rises | 364 us | 254 us | 165 us |

Bias-good itself is delayed. `dly` hangs on VDD through the 1.2 pF XCDL, so it rises with any ramp, and XMDP
holds it there while the sense is low. Once the sense is high, a 3 nA sink (XMDN, a 1/360 copy of the core's
diode) takes `dly` down to the long inverter XMJP/XMJN, whose output goes to VDDL through a thick-oxide inverter
on VDDL (XMKN/XMKP) and a core inverter. With VDD off, `bgh` is low and BGOOD stays low on VDDL.

The delay is long because the bias is not stiff against VDD. A DC sweep of the bias block at tt gives VREF
1.6 % per volt and the OTA bias 3.4 % per volt, and both fall faster below about 2.6 V. On a 1 ms ramp the
OTA bias is only within 1 % of its final value once VDD is above about 3.3 V at ff. The delay of some 190 us at
ff covers that: the start-up bench's bias deck gives bias-good at 938 us, with VDD at 3.38 V and the OTA bias
0.62 % low (`signoff sim signoff/fbi_column.toml startup --corner ff_3v6_85 --schematic`), and 947 us, 3.41 V
and 0.45 % on the extracted bias in the clean-clone `.ci/run` of commit a12e079. At tt and ss the ramp has
ended when bias-good rises.

Three versions failed before this one, one of the sense and two of the delay.

- The sense first compared VDD / 2.33 with VREF. At ss on the 1 ms ramp bias-good rose at VDD = 1.54 V, with
  VREF 46 % low. A starved VREF follows VDD at about 0.45 V per volt, just below the divider's line, and once
  the sense had tripped its hysteresis held it there. Comparing with `replica` fixed it.
- The first sink (w 0.5 um, l 3 um) gave only 95 us at tt. A narrow one (w 0.3 um, l 5 um) gave 288, 524 and
  186 us at tt, ss and ff, a spread of 2.8, which made the ss start-up long. The wide and long XMDN (w 2 um,
  l 36 um) gives 264, 370 and 198 us on the 10 us ramp (start-up bench, schematic).

The filter bypass XMSW is now 0.5 by 0.5 um, with its gate on FILT. The sequencer raises FILT 256 cycles after
bias-good, so the bypass holds `filtered` on `replica` while VREF comes up, and then lets go for good with its
gate at VDD, some 1.1 V above its source. Nothing can turn it part-way on. The small switch puts little charge
on the 4.8 pF filter when it lets go. From the 10 us ramp the first valid line reads -0.013 mV at tt and
-0.025 mV at ss against its steady state (start-up bench, schematic), and VALID first rises 623 and 730 us
after the start of the ramp.

The 0.3 nA that held `filtered` 5.7 mV low at ss came from the noise deck's `rshunt=1e11`, the 100 GOhm that
ngspice puts from every node to ground. The CI run's noise deck at ss with the extracted bias of the old
design gives filtered - replica = -5.67 mV at its operating point with 1e11, and -0.063 mV with 1e13, where
the old comparator then left the bypass off. Every copy of the bias in that deck gave the same figure. The old
comparator's threshold at -40 C (5.8 mV) was so small that the deck's own shunt was enough to turn the bypass
part-way on. With the bypass driven by FILT, the noise bench's bias term at ss is 49.8 uV on the schematic
(`signoff sim signoff/fbi_column.toml noise --corner ss_3v0_m40 --schematic`) against 58 uV before, and
49.2 uV on the drawn bias against 347 uV before (clean-clone `.ci/run` of commit a12e079, where the ss
estimate is 391 uV against 520). At tt and ff the term is 59 and 95 uV.

The bias block's own mismatch bench (bias_mc in signoff/fbi_bias.toml, 20 samples) prints how far the bypass
gate sits above its source (`bypass_off_v`) and how far the sense input sits above `replica` at the corner's
supply (`sense_margin_mv`).

## IREF headroom under supply ripple

The IREF pin sits one cascode VSG and XM2's VSD below XM2's source, which is VDD less the 1.2 V of
degeneration, and the gate bypass makes the whole stack follow VDD. At ss_3v0_m40 the pin sat at 0.311 V in
func, and the ripple bench's 50 mV took it to 0.264 V. The mirror's own VSG does not enter the pin's level
once XM2's VSD is held, and less degeneration costs noise, so the headroom has to come from XM2's VSD or from
the cascodes' VSG. XM2 had 0.149 V at ss (PSP's vdss 0.129 V) and was already in triode at ff, so we took it
from the cascodes. At 0.5 um their threshold roll-off lowers VSG by about 75 mV at ss, and XRC went from 3.9 k
to 1.8 k to hand that to the pin. 0.45 um would give 20 mV more, but the process specification rates the hv
PMOS for 3.3 V only from 0.5 um (SG13G2 Process Specification Rev. 1.2, section 2.5). Width matters for
ripple, because XM4's drain capacitance to the VDD well and to its gate couples the supply into OUT.
Candidates, each on a copy of the tree with `tools/run_deck.py bench/block/skim_dc.sp CORNER` and
`bench/block/skim_ripple.sp`:

| Cascode units | XRC | IREF at ss | XM2 VSD at ss | 1 MHz ripple current, ss / tt / ff |
|---|---|---|---|---|
| 80 um / 1 um (before) | 3.9 k | 0.314 V | 0.149 V | 10.05 / 9.35 / 8.98 nA |
| 80 um / 0.5 um | l 10 um | 0.399 V | 0.153 V | 10.76 / 10.65 / 10.64 nA |
| 70 um / 0.5 um | l 12 um | 0.390 V | 0.155 V | 10.29 / 10.16 / 10.16 nA |
| 60 um / 0.5 um (kept) | l 14 um, 1.8 k | 0.382 V | 0.156 V | 9.33 / 9.23 / 9.27 nA |
| 40 um / 0.5 um | 3.9 k | 0.314 V | 0.190 V | 7.96 / 7.79 nA at ss / tt |

The 40 um cascodes gain only 41 mV of VSG, too little for the pin. With the kept sizes XM2's VSD is 0.156,
0.161 and 0.167 V at ss, tt and ff (0.149, 0.146 and 0.144 V before), and it rose at the four crossings too
(0.130 to 0.144 V at x_ss_bcs_3v0_m40, the skim_dc deck of `make crossings` on both trees). The output
resistance (skim_dc) fell from 8.0 to 3.2 GOhm at ss and rose from 0.17 to 0.52 GOhm at ff. The column figures
before (commit afe49fd, and 9a6623c for the ripple bench) and after (3f7b77c), each `signoff sim
signoff/fbi_column.toml BENCH --corner CORNER --samples 0` on the extracted core:

| Figure | ss before | ss after | tt before | tt after | ff before | ff after |
|---|---|---|---|---|---|---|
| func.iref_v | 0.311 V | 0.378 V | 0.869 V | 0.931 V | 1.427 V | 1.483 V |
| ripple.iref_v | 0.264 V | 0.331 V | 0.822 V | 0.884 V | 1.379 V | 1.438 V |
| func.err_pct | 3.1149 | 3.1151 | 2.9034 | 2.9035 | 2.7132 | 2.7135 |
| func.idd_ua | | | 85.718 | 85.719 | | |
| noise skim term | 327.1 uV | 327.2 uV | | | 534.3 uV | 535.0 uV |
| noise.noise_4p_uv | 520.08 uV | 519.96 uV | | | 631.34 uV | 631.86 uV |
| noise.noise_4p_sink_uv | 617.11 uV | 601.00 uV | | | 674.67 uV | 673.54 uV |

The noise bench was not run at tt. In the skim term the cascodes and XRC now give less (XM4 20 against 30 uV
at ff) and the resistors and XM2 a little more, since XM2 out of triode passes the resistors' noise more
fully, so the term rose by 0.7 uV at ff. The sink's floor falls with the higher pin, so `noise_4p_sink_uv`
fell at both corners and still misses 650 uV at ff. The pin keeps 31 mV above 0.3 V under ripple at ss.

## Ripple read in phase pairs

The ripple bench read each ripple line against line 2, the one line without ripple, while the store was still
settling after the operating point. In a run of the same nine lines without ripple at ss, line 2 reads 0.16 mV
below the lines after it, and that error entered every phase. The bench now runs a first line that no figure
reads, and then each frequency at 0, 180, 90 and 270 degrees against the start of integration (1 MHz first,
then 1.015625 MHz). The shift is odd in the ripple, so each pair 180 degrees apart moves by twice the shift:
half the 0/180 difference is the in-phase component, half the 90/270 difference the quadrature one, and their
root-sum-square is the peak over phase. The level that both lines of a pair share cancels, so no reference
line is needed. A reference line beside each ripple line costs as many lines unless two ripple lines share
one, and it takes a whole line of drift where a pair takes half. The post prints both components and both pair
levels for each frequency, and `iref_v`, the IREF pin's lowest level from the first line's hold to the last
line's hold (project row `iref_level_ripple`, at least 0.3 V).

What is left is the drift between the two lines of a pair. The same deck with every amplitude at zero (a copy
of 3f7b77c, `signoff sim ... ripple`) reads 0.055 mV at ss, all in the 1 MHz in-phase component, because lines
2 and 3 are still 0.11 mV apart there. The 1.015625 MHz pairs, which set the figure, read 0.005 mV, and tt
reads 0.009 mV in all. A shift that is the same at every phase cancels as well. Against the run without ripple
the pair levels sit 0.024 to 0.045 mV lower at ss and tt, so the figure leaves out a common shift of that
size.

Nine lines run to 601 us against 395 us for six. One run took 210 to 225 s against 143 to 148 s (wall time of
`signoff sim`, three runs side by side on this machine), 1.47 to 1.52 times as long. shift_mv per corner, with
the old bench and skim source (afe49fd), the new bench and old skim source (9a6623c), and both new (3f7b77c):

| Corner | Old bench | Pairs, old skim | Pairs, new skim | Worse frequency |
|---|---|---|---|---|
| ss_3v0_m40 | 0.808 mV | 0.783 mV | 0.722 mV | 1.015625 MHz |
| tt_3v3_27 | 0.864 mV | 0.883 mV | 0.849 mV | 1.015625 MHz |
| ff_3v6_85 | 1.045 mV | 1.051 mV | 1.036 mV | 1.015625 MHz |

## Break resistors and the jmax warning

Every noise and column run prints "Irb current density is greater than specified by jmax" for the two rsil
break resistors of the core, RBOUT (OTA_OUT to OUT) and RBAZN (OTA_AZN to AZN), which the extraction names
X123 and X13. Each is drawn 2 um wide and 2 um long (11.4 Ohm at tt) with six contacts and five Via1 cuts at
each end. The kit's rmod_rsil card sets no jmax, so r3_cmc's default of 100 A/um applies
(libs.tech/verilog-a/r3_cmc/r3_cmc.va), about 200 A for this width. A resistor alone at tt warned at 300 A and
not at 100 A, 1 A or 1 mA (a one-resistor deck through `tools/run_deck.py`). In the func run at tt all 90
warnings (61 for RBOUT, 29 for RBAZN) come during the operating point's gmin stepping, from Newton iterates
far from the solution, and none during the transient.

The currents themselves come from the voltage across each resistor in a copy of the func deck that saves both
ends (commit 3f7b77c, `signoff sim signoff/fbi_column.toml func --corner tt_3v3_27 --samples 0`, extracted
core):

| Resistor | Largest current | Where | Mean of the magnitude, 20 to 189 us | Largest density |
|---|---|---|---|---|
| RBOUT | 161 uA | 16.378 us, first reset edge; 131 uA at line 2's range edge | 0.15 uA (0.91 uA rms) | 0.08 mA/um |
| RBAZN | 19 uA | 16.129 us, end of the first auto-zero; 6.6 uA later | 3 nA (0.07 uA rms) | 0.01 mA/um |

Each peak stays above a tenth of its height for about 4 to 5 ns, while a switch edge pulls OUT or AZN and the
OTA's output capacitance follows through the resistor. The process specification gives rsil no current density
of its own and says its current is limited by its contacts (SG13G2 Process Specification Rev. 1.2, section
2.7), at 0.3 mA per contact for 11 years at 105 C (section 2.15, which also gives Via1 0.4 mA per cut and
Metal1 1 mA/um). Six contacts carry 1.8 mA, so the largest peak is 9 % of the rating and the mean current some
1e-4 of it. The warning does not matter, and nothing was changed.

## Device lengths against the 3.3 V rating

While sizing the skim cascodes we read in the kit's process specification (SG13G2 Process Specification Rev.
1.2, section 2.5) that the hv devices are rated for 3.3 V from 0.6 um (NMOS) and 0.5 um (PMOS). Thirteen hv
NMOS and ten hv PMOS in spice/ are shorter: the switches, the shifters, the S/H's track switch, the OTA's
steering switches, the skim source's steering pair and the bias block's thick-oxide inverter to VDDL. This is
not assessed or redrawn yet, and it stands in signoff/pending as `reliability:hv_rated_length`.

## Stability with fast devices when cold

The integrating loop missed 60 degrees with fast devices at -40 C. The sign-off corners put fast devices at
85 C only, and no run combined them with the cold end. `signoff sim signoff/fbi_column.toml pm --at
temp=-40,85 --at vdd=3.0,3.6` on commit d34c51c (extracted core, bias and shifters) read 56.3 degrees in the
12 pF range with ff devices at 3.6 V and -40 C, 57.2 at 3.0 V and -40 C, and 60.1 with tt devices at 3.6 V
and -40 C, against 60.5 at ff_3v6_85. Cold, the input pair's g_m / I_D rises faster than the PTAT bias falls,
so g_m is about 8 % higher and the crossing moves from 12.6 to 13.3 MHz, while the loop's phase at a given
frequency lags about 3 degrees more. The project row `pm_integrate_extremes` now reads the margin at -40 and
85 C and at 3.0 and 3.6 V with each corner's devices.

To find the limiting poles we added 20 fF to each inner node of the extracted OTA in turn (ngspice on copies
of the pm run's folder at ff, 3.6 V, -40 C). load_gate cost 2.8 degrees, load_right 1.9 and src_pout 1.7, the
folding nodes 0.4 to 0.5. The mirror-side cascode XN5 had the size of XN6, 40 by 2 um, although its drain is
the load mirror's diode node, where its output resistance does not count. Its 80 um2 gate loaded fold_left
and its drain loaded load_gate.

Changes tried on copies of that netlist, each alone unless named (phase margin in the 12 pF range at ff,
3.6 V, -40 C; gain margin the lower of ss at -40 and 85 C, 3.0 V; noise from the noise bench at ff_3v6_85):

| Change | Phase margin | Gain margin | Noise at ff | Outcome |
|---|---|---|---|---|
| none | 56.3 deg | 10.7 dB | 631.6 uV | |
| XC4 from 0.39 to 0.87 pF | 58.4 deg | 12.0 dB at ff | 629.9 uV | COL impedance 11 % higher at ff |
| XC3 from 9.6 to 12 um a side | 60.2 deg | 6.8 dB at ff | | gain margin |
| load mirror XP13 and XP14 at 0.7 um | 58.2 deg | 12.1 dB at ff | 636.7 uV | noise |
| one input unit a side moved from the direct to the recycled devices | 57.6 deg | 14.2 dB at ff | | supply 88.6 uA at tt (func) |
| XN5 as two 10 by 2 um fingers, casc_n raised by XN9 at 6 um | 57.7 deg | 11.1 dB at ff | 634.8 uV | noise |
| XN5 20 by 1 um | 61.2 deg | 11.0 dB | | |
| XN5 10 by 0.6 um, XP16 and XP17 at 0.5 um | 63.2 deg | 11.5 dB | 630.9 uV | kept |

XN5 is now one 10 by 0.6 um finger, near XN6's W/L, so fold_left keeps its level within 17 mV, and 0.6 um is
the length from which the kit rates the hv NMOS for 3.3 V. The output cascodes XP16 and XP17 are 3 by 0.5 um,
which moves the pole at their sources up. On the drawn OTA the 12 runs of the new row read 63.2 degrees at
worst (ff, 3.6 V, -40 C), 64.1 at 3.0 V there, 66.2 with tt devices and 68.8 with ss devices, and the gain
margin is 11.5 dB at worst. With OUT held 0.75 V below VREF the worst case reads 62.5 degrees (the same deck
with a DC source in series with its inductor). The noise bench at ff_3v6_85 reads 629.2 uV where it read
631.6, because the OTA copies that measure N have the new XN5 too (N 213.7 against 207.9).

The pm deck solved each of its 14 operating points by dynamic gmin stepping after a first Newton attempt of
1000 iterations (itl1=1000). With ngspice's default of 100 one run took 66 s where it took 84 s, with the same
figures at ff, 3.6 V, -40 C (ngspice on two copies of the run folder side by side), and every run of the new
row still solved by gmin stepping, with no transient fallback.

With the new OTA the offset bench failed at ss_3v0_m40 (`.ci/run` on a clean clone of 67f77cc): "the store
keeps 1.11 of its error a line". Lines 2 to 4 held 0.400, 0.393 and 0.384 mV, where the old OTA held 0.787,
0.892 and 0.921 mV, so the store now settles within a line and the two steps left are 7 and 9 uV. A ratio of
two such steps tells nothing, because two time-step settings moved func's held values by up to 28 uV (Bench
run times). bench/post/column.py now lets two steps that are both under 10 uV stand still (r = 0), and its
tests hold a run of 7 and 9 uV steps as settled and a step past 10 uV as judged.

## CI time with bias-good

Two clean clones of commit a12e079, each with shared/ beside it, ran `.ci/run` side by side with CI=true, an
empty HOME and `/usr/bin/time -v`, one pinned to two cores and one to the other six:

| Run | Wall | CPU, user and system | Result |
|---|---|---|---|
| `taskset -c 2-7 bash .ci/run` | 33.7 min | 157.8 min | exit 0; 137 tests passed, 3 expected failures (the listed mutants); every drawn cell SIGNOFF PASS; fbi_column SIGNOFF OPEN on its pending rows only |
| `taskset -c 0,1 bash .ci/run` | 75.8 min | 149.7 min | the same, with the same figures |

Per bench, the sum of the seconds from the first to the last file that each run writes in its run folder,
six-core run and two-core run:

| Bench | Runs | Six cores | Two cores |
|---|---|---|---|
| startup | 3 | 2375 s | 2177 s |
| ratio | 22 | 1969 s | 1906 s |
| offset | 23 | 1643 s | 1527 s |
| ripple | 3 | 817 s | 751 s |
| inl | 3 | 592 s | 587 s |
| func | 3 | 518 s | 525 s |
| model | 3 | 451 s | 427 s |
| noise | 3 | 281 s | 286 s |
| pm | 3 | 168 s | 161 s |
| model_range | 3 | 140 s | 134 s |
| flow | 1 | 63 s | 64 s |

Against the run of commit 9cf3273 the total rose by 13.5 CPU-minutes. The start-up bench's column run now
waits for bias-good, some 200 to 370 us, before its first auto-zero, so it simulates 710 to 880 us where it
simulated 498 us (1689 to 2375 s), and the ripple bench runs nine lines for its phase pairs where it ran six
(502 to 817 s).

## CI time with the phase margin at the range ends

Two clean clones of commit 27bb8b0, each with shared/ beside it, ran `.ci/run` side by side with CI=true, an
empty HOME and `/usr/bin/time -v`, one pinned to six cores and one to the other two. Both passed, with the same
figures (values.csv identical), 139 tests passed and 3 expected failures, every drawn cell SIGNOFF PASS and
fbi_column SIGNOFF OPEN on its pending rows only. Both missed the time budget:

| Run | Wall | CPU, user and system |
|---|---|---|
| `taskset -c 2-7 bash .ci/run` | 55.2 min | 278.7 min |
| `taskset -c 0,1 bash .ci/run` | 130.8 min | 259.0 min |

The host ran every deck slower than for the runs of a12e079 (CI time with bias-good). Per bench, the sums of
the seconds from the first to the last file of each run folder in the six-core run were 1.6 to 1.9 times the
earlier ones for the benches that this change leaves alone (func 768 s against 518, ratio 3621 against 1969,
startup 3986 against 2375), and the unchanged func deck of d34c51c, run alone at tt, took 234 s of CPU where a
run of it took about 173 s in that CI run and 205 s earlier the same day. The OTA change costs nothing in the
transient decks: func at tt took 205 and 201 s of CPU for d34c51c and for the new OTA, run side by side.

What the change adds is the pm bench's 12 runs for `pm_integrate_extremes`. pm's 15 runs took 1048 s in the
six-core run against 168 s for its 3 runs before. At the earlier host speed, with itl1 at its default (66 s
against 84 s side by side), that is about 8 CPU-minutes more, so about 166 CPU-minutes and 80 minutes on two
cores, against 170 and 90. This is an estimate from scaled runs, not a timed run. The at-row judges only the
integrate phases, while every run of the deck also solves auto-zero and reset (8 of its 14 operating points),
so a deck of the integrate phases alone for that row would save about 5 of those 8 minutes.

