// Model bench top for invar_dband
// Compile from the project root, then run with the range:
//   iverilog -g2012 -s model_top -I model -DINVAR_DBAND_CORNER=\"tt\"
//       -DINVAR_DBAND_FIGURES_FILE=\"build/model/invar_dband_figures.svh\"
//       -o build/model/model_top.vvp
//       model/complex_math.sv model/invar_dband.sv benches/model_top.sv
//   vvp -n build/model/model_top.vvp +RANGE=1
// Icarus 13 cannot hand a string parameter on to an instance, so the corner
// comes from the define, not from -P. -s model_top keeps Icarus from running
// invar_dband alone as a second root when the corner define is missing.
// Without -DINVAR_DBAND_FIGURES_FILE the table is invar_dband_figures.svh,
// found through -I model.
`timescale 1ns / 1ps

module model_top;
  // Read RANGE before any process starts
  function automatic logic range_from_plusarg();
    string text;
    if (!$value$plusargs("RANGE=%s", text)) return 1'bx;
    if (text == "0") return 1'b0;
    if (text == "1") return 1'b1;
    return 1'bx;
  endfunction

  logic range_level = range_from_plusarg();
  real rfin = 0.0;
  real rfout, gain_db, nf_db, s11_db, s22_db, idd_ma;

`ifdef INVAR_DBAND_CORNER
  invar_dband #(.CORNER(`INVAR_DBAND_CORNER)) dut (
      .RANGE(range_level),
      .RFIN(rfin),
      .RFOUT(rfout),
      .GAIN_DB(gain_db),
      .NF_DB(nf_db),
      .S11_DB(s11_db),
      .S22_DB(s22_db),
      .IDD_MA(idd_ma)
  );
`else
  initial $fatal(1, "model_top: no corner; compile with -DINVAR_DBAND_CORNER=\\\"NAME\\\"");
`endif

  function automatic void refuse_nan(string name, real value);
    if (value != value) $fatal(1, "model_top: %s is NaN", name);
  endfunction

  initial begin
    string text;

    // Check the range
    if (range_level !== 1'b0 && range_level !== 1'b1) begin
      if (!$value$plusargs("RANGE=%s", text)) text = "nothing";
      $fatal(1, "model_top: +RANGE must be 0 or 1, not %s", text);
    end

    // Print the figures once the model has read its table
    #1;
    refuse_nan("model_s21_db", gain_db);
    refuse_nan("model_nf_db", nf_db);
    refuse_nan("model_s11_db", s11_db);
    refuse_nan("model_s22_db", s22_db);
    refuse_nan("model_idd_ma", idd_ma);
    refuse_nan("RFOUT", rfout);
    $display("model_s21_db = %.9g", gain_db);
    $display("model_nf_db = %.9g", nf_db);
    $display("model_s11_db = %.9g", s11_db);
    $display("model_s22_db = %.9g", s22_db);
    $display("model_idd_ma = %.9g", idd_ma);
    $finish;
  end

endmodule
