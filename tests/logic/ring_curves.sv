module ring_curves;
  timeunit 1ps;
  timeprecision 1fs;

  localparam real Picosecond = 1.0e-12;
  localparam real Volts = 0.3;
  localparam real Vdd = 0.7;
  localparam real Drift = -2.0e4;

  real        vdd = Vdd;
  real        vctrl = Volts;
  real        vtrack_middle = 0.5 * Vdd;
  real        vtrack_high = 0.5 * Vdd + 0.1;
  logic [5:0] band = 6'd5;
  logic       fitted_ck, geometric_ck, tracked_ck, drifting_ck;
  int         failed = 0;

  // the fitted ring reads its curves from +ring_curves=FILE
  ronspire_ring_model #(.CURVATURE(-2.0), .V_MID(0.25), .PLUSARG("")) geometric (
    .vdd    (vdd),
    .vctrl  (vctrl),
    .vtrack (vtrack_middle),
    .band   (band),
    .ck     (geometric_ck)
  );

  ronspire_ring_model #(.PLUSARG("ring_")) fitted (
    .vdd    (vdd),
    .vctrl  (vctrl),
    .vtrack (vtrack_middle),
    .band   (band),
    .ck     (fitted_ck)
  );

  ronspire_ring_model #(.CURVATURE(-2.0), .V_MID(0.25), .TRACK_GAIN(1.5), .PLUSARG("")) tracked (
    .vdd    (vdd),
    .vctrl  (vctrl),
    .vtrack (vtrack_high),
    .band   (band),
    .ck     (tracked_ck)
  );

  ronspire_ring_model #(.CURVATURE(-2.0), .V_MID(0.25), .DRIFT(Drift), .PLUSARG("")) drifting (
    .vdd    (vdd),
    .vctrl  (vctrl),
    .vtrack (vtrack_middle),
    .band   (band),
    .ck     (drifting_ck)
  );

  task automatic edge_of(input int which);
    unique case (which)
      0: @(posedge geometric_ck);
      1: @(posedge fitted_ck);
      2: @(posedge tracked_ck);
      default: @(posedge drifting_ck);
    endcase
  endtask

  // mean frequency over 1,000 periods and the window's middle in seconds; read $realtime alone: Verilator
  // truncates it to whole picoseconds inside a product
  task automatic measure(input int which, output real frequency, output real middle);
    real first, last;
    edge_of(which);
    first = $realtime;
    repeat (1000) edge_of(which);
    last = $realtime;
    frequency = 1000.0 / ((last - first) * Picosecond);
    middle = 0.5 * (first + last) * Picosecond;
  endtask

  task automatic judge(input int which, input real expected, input string what);
    real frequency, middle;
    measure(which, frequency, middle);
    if (frequency / expected - 1.0 > 1.0e-4 || frequency / expected - 1.0 < -1.0e-4) failed++;
    $display("%s, at %.3f us: %.6f GHz against %.6f GHz", what, middle * 1.0e6, frequency * 1.0e-9,
             expected * 1.0e-9);
  endtask

  // the file gives band b 1.0e9 + 1.0e7 b + 5.0e8 v - 2.0e8 v^2; over a window the mean of f0 exp(drift t)
  // is f0 exp(drift t_middle) within (drift window)^2 / 24
  initial begin
    real band_five, frequency, middle;
    band_five = 1.6558e9 * $pow(0.981578, 5) * (1.0 + 0.8856 * 0.05 - 2.0 * 0.05 * 0.05);
    judge(1, 1.0e9 + 5.0e7 + 5.0e8 * Volts - 2.0e8 * Volts * Volts, "fitted curve of band 5 at 0.3 V");
    judge(0, band_five, "geometric band 5 at 0.3 V with curvature -2 about 0.25 V");
    judge(2, band_five * 1.15, "the same with vtrack 0.1 V above vdd / 2 at 1.5 per volt");
    measure(3, frequency, middle);
    if (frequency / (band_five * $exp(Drift * middle)) - 1.0 > 1.0e-4
        || frequency / (band_five * $exp(Drift * middle)) - 1.0 < -1.0e-4) failed++;
    $display("the same drifting by -2%% a microsecond, at %.3f us: %.6f GHz against %.6f GHz", middle * 1.0e6,
             frequency * 1.0e-9, band_five * $exp(Drift * middle) * 1.0e-9);
    band = 6'd63;
    judge(1, 1.0e9 + 6.3e8 + 5.0e8 * Volts - 2.0e8 * Volts * Volts, "fitted curve of band 63 at 0.3 V");
    $display("%0d failed", failed);
    if (failed != 0) $fatal(1, "ring curves test failed");
    $finish;
  end

endmodule
