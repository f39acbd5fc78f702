Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand.
A second review of the plan added three cases (S1 to S3). The table keeps each finding with its failing case,
its severity, the fix that the design carries and the test or run that covers it. "Pending" means the covering
run exists but the row is not met yet, and the row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Auto-zero closing OUT onto the store: after a 4 pF line at +I_FS/2, a 12 pF line at -I_FS/2 reads 4 to
       33 % wrong, and each auto-zero kicks the store by 0.66 N V_os.
     - serious
     - AZN is a second OTA output (duplicated output cascodes selected by AZ), so OUT never touches C_az and both
       outputs share every source and mirror.
     - ``func`` (range change, then a zero line after a full-scale line); ``offset`` reads a steady-state line.
   * - R2
     - The auto-zero loop samples the OTA's own noise, n_f kT / (N C_az) at COL, about 350 uV at the output.
     - serious
     - N C_az of about 2 nF (N about 64, C_az 32 pF).
     - ``noise`` adds the frozen auto-zero .noise of AZN against VREF; ``test_one_pole_autozero_loop_gives_nf_kT_over_N_C``.
   * - R3
     - Parking C_B on VREF made VREF carry the integrator's charge: gain +6 to +10 % at 4 pF only.
     - serious
     - PARK ties CB to OUT, so the unused C_B carries no charge.
     - ``func`` prints ``vref_swing_mv``, the largest VREF excursion while integrating; ``ratio``.
   * - R4
     - A soft virtual ground: the gain error is 1 / (1 + L) with L = g_m R C_int / (C_int + C_L).
     - serious
     - g_m of at least 600 uS and C_L at most 2 pF were planned. The OTA reaches 373 uS within its current, so
       COL's impedance is 3.3 kOhm at 4 pF and 2.8 kOhm at 12 pF at tt, above R/40 (see the design notes).
     - ``func_typ`` and ``ratio``; the ``noise`` bench's .ac of COL's impedance at 10 and 100 kHz in both ranges
       (rows ``zcol_*``, pending).
   * - R5
     - The noise row fails at ff_3v6_85 with 0.8 V of skim degeneration.
     - serious
     - About 1.1 V of degeneration and a 3:1 reference ratio.
     - ``noise`` at every corner, printing each term; budget tests of 1/C_int and temperature scaling.
   * - R6
     - VREF's tolerance used up the swing margins, and A0 collapses near the cascode floor.
     - serious
     - VREF within 40 mV, I_FS scaled by the corner's MIM factor in every bench, weak-inversion follower.
     - OTA gain against OUT level in ``bench/block/ota_dc.sp`` at three corners (printed as ``a0_min_db``);
       ``inl`` at every corner.
   * - R7
     - No non-overlap cycle at the line boundary, and SEL high into auto-zero.
     - serious
     - An idle phase after the hold with every switch open, and a cycle between every pair of phases.
     - ``tests/test_sequencer.py`` (no switch closes on an edge where another opens); ``make overlap`` runs
       func and offset with the pulse end moved by -60 and +60 ns (outside CI, results in the design notes).
   * - R8
     - One alterparam value of R_bolo cannot give two lines different net currents.
     - minor
     - The bench bolometer is a behavioural conductance scheduled per line.
     - Every column bench prints each line's applied net current and fails if it is more than 0.5 % off.
   * - R9
     - Reading the skim current with ISK_DUMP at another voltage than COL.
     - minor
     - The bench holds ISK_DUMP at VREF through its ammeter.
     - The rig's ``EDUMP`` and ``VAMM``; ``offset``.
   * - R10
     - rppd 1/f noise in the skim degeneration.
     - minor
     - Degeneration resistors at least 3.4 um wide; skim 1/f integrated from f1 = 0.25 Hz.
     - ``test_flicker_current_from_f1``; ``noise``.
   * - R11
     - The hold, follower and VREF line of the noise budget was low.
     - minor
     - Budget line raised to 110 uV.
     - ``noise`` prints its hold, bias and reset terms.
   * - R12
     - CPU time of the mismatch runs.
     - minor
     - Maximum step 10 ns, mismatch at the typical corner only, the first line from the operating point.
     - Wall times in the design notes.
   * - S1
     - The ripple bench sat on an exact null: 1 MHz gives 32 whole periods in t_pix, and four phases can
       under-read the peak by 29 %.
     - serious
     - ``ripple`` also runs 1.015625 MHz (32.5 periods), takes the peak from two quadrature phases, and reports
       the worse frequency; IREF carries 0.5 pF of wiring in the column.
     - ``ripple``; ``test_ripple_peak_from_quadrature_phases_in_either_order``.
   * - S2
     - SEL fell on the same edge as TRK, so 10 uA of unbalanced current raced the hold (2.5 mV per ns at 4 pF).
     - serious
     - TRK falls alone; SEL falls one cycle later, and the row driver ends its pulse in that cycle.
     - ``tests/test_sequencer.py`` ("SEL fell with TRK"); the planted fault ``seq_sel_with_trk``.
   * - S3
     - A recycling folded cascode cannot give 600 uS from 25 uA (g_m is at best I / (2 n U_T)).
     - serious
     - The OTA was rebudgeted at 36 uA with an unequal input split. The hv PMOS reaches g_m / I_D of about 24,
       so it gives 373 uS at tt and the 600 uS target stays open.
     - ``func_typ``, ``ratio``, ``pm``; the attempts are in the design notes.
