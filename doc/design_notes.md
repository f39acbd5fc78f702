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
