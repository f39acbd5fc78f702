Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand. A
second review of the plan added three cases (S1 to S3), a review of the first whole column added eight (T1 to
T8), a review of the drawn core, the model and the flow added eight more (V1 to V8), a review of the figures
in periodic steady state added eight more (W1 to W8), a stability run at the ends of the temperature and
supply ranges added one (X1) and a reading of the ripple row's reference added one (X2). The table keeps each
finding with its failing case, its severity, the fix that the design carries and the test or run that covers
it. "Pending" means the covering run exists but the row is not met yet, and the row stands in
``signoff/pending``.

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
     - g_m of at least 600 uS and C_L at most 2 pF were planned. The OTA reaches 375 uS within its current, so
       COL's impedance on the extracted core is 2.74 to 2.82 kOhm at tt and up to 3.18 kOhm at ss, above R/40
       (2.48 to 2.52 kOhm at ff; see the design notes).
     - ``func_typ`` and ``ratio``; the ``noise`` bench's .ac of COL's impedance at 10 and 100 kHz in both ranges
       (rows ``zcol_*``, unmet and out of reach after three recorded attempts, pending; design notes, COL impedance).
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
   * - T1
     - Stability was judged on an OTA biased from an ideal 5 uA with 0.5 pF on OUT and no switches, skim source
       or track switch; with the column's loads the gain margin at ss was estimated at 8.4 dB and the phase
       margin at 57 to 59 degrees.
     - serious
     - ``pm`` runs a copy of the column's wiring (bias from fbi_bias, shifters on DC levels, skim source and
       sample-and-hold, the drawn core extracted) with the loops broken at the core's OTA outputs, which the
       core brings out as OTA_OUT and OTA_AZN. It fails unless OUT sits within 0.3 V of VREF and prints the gain
       margin, held at 10 dB by the project row ``gm_integrate``.
     - ``pm`` at three corners on the extracted core; ``test_stability_copy_has_the_column_wiring``.
   * - T2
     - The model's gain-error equation used C_e, which would give a model range ratio of 2.937 against 2.983.
     - serious
     - The model takes L = g_m R C_int / (C_int + C_L) and the finite-gain term t_pix / (2 R C_int A0), with
       A0 averaged over the ramp to the level that the line reaches. g_m, A0 at five OUT levels, C_int and C_L
       come from an .ac deck of the extracted core in its integrate state (bench/block/model_core.sp).
     - ``model`` at three corners (row ``model``, the largest difference over the five currents in each range);
       ``model_range`` (the model's range ratio) at three corners; ``test_model_with_known_loop_gain_and_a0_in_both_ranges``
       and ``test_model_takes_a0_along_the_ramp``.
   * - T3
     - The range ratio had about 0.013 of margin at tt and ff, and COL-to-OUT or COL-to-CB coupling between the
       drawn blocks would be in no extraction.
     - serious
     - The core is drawn as one cell with its interconnect and a VREF dummy ring; the ratio is also read
       nominally at ss and ff (project row ``range_ratio_corners``). The extracted core carries 11.0 fF from COL
       to OUT and 2.3 fF from COL to CB outside C_A, and its capacitive ratio is 2.9999. The ratio deck runs
       a first line at zero before its four read lines, because at -40 C the first line after the operating
       point had moved the nominal ratio at ss from 2.974 to 3.002.
     - ``ratio`` on the extracted core (20 samples at tt, nominal at ss and ff); ``core_ratio`` in
       ``signoff/fbi_core.toml``; ``model_range`` (the model's ratio) at three corners;
       ``test_ratio_of_the_two_ranges``, whose first line carries a large error that the ratio must ignore.
   * - T4
     - The IREF pin sat at 0.14 V at ss_3v0_m40, and a plain NMOS sink would add about four times the skim
       source's thermal noise.
     - serious
     - The skim cascode's level shift fell from 0.28 to 0.12 V, which puts the pin at 0.31 V at ss. The datasheet
       asks for a sink noise of at most 0.3 pA/rtHz up to 20 kHz.
     - ``func`` prints ``iref_v`` (project row ``iref_level``, at least 0.3 V); noise runs with 0.3 and
       0.6 pA/rtHz on the sink, recorded in the design notes.
   * - T5
     - The readout noise at ff_3v6_85 was 673 uV against 650, with N falling from 178 to 113.
     - serious
     - The nulling degeneration is rppd, the bias core's material, so N follows the bias (201, 162 and 263 at
       tt, ff and ss); the recycling mirrors grew for flicker and the load-mirror zero grew to keep the margins.
     - ``noise`` at three corners with N printed; the attempts are in the design notes.
   * - T6
     - A checkout under a path with capitals lost the sequencer, because ngspice lowercases d_cosim's file name.
     - serious
     - d_cosim gets a bare lowercase name in the run folder, linked from the build before the first analysis.
     - ``test_d_cosim_names_have_no_case_to_lose``; one func line run from /tmp/Work/Readout (design notes).
   * - T7
     - The skim term is at the floor of its topology (the reference branch adds 1/K of the output's power).
     - minor
     - No change to the skim source's noise; the other terms carry the ff row.
     - ``noise`` prints the skim term at every corner.
   * - T8
     - The plots needed matplotlib, which the set-up did not name.
     - minor
     - ``make plots`` installs matplotlib and makes the plots from the last signoff run.
     - ``make plots`` on a clean clone (outside CI).
   * - V1
     - The noise row at ff held only with a noiseless reference: a 30 uA sink at the IREF pin's level has at
       least sqrt(4kT I / V) of current noise (0.76 pA/rtHz at tt, 0.64 at ff), against the 0.3 pA/rtHz the
       datasheet asked for.
     - serious
     - The noise bench keeps a probe at IREF and the budget prints ``noise_4p_sink_uv`` with the sink at its
       floor for the corner's pin level; project row ``noise_4p_sink`` at 650 uV. It misses at ff (669 uV)
       after three recorded attempts, and the datasheet gives the estimate against the sink's density.
     - ``noise`` at three corners; ``test_sink_floor_at_the_pin_level`` and
       ``test_folder_takes_the_probe_out_and_scales_it_to_the_floor``; pending, with the
       attempts in the design notes (The noise budget and the reference sink).
   * - V2
     - Offset was read on the second line while the store still settles: one sample read -1.23 mV there and
       heads to -3.6 mV.
     - serious
     - The offset bench runs three zero lines and extrapolates the second and third with the corner's settling
       ratio, recorded by ``make settling`` (0.865, 0.841 and 0.834 a line at tt, ss and ff). The sequencer
       marks no sample of the first four lines after a reset.
     - ``offset`` (20 samples at tt); ``test_extrapolation_matches_a_long_run_of_one_sample`` against the
       twelve-line run of that sample; the settling records in the design notes.
   * - V3
     - Every column deck at ss_3v0_m40 started from ngspice's transient fallback (VREF 0.97 V, the store 11 mV
       off at t = 0), and ``make func CORNER=ss_3v0_m40`` found no operating point.
     - serious
     - The bias start-up's pull-up was too weak at -40 C for gmin stepping, which stalled at a fold; it is
       three times stronger (l 30 um). The rig starts OUT and CB at VSS, where they float in the reset state.
       ``tools/run_deck.py`` fails on a transient fallback. From a supply ramp the product's sequencer
       auto-zeroes for 1024 cycles.
     - ``signoff run`` with no transient-fallback note at any corner; ``make func CORNER=...`` at three
       corners; ``startup`` runs the column from a supply ramp (project row ``first_valid_line``, 1 mV, pending
       at tt with 1.23 mV).
   * - V4
     - The budget high-passed white noise with the flicker, and took N from OTA copies on an ideal 5 uA.
     - serious
     - Only the flicker parts (by PSP103's and r3_cmc's noise source names) take the auto-zero high-pass, in the
       OTA, the core and the store; the N copies run from copies of fbi_bias.
     - ``test_white_noise_passes_the_autozero_window_unreduced``, ``test_only_the_flicker_part_takes_the_highpass``
       and ``test_white_store_noise_passes_and_its_flicker_is_cut``; ``noise`` prints N at three
       corners.
   * - V5
     - The core's OUT and AZN wires were not drawn: fbi_column joined them ideally.
     - serious
     - Both wires are drawn in the core through an rsil break resistor each; the stability bench opens the
       breaks by driving its injection source across them.
     - ``signoff run signoff/fbi_core.toml`` (DRC, LVS); ``pm`` on the extracted core; the coupling from COL
       to OUT and CB read again (design notes, Drawn wires and the range ratio).
   * - V6
     - Reset's loop, at unity feedback with the highest loop gain, was never measured.
     - minor
     - pm also breaks the loop in reset, in both ranges.
     - ``pm`` prints ``pm_reset_deg``; project row ``pm_reset`` (at least 45 degrees).
   * - V7
     - The range ratio had 0.004 of margin at ss, every corner below 3.000.
     - serious
     - The C_A units are 1.2 % smaller, so the bank's capacitive ratio is about 3.023 and the column's ratio
       sits near 3.000; the bank and core rows are centred on the new ratio.
     - ``ratio`` (20 samples at tt, nominal at ss and ff) with at least 0.015 to spare; ``bank_ratio`` and
       ``core_ratio``.
   * - V8
     - CI's cost left little room: 155 CPU-minutes on 8 cores, and a machine may have two cores.
     - serious
     - Fixed under W7. KLU was tried and left out (it broke the operating point at -40 C on the schematic). With
       the drawn bias and shifters, the column run from a supply ramp and three offset lines, a clean-clone run
       took 220 CPU-minutes, over the 200 aimed at, and 116.4 minutes on two cores; the per-bench
       times are in the design notes.
     - ``.ci/run`` and ``taskset -c 0,1 bash .ci/run`` on clean clones, timed in the design notes (CI time with
       the drawn bias and shifters).
   * - W1
     - The bias block's filter bypass is on in some dies: its comparator's only offset is a 1.25 device ratio,
       5.8 mV at -40 C against about 4.6 mV of random offset, and the nominal die at ss sits part-way on (bias
       noise term 347 uV against 58 on the schematic).
     - serious
     - The comparator is gone from the filter. The bypass PMOS (0.5 by 0.5 um) takes its gate from FILT, which
       the sequencer raises 256 cycles after bias-good, so after the start-up its gate sits at VDD, some 1.1 V
       above its source. The 0.3 nA that held ``filtered`` 5.7 mV low at ss was the noise deck's own
       ``rshunt=1e11`` (0.063 mV with 1e13). fbi_bias is redrawn.
     - ``bias_mc`` in signoff/fbi_bias.toml (20 samples; rows ``bypass_off`` and ``sense_margin``); ``noise``
       at ss (bias term); design notes, Bias-good and the filter release.
   * - W2
     - The sequencer can mark samples before the analog supply is up: on a 1 ms VDD ramp started with reset,
       VALID rose with VDD near 1.5 V and the bias not started.
     - serious
     - fbi_bias gives BGOOD on VDDL: a supply sense (VDD / 1.28 against the follower replica, about 2.8 V
       rising and 2.6 V falling) and a delay of 200 to 370 us. fbi_seq synchronises it, holds its first
       auto-zero until BGOOD has been high for 1024 cycles, and starts over when it falls.
     - ``startup``: bias-good on the 10 us and 1 ms ramps (rows ``bgood_vref`` and ``bgood_bias``), the
       column run from the 10 us ramp through bias-good (``first_valid_line``); ``seq`` (cases with the flag
       low, rising and falling, and thirteen mutations); ``flow``; ``bench/block/bias_sense.sp``.
   * - W3
     - The store moved 13.5 % of its error a line, so the offset read -8.7 to +5.0 mV, the first valid line
       missed 1 mV at tt, and both figures rested on settling ratios typed in from an outside run.
     - serious
     - A 136-cycle auto-zero (line 68.75 us), so the store keeps about 0.3 of its error a line. The offset and
       first valid line fit their settling within their own runs; no ratio is typed in. One line after a reset
       is left unmarked.
     - ``offset`` (four lines, project rows ``offset_6mv`` and ``offset_settled``); ``startup``
       (``first_valid_line``), and outside CI over 20 mismatch samples at ss (design notes, First valid line
       with the long auto-zero); ``test_offset_method_matches_a_long_run_of_one_sample`` (sample 3, eight lines).
   * - W4
     - Every AZ edge put a discharged cascode gate onto casc_n and the AZ/AZB overlap shorted it to VSS:
       casc_n fell to 0.55 V and the store stepped +0.80 and -0.27 mV against VREF at each edge.
     - serious
     - Both output cascode pairs stay biased, and AZ steers them through switches in their sources; nothing
       switches on casc_n or IBIAS.
     - ``make kick`` before and after (design notes, The kick on the store; doc/plots/kick.png): casc_n stays
       above 0.887 V, steps +0.13 and -0.09 mV; the offset's spread in ``offset``.
   * - W5
     - The IREF pin falls below its 0.3 V floor under the specified ripple at ss (0.311 V without ripple).
     - minor
     - The skim source's cascodes are 60 by 0.5 um and XRC 1.8 k, so the pin sits 67 mV higher at ss (0.378 V)
       with XM2 keeping 0.156 V; the ripple bench reads the pin's lowest level under ripple.
     - ``ripple`` prints ``iref_v`` (project row ``iref_level_ripple``, at least 0.3 V); ``func``
       (``iref_level``); design notes, IREF headroom under supply ripple; the datasheet gives the sink's
       compliance with ripple.
   * - W6
     - The ripple bench's reference line drifted with the store by 0.08 to 0.27 mV a line.
     - minor
     - The ripple bench reads phase pairs 180 degrees apart (0/180 and 90/270 at each frequency), so the level
       that both lines of a pair share, the store's drift included, cancels and no reference line is needed.
       With every amplitude at zero the same deck reads 0.005 mV at the frequency that sets the figure.
     - ``ripple`` at three corners; tests of the pair method in tests/test_column_post.py; design notes,
       Ripple read in phase pairs.
   * - W7
     - CI took 230 CPU-minutes on a clean clone and 116.4 minutes on two cores against a 120-minute limit.
     - serious
     - The long column benches play the sequencer back with no clock, which cuts their time steps by three
       quarters; the model bench runs six lines of its own in place of the eleven-line inl schedule.
     - ``.ci/run`` on a clean clone: 144.3 CPU-minutes (30.9 minutes on six cores); ``taskset -c 0,1 bash
       .ci/run`` on another: 69.2 minutes. Per-bench times in the design notes (CI time with the long line).
   * - W8
     - Every noise and column run prints r3_cmc's jmax warning for the two rsil break resistors.
     - minor
     - No change. The largest current is 161 uA in RBOUT for some 5 ns at a reset edge (0.15 uA mean), 9 % of
       the 1.8 mA that its six contacts are rated for; the warnings all come from Newton iterates in the
       operating point's gmin stepping, against r3_cmc's default jmax, as the kit's rsil card sets none.
     - A copy of ``func`` at tt saving both ends of each break resistor; design notes, Break resistors and the
       jmax warning.
   * - X1
     - Integrating phase margin 56.3 degrees (12 pF) with fast devices at 3.6 V and -40 C.
     - serious
     - XN5 10 by 0.6 um, XP16 and XP17 at 0.5 um: 63.2 degrees there.
     - ``pm_integrate_extremes``, pm at both temperature and supply ends.
   * - X2
     - A sink whose mean IREF current follows the pin's ripple shifts the held output alike at every phase, so
       the phase pairs cancel it.
     - serious
     - The datasheet asks for a stiff sink.
     - Datasheet, System requirements; no run.
