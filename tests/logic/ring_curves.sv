module ring_curves;
  timeunit 1ps;
  timeprecision 1fs;

  localparam real Picosecond = 1.0e-12;
  localparam real Volts = 0.3;

  real        vctrl = Volts;
  logic [5:0] band = 6'd5;
  logic       fitted_ck, geometric_ck;
  int         failed = 0;

  // the fitted ring reads its curves from +ring_curves=FILE
  ronspire_ring_model #(.CURVATURE(-2.0), .V_MID(0.25), .PLUSARG("")) geometric (
    .vctrl (vctrl),
    .band  (band),
    .ck    (geometric_ck)
  );

  ronspire_ring_model #(.PLUSARG("ring_")) fitted (
    .vctrl (vctrl),
    .band  (band),
    .ck    (fitted_ck)
  );

  // read $realtime alone: Verilator truncates it to whole picoseconds inside a product
  task automatic measure(input bit which, input real expected, input string what);
    real first, last, frequency;
    if (which) @(posedge fitted_ck); else @(posedge geometric_ck);
    first = $realtime;
    repeat (1000) if (which) @(posedge fitted_ck); else @(posedge geometric_ck);
    last = $realtime;
    frequency = 1000.0 / ((last - first) * Picosecond);
    if (frequency / expected - 1.0 > 1.0e-4 || frequency / expected - 1.0 < -1.0e-4) failed++;
    $display("%s: %.6f GHz against %.6f GHz", what, frequency * 1.0e-9, expected * 1.0e-9);
  endtask

  // the file gives band b 1.0e9 + 1.0e7 b + 5.0e8 v - 2.0e8 v^2
  initial begin
    measure(1'b1, 1.0e9 + 5.0e7 + 5.0e8 * Volts - 2.0e8 * Volts * Volts, "fitted curve of band 5 at 0.3 V");
    measure(1'b0, 1.6558e9 * $pow(0.981578, 5) * (1.0 + 0.8856 * 0.05 - 2.0 * 0.05 * 0.05),
            "geometric band 5 at 0.3 V with curvature -2 about 0.25 V");
    band = 6'd63;
    measure(1'b1, 1.0e9 + 6.3e8 + 5.0e8 * Volts - 2.0e8 * Volts * Volts, "fitted curve of band 63 at 0.3 V");
    $display("%0d failed", failed);
    if (failed != 0) $fatal(1, "ring curves test failed");
    $finish;
  end

endmodule
