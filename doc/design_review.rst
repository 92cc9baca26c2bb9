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
       units passing 1.6 V from about -28 dBm at tt, below compression
       (note ``tone_vce_max``); listed in ``signoff/pending``.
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
     - Not built yet: the core is not drawn. The rule is in the layout's
       pending row: a lumped_line of drawn length and stated Q in each RF wire.
     - ``signoff/pending`` (cascode_core_layout).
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
     - Not built yet: the model. The rule is in its pending row.
     - ``signoff/pending`` (model_s21).
