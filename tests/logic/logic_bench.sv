module logic_bench;
  timeunit 1ps;
  timeprecision 1fs;

  localparam real Picosecond = 1.0e-12;
  localparam real TwoPi = 6.283185307179586;
  localparam real BandRatio = 0.981578;
  localparam real Kappa = 0.8856;
  localparam real R1 = 4.0e3;

  // ring of the slip case: band 19 at 0.35 V runs 0.05% above 11.25 times the reference
  localparam real SlipFrequency = 1.1255625e9 / (0.7024556 * (1.0 + Kappa * 0.04));

  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;

  int failures = 0;

  always #5000 ref_clk = !ref_clk;

  loop_harness typical (.ref_clk(ref_clk), .rst_n(rst_n));

  loop_harness #(.RatioInteger(9), .RatioFraction('hf33333), .RingKappa(Kappa * 1.66), .FilterRscale(1.2))
    low_ratio_high_gain (.ref_clk(ref_clk), .rst_n(rst_n));

  loop_harness #(.RatioInteger(12), .RatioFraction('h800000), .RingKappa(Kappa * 0.59), .FilterRscale(0.8))
    high_ratio_low_gain (.ref_clk(ref_clk), .rst_n(rst_n));

  loop_harness #(.RingFrequency(0.6e9)) no_band (.ref_clk(ref_clk), .rst_n(rst_n));

  loop_harness #(.Manual(1'b1), .BandPreset(19), .RingFrequency(SlipFrequency), .PumpScale(0.0))
    slip (.ref_clk(ref_clk), .rst_n(rst_n));

  loop_harness #(.RatioInteger(10), .RatioFraction(0), .Spread(1'b1)) spread_10 (.ref_clk(ref_clk), .rst_n(rst_n));
  loop_harness #(.RatioInteger(11), .RatioFraction(0), .Spread(1'b1)) spread_11 (.ref_clk(ref_clk), .rst_n(rst_n));
  loop_harness #(.RatioInteger(12), .RatioFraction(0), .Spread(1'b1)) spread_12 (.ref_clk(ref_clk), .rst_n(rst_n));

  loop_harness disturbed (.ref_clk(ref_clk), .rst_n(rst_n));

  task automatic check(input bit ok, input string what);
    if (ok) begin
      $display("pass: %s", what);
    end else begin
      failures++;
      $display("miss: %s", what);
    end
  endtask

  function automatic real band_frequency(input real top, input int code, input real kappa, input real volts);
    return top * $pow(BandRatio, code) * (1.0 + kappa * (volts - 0.31));
  endfunction

  // pump code that holds Icp R1 Kvco / N at 2 pi times 2.7 MHz in the chosen band
  function automatic real ideal_code(input real target, input int code, input real kappa, input real rscale);
    return target / 100.0e6 * TwoPi * 2.7e6 / (R1 * rscale * band_frequency(1.6558e9, code, kappa, 0.31) * kappa) / 1.0e-6;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic check_calibrated(input string name, input real target, input real lock_time, input int falls,
                                  input bit failed_calibration, input int band, input int code,
                                  input real kappa, input real rscale);
    real found, nearest_error, ideal;
    int  nearest;
    found = band_frequency(1.6558e9, band, kappa, 0.35);
    nearest = 0;
    nearest_error = 1.0e12;
    for (int trial = 0; trial < 64; trial++)
      if (magnitude(band_frequency(1.6558e9, trial, kappa, 0.35) - target) < nearest_error) begin
        nearest_error = magnitude(band_frequency(1.6558e9, trial, kappa, 0.35) - target);
        nearest = trial;
      end
    ideal = ideal_code(target, band, kappa, rscale);
    $display("%s: lock at %.1f us, %0d drops, band %0d (nearest %0d, %.2f%% off), code %0d (ideal %.1f)",
             name, lock_time * 1.0e6, falls, band, nearest, 100.0 * (found / target - 1.0), code, ideal);
    check(!failed_calibration, $sformatf("%s calibration succeeds", name));
    check(lock_time > 0.0 && lock_time < 200.0e-6, $sformatf("%s locks from reset within 200 us", name));
    check(falls == 0, $sformatf("%s holds lock once declared", name));
    check(band >= nearest - 1 && band <= nearest + 1 && magnitude(found / target - 1.0) < 0.031,
          $sformatf("%s band within one of the nearest", name));
    check(magnitude(real'(code) - ideal) <= 0.05 * ideal + 1.0,
          $sformatf("%s pump code within 5%% and one step of the trim target", name));
  endtask

  task automatic check_spread(input string name, input real target, input real lock_time, input int falls,
                              input real lowest, input real highest, input real largest_step);
    real depth;
    depth = 100.0 * (1.0 - lowest / target);
    $display("%s: lock at %.1f us, %0d drops, down-spread %.3f%%, highest %.4f%%, largest step between 1 us windows %.4f%%",
             name, lock_time * 1.0e6, falls, depth, 100.0 * (highest / target - 1.0), 100.0 * largest_step / target);
    check(lock_time > 0.0 && falls == 0, $sformatf("%s locks and holds lock with spread on", name));
    check(depth > 0.45 && depth < 0.52 && highest < target * 1.0005,
          $sformatf("%s frequency spreads down by 0.45 to 0.52%%", name));
    check(largest_step < 0.001 * target, $sformatf("%s frequency never steps by 0.1%% between windows", name));
  endtask

  // registers on a bare controller
  logic        bare_div_clk = 1'b0;
  logic [4:0]  bare_addr = '0;
  logic [15:0] bare_wdata = '0;
  logic        bare_we = 1'b0;
  logic [15:0] bare_rdata;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [4:0]  bare_mod;
  logic [7:0]  bare_code, bare_icp;
  logic [5:0]  bare_band, bare_level;
  logic        bare_pfd_en, bare_force_up, bare_force_dn, bare_cal_force, bare_qnc_en, bare_lock, bare_cal_fail;
  /* verilator lint_on UNUSEDSIGNAL */

  always #1818 bare_div_clk = !bare_div_clk;

  ronspire_ctrl bare (
    .ref_clk   (ref_clk),
    .div_clk   (bare_div_clk),
    .rst_n     (rst_n),
    .reg_addr  (bare_addr),
    .reg_wdata (bare_wdata),
    .reg_we    (bare_we),
    .reg_rdata (bare_rdata),
    .mod       (bare_mod),
    .dac_code  (bare_code),
    .band      (bare_band),
    .icp       (bare_icp),
    .pfd_en    (bare_pfd_en),
    .force_up  (bare_force_up),
    .force_dn  (bare_force_dn),
    .cal_force (bare_cal_force),
    .level     (bare_level),
    .qnc_en    (bare_qnc_en),
    .lock      (bare_lock),
    .cal_fail  (bare_cal_fail)
  );

  task automatic bare_write(input logic [4:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    bare_addr  = address;
    bare_wdata = data;
    bare_we    = 1'b1;
    @(negedge ref_clk);
    bare_we = 1'b0;
  endtask

  task automatic bare_read(input logic [4:0] address, output logic [15:0] data);
    @(negedge ref_clk);
    bare_addr = address;
    #1;
    data = bare_rdata;
  endtask

  /* verilator lint_off UNUSEDSIGNAL */
  task automatic run_registers();
    logic [15:0] value, status;
    bare_read(5'd1, value);
    check(value == 16'd11, $sformatf("ratio integer resets to 11 (%0d)", value));
    bare_read(5'd4, value);
    check(value == 16'd328, $sformatf("spread depth resets to 328 (%0d)", value));
    bare_write(5'd1, 16'd20);
    bare_read(5'd1, value);
    bare_read(5'd9, status);
    check(value == 16'd12 && status[3], $sformatf("ratio integer 20 is clamped to 12 and flagged (%0d, %b)", value, status[3]));
    bare_write(5'd9, 16'h0008);
    bare_read(5'd9, status);
    check(!status[3], "writing 1 to the clamp flag clears it");
    bare_write(5'd6, 16'd70);
    bare_read(5'd6, value);
    bare_read(5'd9, status);
    check(value == 16'd63 && status[3], $sformatf("band 70 is clamped to 63 and flagged (%0d)", value));
    bare_write(5'd7, 16'd0);
    bare_read(5'd7, value);
    check(value == 16'd1, $sformatf("pump code 0 is clamped to 1 (%0d)", value));
    bare_write(5'd0, 16'd0);
    repeat (4) @(posedge ref_clk);
    bare_read(5'd9, status);
    check(status[7:4] == 4'd0 && bare_cal_force && !bare_pfd_en && bare_mod == 5'd4,
          $sformatf("start 0 holds the loop open in state 0 (state %0d)", status[7:4]));
  endtask
  /* verilator lint_on UNUSEDSIGNAL */

  initial begin
    #20000 rst_n = 1'b1;
    run_registers();

    // an 8% jump of the ring after lock must drop lock and lock again
    #(150.0e-6 / Picosecond - $realtime);
    disturbed.model.ring.frequency = disturbed.model.ring.frequency * 1.08;

    #(200.0e-6 / Picosecond - $realtime);

    check_calibrated("N 11.25", typical.target(), typical.lock_time, typical.lock_falls, typical.cal_fail,
                     int'(typical.band), int'(typical.icp), Kappa, 1.0);
    $display("N 11.25: %0d DAC pulses in lock, %0d off the pump's pulse by more than 1.5 codes, worst %.2f",
             typical.code_cycles, typical.code_misses, typical.code_worst);
    check(typical.code_cycles > 1000 && typical.code_misses * 100 < typical.code_cycles,
          "DAC code matches the pump pulse of the edge it follows in 99% of cycles");

    check_calibrated("N 9.95, gain 1.66 times, R 1.2 times", low_ratio_high_gain.target(), low_ratio_high_gain.lock_time,
                     low_ratio_high_gain.lock_falls, low_ratio_high_gain.cal_fail, int'(low_ratio_high_gain.band),
                     int'(low_ratio_high_gain.icp), Kappa * 1.66, 1.2);
    check_calibrated("N 12.5, gain 0.59 times, R 0.8 times", high_ratio_low_gain.target(), high_ratio_low_gain.lock_time,
                     high_ratio_low_gain.lock_falls, high_ratio_low_gain.cal_fail, int'(high_ratio_low_gain.band),
                     int'(high_ratio_low_gain.icp), Kappa * 0.59, 0.8);

    $display("no band reaches the target: cal_fail %0d, state %0d, band %0d, lock at %.1f us",
             no_band.cal_fail, no_band.ctrl.state_code, no_band.band, no_band.lock_time * 1.0e6);
    check(no_band.cal_fail && no_band.ctrl.state_code == 4'd5 && no_band.band == 6'd0,
          "a ring too slow in every band sets cal_fail and closes on band 0");
    check(no_band.lock_time < 0.0, "a ring too slow in every band never shows lock");

    $display("0.05%% slip: lock at %.1f us, window misses %0d", slip.lock_time * 1.0e6, slip.ctrl.window_misses);
    check(slip.lock_time < 0.0, "a loop slipping 0.05% never shows lock");

    check_spread("spread at N 10.000", spread_10.target(), spread_10.lock_time, spread_10.lock_falls,
                 spread_10.lowest, spread_10.highest, spread_10.largest_step);
    check_spread("spread at N 11.000", spread_11.target(), spread_11.lock_time, spread_11.lock_falls,
                 spread_11.lowest, spread_11.highest, spread_11.largest_step);
    check_spread("spread at N 12.000", spread_12.target(), spread_12.lock_time, spread_12.lock_falls,
                 spread_12.lowest, spread_12.highest, spread_12.largest_step);

    $display("8%% ring jump at 150 us: %0d drops, lock at the end %0d, lost flag %0d",
             disturbed.lock_falls, disturbed.lock, disturbed.ctrl.registers.lock_lost_flag);
    check(disturbed.lock_falls >= 1 && disturbed.ctrl.registers.lock_lost_flag,
          "an 8% ring jump drops lock and sets the lost flag");
    check(disturbed.lock, "the loop locks again after the jump");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
