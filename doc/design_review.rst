Design review
=============

The plan was reviewed against the specification before design work, as
recorded in *invar-dband design review*, and again in a second review of the
plan. The tables below keep each finding with its failing case, its
severity, what was done and the test or run that covers it. Rows that name a
bench are judged by ``signoff run signoff/invar_dband.toml`` on the schematic
at every corner unless they say otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 34 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A mirror ratio of 10 to 20 puts the CE units at 0.1 to 0.45 mA, where fT
       is too low for 13 dB at slow_hot.
     - serious
     - The CE density is chosen first: four Nx=1 units at 1.5 mA a stage, one
       reference unit at the same density, N = 4 from the unit counts.
     - Rows s21_hg and s21_lp (sp bench) at slow_hot; the core file states the
       density.
   * - 2
     - Worst-corner gain and matching losses understated; S21 at slow_hot 10.7
       to 12.9 dB.
     - serious
     - Lload1 and Lload2 are line stubs of Q 30, the input is one L-section
       that absorbs the pad. The first cut also found the direct interstage
       lossy and made it an L-section with a small Cc (note
       ``interstage_coupling_capacitor``).
     - Row s21_hg at every corner; lb_sweep bench at slow_hot.
   * - 3
     - Every MIM ideal at 140 GHz; C_B's feed adds 14 to 19 pH to Lb.
     - serious
     - Every RF-path MIM is a cap_rfcmim, emitter bypasses 9 um (0.12 pF,
       near series resonance), C_B four 10 um plates in parallel (about 2 pH).
       Cc is the exception: a 3 um cap_cmim with its 6 pH feed added as an
       estimated wire load, because no cap_rfcmim is small enough.
     - sp bench; lb_sweep bench.
   * - 4
     - A ``.sp`` port used as the noise source reads F - 1 (9.5 dB reads 8.98).
     - serious
     - Plain source through 50 ohm at 290 K, noiseless load.
     - ``tests/noise.test``: matched 3 dB pad at 290 K reads 3.0 dB, 6 dB pad
       at 358 K reads 6.7 dB, on the noise bench itself.
   * - 5
     - Lb chosen at one corner; low-power slow_hot is more negative.
     - serious
     - Each stage swept in both ranges at fast_cold and slow_hot.
     - Rows mu and mu_prime (lb_scale 0.8, 1.0, 1.2, both ranges, every
       corner), met. The lb_sweep bench shows stage 2 alone short of 1.1 at
       1.2 times Lb (``doc/lb_sweep.md``); listed in ``signoff/pending``.
   * - 6
     - Stage 2's load current returns through the top of Lload1.
     - serious
     - Damped 2 pF cap_rfcmim and two series-resonant cap_rfcmim plates at
       each load top, inside the core, and an rsil branch of its own for each stage.
     - Every bench feeds VCC through 1 nH and 0.5 ohm; rows bias_settled and
       load_top_coupling (coupling bench).
   * - 7
     - An emitter-follower helper leaves the DAC no headroom at slow_cold.
     - serious
     - Diode-connected reference with four copies of R_B in its base path.
     - Power bench prints the DAC output voltage at every corner;
       ``benches/bias_dac.sp`` prints the output units' margin.
   * - 8
     - The npn13G2 area spread does not shrink with size, and copies made with
       m share one draw.
     - serious
     - Every npn13G2 is its own instance.
     - Row s21_sigma (40 samples), met on the schematic with a small margin
       after the interstage was centred (note ``s21_sigma_interstage_slope``).
   * - 9
     - A CB-base divider of 0.80 leaves the CE at or below 0.4 V.
     - minor
     - Divider at 0.93 of VCC, which the first cut chose over 0.86 for
       slow_hot's noise figure; the CE sits near 0.9 V and the CB keeps about
       0.9 V at fast_hot.
     - Power bench prints vce_ce1, vce_cb1, vce_ce2 and vce_cb2 at every
       corner.
   * - 10
     - The worst-corner noise budget was optimistic.
     - minor
     - Input L-section absorbs the pad; the noise bench prints each stage's
       share. The first cut also lowered Cpar's estimate from the kit's wire
       coefficients and raised the CB-base divider (note ``noise_slow_hot``).
     - Row nf_hg at every corner.
   * - 11
     - The reference's self-heating differs from the CE's.
     - minor
     - The claim is dropped; corner runs measure the result.
     - Power bench at every corner.
   * - 12
     - Low-frequency negative resistance from the emitter bypass; a fixed-R
       inductor model overstates loss below 140 GHz.
     - minor
     - The first cut found the bypass worse than planned (|S11| above 1 from
       20 to 50 GHz) and lowered R_E to 33 ohm (note
       ``emitter_bypass_negative_resistance``); lumped_l is an R-L ladder.
     - Rows mu and mu_prime from 1 GHz; ``tests/lumped.test``.
   * - 13
     - vce_max is passed in the compression run.
     - minor
     - The p1db steps stop two steps past compression, and the log keeps the
       model's safe-operating-area warnings.
     - p1db bench (stretch row ip1db_stretch). Its log shows stage 2's CB
       units passing 1.6 V below compression (note ``tone_vce_max``); the
       datasheet's absolute maximum ratings give the input power that keeps
       every HBT within vce_max at each corner.
   * - 14
     - Base current is not compensated in current.
     - minor
     - N = 4, with N times R_B in the reference's base path.
     - Power bench and the s21 rows at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 34 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The 2 pF decoupling is inductive at 140 GHz, so most of stage 2's load
       voltage appears at the top of Lload1.
     - serious
     - Fixed: two cap_rfcmim plates of 8.7 and 9.3 um, series-resonant near
       140 GHz, beside the damped 2 pF at each load top. One 9 um plate gave
       4.3 % at the typical corner (19 % without it) but 11.7 % at fast_cold,
       where the cap corner moves its resonance; the pair holds 2.7 to 5.9 %
       over the five corners (coupling bench, schematic).
     - Row load_top_coupling (coupling bench), both ranges, every corner.
   * - 2
     - A capacitance-only extraction gives the core's RF wires no inductance.
     - serious
     - The leaves are drawn and extracted, and cascode_core joins them with a
       lumped_line (or lumped_l for via stacks) for each bus, emitter feed and
       ground return, in schematic and extracted runs alike. Their lengths are
       planned, not drawn, because the stage's placement is not drawn yet.
     - ``signoff/pending`` (core_floorplan).
   * - 3
     - lumped_l with a fixed R gives Q of 3 at 14 GHz instead of about 9.5.
     - minor
     - Fixed: lumped_l is an R-L ladder whose resistance follows the square
       root of frequency, Q = 30.0 at 140 GHz and 10.1 at 14 GHz.
     - ``tests/lumped.test``; its inductance at 14 GHz is 6.9 % high, a listed
       miss (note ``lumped_inductance``).
   * - 4
     - The model's noise figure built from 50 ohm stage figures reads 7.6 dB
       where the cascade gives 6.0 dB.
     - serious
     - Fixed: the model takes section 2's noise figure at the source that
       section 1 presents (its four noise parameters, fitted by the model
       bench from four sources) and section 1's available gain; its noise
       figure is within 0.005 dB of the transistors' at every corner.
     - Rows model_s21 and model_nf; ``tests/model.test`` plants a noise
       figure taken at 50 ohm in a copy of the model.

Review of the first cut
-----------------------

Findings 15 to 23 of *invar-dband design review*, section "Review of the
first cut". Figures in this table are from CI's ``signoff run`` of commit e15c9c4
(2026-12-22), with the drawn leaves extracted, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 34 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 15
     - Gain from regeneration on a narrow peak that moves from 134 to
       145 GHz; S21 from 15.3 to 32.4 dB over the corners.
     - serious
     - Partly fixed. The network is tuned so that the fast corners peak at
       140 to 142 GHz and the slow ones near 132 GHz (notes
       ``gain_corner_spread``, ``sigma_redesign``). Most of the corner spread
       is the transistor's own (unilateral gain of 6.1 dB at slow_hot and
       12.7 dB at fast_cold at 140 GHz), so S21 still runs from 13.7 to
       32.0 dB, and the 130 to 150 GHz spread is up to 8.2 dB.
     - Rows s21_hg, s21_sigma, stretch row s21_spread (sp bench's band
       figures); ``signoff/pending`` (redesign_targets).
   * - 16
     - Sigma judged at tt only; 1.20 dB at fast_cold.
     - serious
     - The lock judges every corner. 0.30, 0.28, 0.27, 0.30 and 0.29 dB at
       tt, slow_cold, slow_hot, fast_cold and fast_hot.
     - Row s21_sigma, 40 samples at every corner.
   * - 17
     - The mu rows read the port stubs at 1 GHz, not the amplifier.
     - serious
     - The sp bench prints least mu and mu-prime where |S21| is 0 dB or
       more. In-band mu reads 1.066 against the project's 1.1.
     - Rows mu_inband and mu_prime_inband (``tests/sparam.test``, the
       scikit-rf cross-check); mu_inband in ``signoff/pending``.
   * - 18
     - A pin named gnd is ngspice's node 0, so ground-return models are
       shorted.
     - serious
     - Every block's ground pin is vss. Each stage returns to the plane
       through 0.5 pH, each emitter network through its own 0.5 pH (note
       ``ground_return``). With every return doubled, mu at 300 GHz reads
       0.983 at fast_cold.
     - Rows mu_ground, mu_prime_ground, and the in-band rows at
       gnd_scale 1 and 2; the first two in ``signoff/pending``.
   * - 19
     - Noise figure 8.96 dB at slow_hot, 0.04 dB from the limit.
     - serious
     - Input stub set towards stage 1's noise optimum, 8.89 dB; the
       0.5 dB margin is not reached (note ``noise_drawn_core``).
     - Row nf_hg; ``signoff/pending`` (redesign_targets).
   * - 20
     - No bench shows internal stability; stage 2 alone has |S11| above 1
       near 44 GHz.
     - serious
     - The kick bench kicks the CB-base side of each Lb and stage 2's base at
       fast_cold, 1.2 times Lb: 0.0011 % left after 1 ns (0.5 mA, 3 ps kicks). Stage 2 alone
       still reads mu of -0.73 near 38 GHz and mu-prime of -0.87 above
       100 GHz at fast_cold (``doc/lb_sweep.md``).
     - Row kick_ringdown; note ``kick_oscillating_copy``; lb_sweep bench;
       ``signoff/pending`` (lb_sweep_margin).
   * - 21
     - Excess phase off by default.
     - minor
     - Run as a crossing (``doc/crossings.md``).
     - ``doc/crossings.md``; ``signoff/pending`` where it fails.
   * - 22
     - Cc is never extracted.
     - minor
     - Cc is its own drawn leaf, coupling_cap, extracted in every bench; its
       feed stays a 6 pH estimate at the top level until the placement is
       drawn.
     - Row coupling_cap in ``signoff/invar_dband_core.toml``;
       ``signoff/pending`` (core_floorplan).
   * - 23
     - Small bench gaps: coupling judged at 140 GHz only, figures not in
       CI's log, IREF at 0.83 V at slow_cold, a last line without a line end,
       a noise-parameter block.
     - minor
     - The coupling bench judges 130 to 150 GHz; ``.ci/run`` prints each
       configuration's table; the README states IREF's range (0.82 to
       1.19 V); the Touchstone reader accepts a complete last line and
       reads past a noise-parameter block.
     - ``tests/sparam.test``; row load_top_coupling, 7.33 % worst (slow_cold)
       after a third series-resonant plate (note ``load_top_slow_corners``).

Review of the redesign
----------------------

The redesigned circuit (drawn leaves, wires modelled at the level above,
retuned networks) was read against the specification, the plan and the
earlier reviews by one reviewer who had no part in the redesign, hunting
faults across ordinary operation, limits and mode changes, and budgets. It
read the netlists, benches, configurations, layout script and notes, and ran
single sp cases and scratch decks. It found no fault in the bias points: CE
collector-emitter voltage at least 0.715 V at slow_cold, CB at least 0.98 V at
fast_hot, the DAC keeping 0.86 V across its PMOS, IREF from 0.824 to 1.198 V.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 34 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - With every ground return doubled, mu 0.984 and mu-prime 0.667 at
       300 GHz (fast_cold, high gain, 1.2 times Lb); |S22| above 1 from 319 to
       367 GHz at nominal.
     - serious
     - Fixed with the drawn placement: stage 2's Lb lines cut to 5 um and a
       66 ohm lb_damp across each of stage 1's 36 um lines; the rows read
       1.004 (sign-off run of 2026-12-23), and a scratch sweep to 450 GHz
       stays above 1 at every corner (note ``stage_placement``).
     - Rows mu_ground, mu_prime_ground.
   * - 2
     - With excess phase on, mu 0.931 and mu-prime -1.40 in band at
       fast_cold, S11 -8.36 dB.
     - serious
     - Open; run as a crossing.
     - ``doc/crossings.md`` and its pending rows.
   * - 3
     - C_B's pin at base_cap's centre puts about 4.3 pH in the Lb wire alone,
       above the 3.3 pH of Lb; at 1.5 times Lb mu falls to 0.956.
     - serious
     - Fixed: C_B is drawn as two base_cap halves at the ends of the Lb
       lines, each plate with its own feed; Lb is the drawn line, carried at
       its length, and ``make layout`` stops when the schematic's differs.
     - Rows mu, mu_ground, base_feed (core configuration); tests
       ``wires.test``.
   * - 4
     - 0.9 dB of gain margin at slow_hot, on the falling skirt.
     - serious
     - Open: 0.30 dB with the placement drawn (13.30 dB), on a front with the
       sigma of S21 at fast_cold (notes ``sigma_redesign``,
       ``stage_placement``).
     - Rows s21_hg, s21_sigma; ``signoff/pending`` (redesign_targets).
   * - 5
     - Noise figure margin 0.11 dB.
     - serious
     - Open: 0.03 dB with the placement drawn (8.968 dB), on a front with
       S11 at fast_cold (note ``stage_placement``).
     - Row nf_hg; ``signoff/pending`` (redesign_targets).
   * - 6
     - 16 um emitter feeds cannot be drawn with four emitter_net cells
       below the row; 24 um costs 0.14 dB and 0.03 dB of noise figure.
     - minor
     - Fixed: one emitter_net a CE pair, abutted under the row; each pair's
       drawn feed is a 3.8 um drop, a 2.9 um join and a 6.2 um feed, carried
       at those lengths.
     - Row emitter_resonance (core configuration); tests ``wires.test``.
   * - 7
     - Cc undrawn.
     - minor
     - Fixed: Cc is the drawn leaf coupling_cap; Lload1 went from 88 to 87 um
       for the 2 fF that its extraction adds.
     - Row coupling_cap (core configuration); every macro row.
   * - 8
     - CB units pass vce_max from -24 dBm; the pending row quoted older
       figures.
     - minor
     - The datasheet states the input power that keeps every HBT within
       vce_max, as an absolute maximum rating.
     - p1db bench at the five corners (datasheet, absolute maximum ratings).
   * - 9
     - load_top_coupling misses at slow_cold (12.49 %), not fast_cold.
     - minor
     - Fixed: a third plate of 8.2 um at each load top, 7.34 % worst.
     - Row load_top_coupling.
   * - 10
     - The kick bench kicked cbt, the C_B side of Lb, close to an RF short.
     - minor
     - Fixed: it kicks bcb1 and bcb2, the CB-base side (2.5 to 2.7 mV peaks
       at the output against 0.5 to 0.8 mV before).
     - Row kick_ringdown.
   * - 11
     - Stale documents.
     - minor
     - Fixed: notes, pending, this table and the README.
     - This file; ``signoff/pending``.
   * - 12
     - In-band mu 1.067 against 1.1.
     - serious
     - Open, with 1 to 3.
     - Row mu_inband, in ``signoff/pending``.

Review of the drawn core
------------------------

Findings 24 to 31 of *invar-dband design review*, section "Review of the
drawn core". Figures are from ``signoff run`` of commit 3e92987 on a fresh
clone (drawn leaves extracted; the circuit of commit e8dff95, with stage 2's
CB-base bus damped by an RC from each end to ground) unless a row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 34 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 24
     - S21 at slow_hot on the skirt; 12.81 dB with cje, cjc and cjcp 2 % up;
       S11 at fast_cold -7.61 dB at 1.2 times Lb.
     - serious
     - Partly fixed: divider at 0.98, stage 2 at 2.1 mA a unit, stage 1's Lb
       lines 24 um. S21 13.41 dB (12.92 with 2 % more capacitance), S11 at
       fast_cold -10.01 dB and -9.52 dB at 1.2 times Lb. Recentring moved
       the fast corners' sigma over 0.4 dB (note ``margin_front``).
     - Rows s21_margin (open), s21_lb, s11_margin, s11_lb; the capacitance
       runs (2 % up and down, five corners) in ``doc/crossings.md``, section
       "Model error and excess phase on the present circuit".
   * - 25
     - Noise figure 0.03 dB from its limit; 9.033 dB at a crossing.
     - serious
     - Partly fixed: 8.920 dB at slow_hot, 8.997 dB at ss with bcs passives,
       9.022 dB at slow_hot with the capacitances 2 % up. No lever off the
       front found (notes ``margin_front``, ``stage1_emitter_inductance``).
     - Row nf_margin (open); crossing configuration's nf_hg, judged in CI;
       ``doc/crossings.md``.
   * - 26
     - The mismatch row is a tuned point estimate.
     - serious
     - ``make mismatch`` writes 200 samples of another draw with the 95 %
       interval. On the present circuit (the same fresh clone of 3e92987)
       it reads 0.289 dB at fast_cold (0.263 to 0.320 dB) and 0.215 dB at
       slow_hot (0.195 to 0.238 dB), against 0.396 and 0.245 dB on the
       lock's 40 seeds; recorded in the datasheet, not used to tune.
     - Rows s21_sigma, s21_sigma_margin (open); ``tests/sigma_interval.test``.
   * - 27
     - S21 follows VCC.
     - serious
     - Open: at 1.9 V both devices sit near quasi-saturation, so no CB-base
       bias reaches 0.2 dB; 0.67 dB at slow_hot (notes ``supply_cb_vce``,
       ``cb_bias_not_taken``).
     - Row s21_supply (supply bench), in ``signoff/pending``.
   * - 28
     - The IREF pins' direction written backwards.
     - serious
     - Fixed in the README, the datasheet and every bench comment; the
       pins' level is stated as 0.82 to 1.20 V.
     - Every bench sinks each pin's 50 uA to ground; rows iref_pin_low and
       iref_pin_high (bias_dac bench) hold the level at 0.82 to 1.20 V.
   * - 29
     - No bench checks its operating point.
     - minor
     - Fixed: every deck checks the supply current and each CE's VCE
       against a stated window (note ``bench_bias_window``). After stage 2's
       current rose, the macro benches' floor went to 14 and 7 mA, so a macro
       with stage 1 unbiased (10.4 to 10.8 mA) still stops. The check
       caught the noise deck's lost operating point at tt on commit
       e8dff95 (supplies left at 0 V by the transient operating point);
       the noise and DAC decks now allow 2000 Newton iterations.
     - ``tests/model_bench.test``, ``tests/noise.test``; IREF1-open copies
       of the power bench at the five corners (note).
   * - 30
     - Stage 2 alone unstable at fast_cold.
     - minor
     - Open, with three attempts (note ``margin_front``): mu -0.369 near
       45 GHz; mu-prime 0.842 near 204 GHz, up from 0.388 at 300 GHz once
       the CB-base bus was damped (note
       ``excess_phase_output_resonance``). Stage 1 alone is now benched too (lb_sweep_input) and is unstable at fast_cold as
       well (mu 0.769, mu-prime 0.132), with three attempts (note
       ``stage1_alone_stability``).
     - Rows stage2_alone_* and stage1_alone_*, in ``signoff/pending``.
   * - 31
     - ``make tone`` fails on a fresh clone.
     - minor
     - Fixed: the bench targets draw the layout when it is missing.
     - A fresh-clone run of ``make tone`` outside CI.

Review of the margin change
---------------------------

One reader who had no part in the change read the specification and the
diff from ac71305 to 69ffdf4 of ``spice/``, ``layout/core.tcl``, the fault
patches and the pending list, and ran the DAC bench alone and two small
draw-order decks. No serious fault was found.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 34 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The DAC's ten output devices became two, so every later npn13G2 takes
       other fixed-seed draws; the sigma figures before and after compare
       different samples.
     - minor
     - Fixed: the same 200 samples of seed 7 (the ``signoff sim`` command
       of ``make mismatch``) on a fresh clone of ac71305, leaves extracted,
       read 0.405 dB at fast_cold (95 % interval 0.369 to 0.449 dB) and
       0.216 dB at slow_hot (0.197 to 0.240 dB), against 0.288 dB (0.263
       to 0.320 dB) and 0.212 dB on 69ffdf4: at fast_cold the intervals do
       not overlap, so the change lowered sigma there and the drop is not
       a change of draws.
     - Row s21_sigma_margin, in ``signoff/pending``.
   * - 2
     - IREF1 reads 1.197 V at fast_hot in the low-power range, above the
       stated 1.19 V.
     - minor
     - Fixed: the README and datasheet state 0.82 to 1.20 V.
     - Power bench; rows iref_pin_low and iref_pin_high (bias_dac bench).
   * - 3
     - ``benches/bias_dac.sp`` cannot run (a device it saves no longer
       exists, and its vss floats) and benches only units = 5.
     - minor
     - Fixed: the bench runs the whole macro through a RANGE edge in both
       directions, each DAC loaded by its stage (note ``bias_dac_bench``).
     - Rows dac1_* and dac2_* and the IREF rows, in the macro's
       configuration.
   * - 4
     - Stale text in the README blocks table and two comments.
     - minor
     - Fixed: the README's blocks and benches tables and the DAC's
       comment.
     - Read, no test.

Findings 36 and 38 of the review of the plan
--------------------------------------------

Findings 36 and 38 of *invar-dband design review*, section "Review of the
plan", apply to drawing the RF path.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 34 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 36
     - A drawn pad smaller than 12 fF flatters the rows (7 fF at both pads:
       S21 at slow_hot 13.63 against 13.41 dB, S11 at fast_cold -12.75
       against -10.01 dB).
     - serious
     - Fixed: match_in and match_out carry the drawn pad's extraction
       (8.05 fF) and a top-up of 3.95 fF; ``layout/pad_cap.tcl`` extracts
       the pad in ``make layout`` and stops the build when the extraction
       exceeds 12 fF or the two do not sum to 12 fF.
     - ``make layout`` (every CI run); row rf_pad_cap in the core's
       configuration.
   * - 38
     - The locked sigma row follows the draw order: each added device moves
       the 40 fixed-seed samples.
     - minor
     - Done: the row was read after each change of the device list, and the
       design margin is quoted from ``make mismatch`` (200 samples of seed
       7). Drawing the RF path adds 24 devices; the retune in
       ``doc/notes/rf_path_drawn.md`` was judged on the lock's seeds and on
       seed 7.
     - Rows s21_sigma and s21_sigma_margin; ``make mismatch``, outside CI,
       in the datasheet.

Review of the drawn RF path
---------------------------

One reader who had no part in the change read the specification, the plan's
section on the drawn RF path, the review's findings 32 to 40, and the
change's circuit, layout, benches and configuration, and ran DRC, LVS, pex
and the core's rows, the two Lb sweep benches and the sp bench at tt, and
scratch copies of the sp deck at slow_hot and fast_cold. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 34 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - Both Lb sweep benches still carried the old Lb lines and load stubs,
       so their post steps stopped and the ten stage-alone rows read "not
       measured" behind their pending entries.
     - fault
     - Fixed: ``benches/lb_sweep_input.sp`` takes stage 1's 12 um Lb lines
       and 90 um Lload1, ``benches/lb_sweep.sp`` stage 2's drawn out feed,
       Lload2 in its three stretches and the de-Q resistor, and
       ``tools/lb_sweep.tcl`` compares a stub drawn in stretches as their
       sum (tests macro-6a and macro-6b).
     - Rows stage1_alone_* and stage2_alone_*, judged again and in
       ``signoff/pending`` with their new figures.
   * - F2
     - The de-Q resistor was drawn tapping Lload2 at 20.7 um from the tee
       and 29.7 um before the load top, but the schematic hung it on
       separate lines from t2 and top2; split at the drawn taps, S11 at
       fast_cold read -9.81 dB.
     - fault
     - Fixed: Lload2 is three lumped lines between the taps, written to
       wires.txt as load2_a, load2_b and load2_c, and the network was
       retuned (``doc/notes/rf_path_drawn.md``).
     - ``make layout`` (``tools/wires.tcl``, tests wires-12 to wires-14);
       rows s11_hg and s11_margin.
   * - F3
     - vcc_branch's heads carry stage 2's 8.4 mA at 0.44 mA a contact and
       0.6 mA a via, against the kit's 0.3 and 0.4 mA.
     - fault
     - Fixed: the rsil is 9 by 3 um (same squares): about 29 contacts a
       head, 0.29 mA each, and 21 cuts a via level, 0.40 mA each. The
       PCell's own limit of 0.11 mA a contact is not met.
     - Row vcc_branch_resistance; no row judges current density.
   * - F4
     - The core's DC paths exceed the kit's current limits: each stage's
       out through one TopVia1, the reference's current on a 0.4 um Metal2
       strip and one Via1, single cuts at the ibias landing, and each
       unit's CE-to-CB path.
     - fault
     - Open: a repair of the first three, drawn and run in a scratch copy,
       moved S21 at tt 0.63 dB before a retune; the units' own paths need
       the CE-CB node's budget reopened (``doc/notes/core_dc_paths.md``).
     - ``signoff/pending`` (core_current_density).
   * - F5
     - The core's configuration failed DRC (Slt.c.M1 round the output
       stub's via stack) and LVS (rf_pad), and neither was pending.
     - fault
     - Fixed for DRC: the plane's holes may stand up to half a pitch off
       the grid on each side. rf_pad's LVS is a tool limit, pending with
       its stand-ins.
     - DRC of rf_path; ``signoff/pending`` (invar_dband_core:lvs:rf_pad).
   * - R1
     - The RF path is only partly drawn, and the pending list still said
       none of it was.
     - risk
     - The macro_layout entry lists what is drawn and what is not (Lload1
       and stage 1's load top, the bus_damp placement, the DACs, the top
       cell's pins and VCC joins).
     - ``signoff/pending``.
   * - R2
     - The new s21_yield row had no pending entry.
     - risk
     - Fixed: the entry gives the least sample and the count under 13 dB.
     - Row s21_yield.
   * - R3
     - The noise figure at the ss_bcs crossing had 0.015 dB of margin.
     - risk
     - Open: the retune left 0.019 dB (8.981 dB); kept with nf_margin.
     - ``signoff/pending`` (crossing_nf_ss_bcs).
   * - R4
     - Ground returns of the resonant plates through other rings, and the
       couplings of the RFIN ground pad to the stub and of the de-Q feed
       to Lload2, are not modelled.
     - risk
     - Not done: no run quantifies them yet.
     - None.
   * - N1 to N8
     - The pad's capacitance in place (8.22 fF against 8.05 fF alone); a
       weak load_top_resonance row; the load top's feeds as a star; the
       narrow feeds' z0 without a derivation; the divider's rhigh under the
       PCell's least length; rshunt in every bench; stale text; the new
       draw order.
     - note
     - The narrow feeds' z0 is derived in ``doc/notes/line_width.md``; the
       rhigh is 0.96 um long; the stale text was mended; the draw order was
       read again (finding 38 above). The pad's 0.17 fF in place, the
       resonance row and the star model are left as the review found them.
     - ``make layout``; rows s21_sigma and s21_sigma_margin.

Faults found after landing
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 34 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The datasheet took the nominal for the samples' mean at slow_hot,
       giving about 1 % of parts under 13 dB.
     - minor
     - Fixed: it gives the samples' mean and 3 of 200 under 13 dB.
     - Read, no test.
   * - M1
     - The model's table held the five sign-off corners alone; at the eight
       supply and temperature ends the model stopped at time 0.
     - minor
     - Fixed: the table holds those corners too (``doc/notes/model_corners.md``).
     - Row model_table_s21 in the model corners configuration.
