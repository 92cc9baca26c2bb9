// Real-number model of invar_dband
`timescale 1ns / 1ps

`ifndef INVAR_DBAND_FIGURES_FILE
`define INVAR_DBAND_FIGURES_FILE "invar_dband_figures.svh"
`endif

module invar_dband #(
    parameter string CORNER = "tt"
) (
    input  wire RANGE,    // 1 high gain, 0 low power
    input  real RFIN,     // 140 GHz wave amplitude, sqrt(W)
    output real RFOUT,    // 140 GHz wave amplitude, sqrt(W)
    output real GAIN_DB,  // S21 at 140 GHz
    output real NF_DB,
    output real S11_DB,
    output real S22_DB,
    output real IDD_MA    // supply current of both stages
);
  import complex_math::*;

  localparam real Z0 = 50.0;

  // Keep the figures of each RANGE level
  real gain_db_by_range[0:1];
  real nf_db_by_range[0:1];
  real s11_db_by_range[0:1];
  real s22_db_by_range[0:1];
  real idd_ma_by_range[0:1];
  real s21_magnitude_by_range[0:1];
  bit loaded[0:1];

  // Remember the corners and lines read
  string corners_listed[$];
  string lines_listed[$];

  string instance_path = $sformatf("%m");
  real not_a_number;
  real s21_magnitude;

  // Scale the input wave by |S21|
  // The model has no compression, phase or delay, so RFOUT is only good for
  // small signals and power budgets.
  assign RFOUT = s21_magnitude * RFIN;

  // Tell a finite number from NaN and infinity
  function automatic bit finite(real value);
    return value - value == 0.0;
  endfunction

  // Note a line and its corner, refusing a line twice
  function automatic void list_corner(string corner, int range);
    string line_name = $sformatf("%s RANGE %0d", corner, range);
    bit seen = 0;

    foreach (lines_listed[i])
      if (lines_listed[i] == line_name)
        $fatal(1, "invar_dband: %s has two lines in %s", line_name, `INVAR_DBAND_FIGURES_FILE);
    lines_listed.push_back(line_name);

    foreach (corners_listed[i]) if (corners_listed[i] == corner) seen = 1;
    if (!seen) corners_listed.push_back(corner);
  endfunction

  // List the corners read
  function automatic string corner_names();
    string names = "";
    foreach (corners_listed[i]) names = {names, (i == 0) ? "" : ", ", corners_listed[i]};
    if (names == "") names = "no corner";
    return names;
  endfunction

  // Cascade the two sections of one table line
  // Section 1 (a) is the input network, stage 1 and the interstage, section 2
  // (b) is stage 2 and the output network, both referred to 50 ohm.
  function automatic void record_figures(
      string corner, int range,
      real s11a_re, real s11a_im, real s21a_re, real s21a_im,
      real s12a_re, real s12a_im, real s22a_re, real s22a_im,
      real s11b_re, real s11b_im, real s21b_re, real s21b_im,
      real s12b_re, real s12b_im, real s22b_re, real s22b_im,
      real f1, real fmin2, real rn2, real gopt2_re, real gopt2_im,
      real i1_ma, real i2_ma);
    complex one = to_complex(1.0);
    complex s11a = to_complex(s11a_re, s11a_im);
    complex s21a = to_complex(s21a_re, s21a_im);
    complex s12a = to_complex(s12a_re, s12a_im);
    complex s22a = to_complex(s22a_re, s22a_im);
    complex s11b = to_complex(s11b_re, s11b_im);
    complex s21b = to_complex(s21b_re, s21b_im);
    complex s12b = to_complex(s12b_re, s12b_im);
    complex s22b = to_complex(s22b_re, s22b_im);
    complex gamma_opt2 = to_complex(gopt2_re, gopt2_im);
    complex loop, s21, s11, s22, gamma_s2;
    real f2, ga1, f;
    string where = $sformatf("invar_dband: %s RANGE %0d in %s", corner, range, `INVAR_DBAND_FIGURES_FILE);

    // Refuse a line that cannot be a pair of sections
    if (range != 0 && range != 1) $fatal(1, "%s: RANGE must be 0 or 1", where);
    list_corner(corner, range);
    if (f1 < 1.0 || fmin2 < 1.0)
      $fatal(1, "%s: f1 %g and fmin2 %g must be linear noise factors of 1 or more", where, f1, fmin2);
    if (rn2 < 0.0) $fatal(1, "%s: rn2 %g ohm is negative", where, rn2);
    if (abs2(s22a) >= 1.0) $fatal(1, "%s: |S22a| %g leaves section 1 no available gain", where, magnitude(s22a));
    if (abs2(gamma_opt2) >= 1.0) $fatal(1, "%s: |Gamma_opt2| %g is 1 or more", where, magnitude(gamma_opt2));
    if (i1_ma < 0.0 || i2_ma < 0.0) $fatal(1, "%s: currents %g and %g mA must not be negative", where, i1_ma, i2_ma);
    if (corner != CORNER) return;

    // Cascade the sections at 50 ohm
    loop = sub(one, mul(s22a, s11b));
    s21 = div(mul(s21a, s21b), loop);
    s11 = add(s11a, div(mul(mul(s12a, s21a), s11b), loop));
    s22 = add(s22b, div(mul(mul(s21b, s12b), s22a), loop));

    // Add section 2's noise by Friis
    // Section 2's noise factor is taken at the source that section 1 presents,
    // and section 1's gain is its available gain from 50 ohm.
    gamma_s2 = s22a;
    f2 = fmin2 + 4.0 * (rn2 / Z0) * abs2(sub(gamma_s2, gamma_opt2))
                 / ((1.0 - abs2(gamma_s2)) * abs2(add(one, gamma_opt2)));
    ga1 = abs2(s21a) / (1.0 - abs2(s22a));
    f = f1 + (f2 - 1.0) / ga1;

    // Store the figures in dB
    s21_magnitude_by_range[range] = magnitude(s21);
    gain_db_by_range[range] = 10.0 * $log10(abs2(s21));
    nf_db_by_range[range] = 10.0 * $log10(f);
    s11_db_by_range[range] = 10.0 * $log10(abs2(s11));
    s22_db_by_range[range] = 10.0 * $log10(abs2(s22));
    idd_ma_by_range[range] = i1_ma + i2_ma;
    loaded[range] = 1;

    // Refuse a cascade that is not finite
    if (!finite(gain_db_by_range[range]) || !finite(nf_db_by_range[range])
        || !finite(s11_db_by_range[range]) || !finite(s22_db_by_range[range]))
      $fatal(1, "%s: the cascade is not finite (S21 %g dB, NF %g dB, S11 %g dB, S22 %g dB)", where,
             gain_db_by_range[range], nf_db_by_range[range], s11_db_by_range[range], s22_db_by_range[range]);
  endfunction

  // Follow RANGE at once
  // The transistor macro settles in about 0.5 us after entering the
  // high-gain range, which the model leaves out.
  function automatic void follow_range();
    if ((RANGE === 1'b0 || RANGE === 1'b1) && loaded[RANGE]) begin
      s21_magnitude = s21_magnitude_by_range[RANGE];
      GAIN_DB = gain_db_by_range[RANGE];
      NF_DB = nf_db_by_range[RANGE];
      S11_DB = s11_db_by_range[RANGE];
      S22_DB = s22_db_by_range[RANGE];
      IDD_MA = idd_ma_by_range[RANGE];
    end else begin
      s21_magnitude = not_a_number;
      GAIN_DB = not_a_number;
      NF_DB = not_a_number;
      S11_DB = not_a_number;
      S22_DB = not_a_number;
      IDD_MA = not_a_number;
      if (RANGE === 1'b0 || RANGE === 1'b1)
        $error("%s: no figures for corner '%s' at RANGE %b in %s, so every output is NaN",
               instance_path, CORNER, RANGE, `INVAR_DBAND_FIGURES_FILE);
      else
        $error("%s: RANGE is %b, so every output is NaN until RANGE is 0 or 1", instance_path, RANGE);
    end
  endfunction

  initial begin
    // Make a quiet NaN
    not_a_number = $bitstoreal(64'h7ff8_0000_0000_0000);

    // Read the figures table
    // Each line of the table expands to one call of record_figures.
`define INVAR_DBAND_FIGURES(corner, range, s11a_re, s11a_im, s21a_re, s21a_im, s12a_re, s12a_im, s22a_re, s22a_im, s11b_re, s11b_im, s21b_re, s21b_im, s12b_re, s12b_im, s22b_re, s22b_im, f1, fmin2, rn2, gopt2_re, gopt2_im, i1_ma, i2_ma) \
    record_figures(corner, range, s11a_re, s11a_im, s21a_re, s21a_im, s12a_re, s12a_im, s22a_re, s22a_im, s11b_re, s11b_im, s21b_re, s21b_im, s12b_re, s12b_im, s22b_re, s22b_im, f1, fmin2, rn2, gopt2_re, gopt2_im, i1_ma, i2_ma);
`include `INVAR_DBAND_FIGURES_FILE
`undef INVAR_DBAND_FIGURES

    // Stop on a corner without figures
    // A corner with one range alone serves that range, and the other range
    // reads NaN with an error.
    if (!loaded[0] && !loaded[1])
      $fatal(1, "invar_dband: no figures for corner '%s' in %s, which has figures for %s",
             CORNER, `INVAR_DBAND_FIGURES_FILE, corner_names());

    // Follow RANGE for the rest of the run
    forever begin
      follow_range();
      @(RANGE);
    end
  end

endmodule
