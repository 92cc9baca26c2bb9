// Testbench of the invar_dband model
`timescale 1ns / 1ps

module invar_dband_tb;
  localparam int CORNERS = 5;
  localparam real DB_TOLERANCE = 1e-6;
  localparam real MA_TOLERANCE = 1e-9;
  localparam real RELATIVE_TOLERANCE = 1e-9;

  logic range_level = 1'b1;
  real rfin = 0.01;

  real gain_db[0:CORNERS-1];
  real nf_db[0:CORNERS-1];
  real s11_db[0:CORNERS-1];
  real s22_db[0:CORNERS-1];
  real idd_ma[0:CORNERS-1];
  real rfout[0:CORNERS-1];

  int checks = 0;
  int failures = 0;

  // Name the corners in instance order
  function automatic string corner_name(int index);
    case (index)
      0: return "tt";
      1: return "slow_cold";
      2: return "slow_hot";
      3: return "fast_cold";
      default: return "fast_hot";
    endcase
  endfunction

  // Place one model per corner
  for (genvar index = 0; index < CORNERS; index++) begin : corner
    real gain, noise, input_return, output_return, current, output_wave;

`define MODEL_PORTS .RANGE(range_level), .RFIN(rfin), .RFOUT(output_wave), .GAIN_DB(gain), \
    .NF_DB(noise), .S11_DB(input_return), .S22_DB(output_return), .IDD_MA(current)
    case (index)
      0: invar_dband #(.CORNER("tt")) dut (`MODEL_PORTS);
      1: invar_dband #(.CORNER("slow_cold")) dut (`MODEL_PORTS);
      2: invar_dband #(.CORNER("slow_hot")) dut (`MODEL_PORTS);
      3: invar_dband #(.CORNER("fast_cold")) dut (`MODEL_PORTS);
      default: invar_dband #(.CORNER("fast_hot")) dut (`MODEL_PORTS);
    endcase
`undef MODEL_PORTS

    always @* begin
      gain_db[index] = gain;
      nf_db[index] = noise;
      s11_db[index] = input_return;
      s22_db[index] = output_return;
      idd_ma[index] = current;
      rfout[index] = output_wave;
    end
  end

  // Tell NaN, the only value unequal to itself
  function automatic bit is_nan(real value);
    return value != value;
  endfunction

  // Compare one output, failing on NaN
  function automatic void check(string what, real value, real expected, real tolerance);
    real error = value > expected ? value - expected : expected - value;
    checks++;
    if (!(error <= tolerance)) begin
      failures++;
      $display("FAIL %s = %.9f, expected %.9f", what, value, expected);
    end
  endfunction

  // Expect NaN from one output
  function automatic void check_nan(string what, real value);
    checks++;
    if (!is_nan(value)) begin
      failures++;
      $display("FAIL %s = %.9f, expected NaN", what, value);
    end
  endfunction

  // Check one corner against its answers
  function automatic void expect_figures(string step, int index, real gain, real noise,
                                         real input_return, real output_return, real current);
    string where = $sformatf("%s, %s", step, corner_name(index));
    real wave = 10.0 ** (gain / 20.0) * rfin;
    int failures_before = failures;

    check({where, ": GAIN_DB"}, gain_db[index], gain, DB_TOLERANCE);
    check({where, ": NF_DB"}, nf_db[index], noise, DB_TOLERANCE);
    check({where, ": S11_DB"}, s11_db[index], input_return, DB_TOLERANCE);
    check({where, ": S22_DB"}, s22_db[index], output_return, DB_TOLERANCE);
    check({where, ": IDD_MA"}, idd_ma[index], current, MA_TOLERANCE);
    check({where, ": RFOUT"}, rfout[index], wave, RELATIVE_TOLERANCE * wave);
    if (failures == failures_before) $display("PASS %s", where);
  endfunction

  // Check every corner at one level
  // The answers are worked by hand in the comments of the known-answer table
  // tests/cases/model/known_answers.svh, which the testbench must be compiled
  // with (-DINVAR_DBAND_FIGURES_FILE).
  function automatic void expect_range(string step, logic level);
    if (level) begin
      expect_figures(step, 0, 18.860566477, 4.842998393, -7.407370122, -10.969100130, 20.0);
      expect_figures(step, 1, 20.000000000, 3.399480617, -20.000000000, -13.979400087, 23.0);
      expect_figures(step, 2, 19.084850189, 4.522976710, -13.979400087, -20.000000000, 22.0);
      expect_figures(step, 3, 26.020599913, 2.787536010, -7.958800173, -6.020599913, 26.0);
      expect_figures(step, 4, 24.082399653, 3.802112417, -13.979400087, -10.457574906, 27.0);
    end else begin
      expect_figures(step, 0, 11.666934847, 4.831909344, -15.531266586, -8.552972839, 8.25);
      expect_figures(step, 1, 13.979400087, 4.771212547, -26.020599913, -12.041199827, 11.5);
      expect_figures(step, 2, 12.041199827, 5.282737772, -12.041199827, -20.000000000, 11.0);
      expect_figures(step, 3, 21.583624921, 2.844307338, -10.457574906, -7.958800173, 13.0);
      expect_figures(step, 4, 19.084850189, 4.036923376, -12.041199827, -9.118639113, 13.5);
    end
  endfunction

  // Check that every output is NaN
  function automatic void expect_unknown(string step);
    for (int index = 0; index < CORNERS; index++) begin
      string where = $sformatf("%s, %s", step, corner_name(index));
      int failures_before = failures;

      check_nan({where, ": GAIN_DB"}, gain_db[index]);
      check_nan({where, ": NF_DB"}, nf_db[index]);
      check_nan({where, ": S11_DB"}, s11_db[index]);
      check_nan({where, ": S22_DB"}, s22_db[index]);
      check_nan({where, ": IDD_MA"}, idd_ma[index]);
      check_nan({where, ": RFOUT"}, rfout[index]);
      if (failures == failures_before) $display("PASS %s", where);
    end
  endfunction

  initial begin
    // Start in the high-gain range
    #1 expect_range("RANGE 1 from time 0", 1'b1);

    // Double the input wave
    rfin = 0.02;
    #1 expect_range("RANGE 1, RFIN doubled", 1'b1);

    // Change RANGE both ways
    range_level = 1'b0;
    #1 expect_range("RANGE 1 to 0", 1'b0);
    range_level = 1'b1;
    #1 expect_range("RANGE 0 to 1", 1'b1);

    // Make RANGE unknown and bring it back
    range_level = 1'bx;
    #1 expect_unknown("RANGE 1 to x");
    range_level = 1'b0;
    #1 expect_range("RANGE x to 0", 1'b0);
    range_level = 1'bz;
    #1 expect_unknown("RANGE 0 to z");
    range_level = 1'b1;
    #1 expect_range("RANGE z to 1", 1'b1);
    range_level = 1'bx;
    #1 range_level = 1'bz;
    #1 expect_unknown("RANGE 1 to x to z");
    range_level = 1'b0;
    #1 expect_range("RANGE z to 0", 1'b0);

    // Report and stop on any failure
    $display("invar_dband_tb: %0d checks, %0d failed", checks, failures);
    if (failures > 0) $fatal(1, "invar_dband_tb: FAIL");
    $display("invar_dband_tb: PASS");
    $finish;
  end

endmodule
