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

**IREF sits at 0.14 V at ss_3v0_m40** (0.71 V at tt, 1.29 V at ff), too low for a real 30 uA sink. The mirror
gate is at 0.44 V there: 3.0 V less 1.2 V of degeneration less 1.36 V of VSG with the well on VDD, and the
cascode gates (the IREF pin) must sit 0.3 V below it. Putting the mirror wells on their sources would gain about
0.26 V but hangs the well capacitance on the degenerated sources, which by hand gives about 100 nA of 1 MHz
ripple. Cascode wells on their sources (tried) only moved the drop to the cascode, which then sat in triode.
Less degeneration costs skim noise, which is already the largest term. This stays open and is stated in the
datasheet as a requirement on the reference sink.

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

## Bench run times

Wall time of one run at tt in a whole `signoff run` with 8 jobs: func 200 s, inl about 220 s, ratio 156 s a
sample, offset 85 s a sample, noise 22 s, ripple 217 s, pm 1 s, startup 3 s, seq_reset under 1 s. The whole run
took 22 minutes on 8 cores, 148 minutes of CPU.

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
