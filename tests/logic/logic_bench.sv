module logic_bench;
  import bench_checks::check;
  import loop_checks::*;
  timeunit 1ps;
  timeprecision 1fs;

  localparam real Picosecond = 1.0e-12;
  localparam real Depth = 328.0 / 65536.0;
  localparam int  BandSearchLevel = 26;

  // ring of the slip case: band 19 at 0.35 V runs 0.05% above 11.25 times the reference
  localparam real SlipFrequency = 1.1255625e9 / (0.7024556 * (1.0 + Kappa * 0.04));

  // rings whose every band misses N = 11.25 at level 26: band 63 meets it at level 21.7, 0.3 of a step below
  // the control range, and band 0 at level 41.6
  localparam real FastRing = 3.8795e9;
  localparam real SlowRing = 0.99698e9;

  // gain falling with vctrl as the ring's does at ss: 31% higher 35 mV below 0.28 V, 0.7 times the typical there
  localparam real CurvedVMid = 0.28;
  localparam real CurvedKappa = Kappa * 0.7;
  localparam real CurvedCurvature = -0.31 * CurvedKappa / (2.0 * 0.035);

  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;

  // a reference edge at time zero resets the controller, whose reset synchronisers start low in this
  // two-state simulator and so never fall; until then its level of 0 would pull the filter down
  initial ref_clk = 1'b1;
  always #5000 ref_clk = !ref_clk;

  loop_harness typical (.ref_clk(ref_clk), .rst_n(rst_n));

  loop_harness #(.RatioInteger(9), .RatioFraction('hf33333), .RingKappa(Kappa * 1.66), .FilterRscale(1.2))
    low_ratio_high_gain (.ref_clk(ref_clk), .rst_n(rst_n));

  loop_harness #(.RatioInteger(12), .RatioFraction('h800000), .RingKappa(Kappa * 0.59), .FilterRscale(0.8))
    high_ratio_low_gain (.ref_clk(ref_clk), .rst_n(rst_n));

  loop_harness #(.RingFrequency(FastRing)) low_end (.ref_clk(ref_clk), .rst_n(rst_n));
  loop_harness #(.RingFrequency(SlowRing)) high_end (.ref_clk(ref_clk), .rst_n(rst_n));

  loop_harness #(.RingKappa(CurvedKappa), .RingCurvature(CurvedCurvature), .RingVMid(CurvedVMid))
    curved (.ref_clk(ref_clk), .rst_n(rst_n));

  loop_harness #(.RingFrequency(0.6e9)) no_band (.ref_clk(ref_clk), .rst_n(rst_n));

  // bands 9.5% apart with a flat bottom, as the ring at slow devices and -40 C: band 1 at 1.2066, 1.2101 and
  // 1.2345 GHz at levels 22, 23 and 26, flat at 1.2054 GHz below 0.23 V, band 2 at 1.1171 GHz at level 26.
  // N = 11.90 lies 3.6% below band 1 at level 26, nearer than band 2, and below band 1's floor.
  localparam real StraddleRatio = 1.1171 / 1.2345;
  localparam real StraddleTop = 1.2345e9 / StraddleRatio;
  localparam real StraddleVMid = 0.7 * 26.0 / 64.0;
  localparam real StraddleKappa = 0.861;
  localparam real StraddleCurvature = 7.87;

  loop_harness #(.RatioFraction('he66666), .RingFrequency(StraddleTop), .RingRatio(StraddleRatio),
                 .RingKappa(StraddleKappa), .RingCurvature(StraddleCurvature), .RingVMid(StraddleVMid))
    straddle (.ref_clk(ref_clk), .rst_n(rst_n));

  loop_harness #(.Manual(1'b1), .BandPreset(19), .RingFrequency(SlipFrequency), .PumpScale(0.0))
    slip (.ref_clk(ref_clk), .rst_n(rst_n));

  loop_harness #(.RatioInteger(10), .RatioFraction(0), .Spread(1'b1)) spread_10 (.ref_clk(ref_clk), .rst_n(rst_n));
  loop_harness #(.RatioInteger(11), .RatioFraction(0), .Spread(1'b1)) spread_11 (.ref_clk(ref_clk), .rst_n(rst_n));
  loop_harness #(.RatioInteger(12), .RatioFraction(0), .Spread(1'b1)) spread_12 (.ref_clk(ref_clk), .rst_n(rst_n));


  // the restart off: from the close a drift as in the restart bench holds the low flag past the flag time, and
  // at 180 us an 8% ring jump drops lock
  loop_harness #(.RestartOff(1'b1), .FlagTime(FlagTime), .TrackGmC(FastTrack), .RingTrackGain(ReachGain),
                 .DriftFactor(Cooling), .DriftTime(RampTime))
    disturbed (.ref_clk(ref_clk), .rst_n(rst_n));

  // DAC 3% low and 300 nA into Cs, above the 215 nA that the forcing network's off drivers leak at ss and
  // 125 C. In lock the leak moves every divider edge 300 nA x 10 ns / 47 uA = 64 ps earlier at code 47, and
  // the DAC's error twice 3% of a period, 53 ps at 1.128 GHz, so an edge with p below -1.87 falls before its
  // reference edge. Run at N = 11.28: there the modulator puts p near -1.9 on a few edges of the lock span,
  // where at 11.25 it stays above -1.76
  localparam real EdgeGainError = -0.03;
  localparam real EdgeLeakage = 300.0e-9;

  loop_harness #(.RatioFraction('h47ae14), .DacGainError(EdgeGainError), .FilterLeakage(EdgeLeakage))
    window_edge (.ref_clk(ref_clk), .rst_n(rst_n));

  // divider edges of the window edge case against their reference edge while in lock; p of an edge is the
  // modulator's phase_next at the edge before it, as its early flag takes it
  real edge_reference = 0.0, edge_coming_phase = 0.0;
  real edge_phase_sum = 0.0, edge_residue_sum = 0.0, edge_residue_squares = 0.0;
  real edge_earliest = 1.0, edge_early_highest_phase = -3.0, edge_lowest_phase = 3.0;
  int  edge_count = 0, edge_early = 0, edge_early_judged = 0, edge_lock_cycles = 0;

  always @(posedge ref_clk) begin
    edge_reference = $realtime;
    if (window_edge.lock) edge_lock_cycles++;
  end

  always @(posedge window_edge.div_clk) begin
    real now, offset, phase, residue;
    now = $realtime;
    phase = edge_coming_phase;
    edge_coming_phase = real'(window_edge.ctrl.modulator.phase_next) / 16777216.0;
    if (window_edge.lock) begin
      offset = (now - edge_reference) * Picosecond;
      if (offset > 0.5 * ReferencePeriod) offset = offset - ReferencePeriod;
      residue = offset - (2.0 + phase) / window_edge.target();
      edge_count++;
      edge_phase_sum += phase;
      edge_residue_sum += residue;
      edge_residue_squares += residue * residue;
      if (phase < edge_lowest_phase) edge_lowest_phase = phase;
      if (offset < edge_earliest) edge_earliest = offset;
      if (offset < 0.0) begin
        edge_early++;
        if (phase >= -1.5) edge_early_judged++;
        if (phase > edge_early_highest_phase) edge_early_highest_phase = phase;
      end
    end
  end

  // the fastest band at or below the target at the band search's level, band 63 where every band is faster
  function automatic int slower_band(input ring_t r, input real target);
    for (int trial = 0; trial < 64; trial++)
      if (band_frequency(r, trial, level_volts(BandSearchLevel)) <= target) return trial;
    return 63;
  endfunction

  // searches, trim and lock of a calibrated loop; an end band is the expected band where every band
  // misses the target at the band search's level or two bands straddle it, or -1 where the band search's
  // own choice is
  task automatic check_calibrated(input string name, input ring_t r, input real n_aim, input real rscale,
                                  input int end_band, input real lock_time, input int falls,
                                  input bit failed_calibration, input int band, input int level, input int code);
    real at_level, at_lock, ideal_level, level_code;
    int  slower;
    slower = slower_band(r, n_aim * 100.0e6);
    at_level = band_frequency(r, band, level_volts(BandSearchLevel));
    at_lock = lock_volts(r, band, n_aim * 100.0e6);
    ideal_level = at_lock * 64.0 / Vdd;
    level_code = ideal_code(n_aim, band_gain(r, band, level_volts(level)), rscale);
    $display("%s: lock at %.1f us, %0d drops, band %0d (%0d at or below the target, %.2f%% off at level 26), level %0d (ideal %.2f), code %0d (%.1f at the level, %.1f at lock)",
             name, lock_time * 1.0e6, falls, band, slower, 100.0 * (at_level / (n_aim * 100.0e6) - 1.0), level,
             ideal_level, code, level_code, ideal_code(n_aim, band_gain(r, band, at_lock), rscale));
    check(!failed_calibration, $sformatf("%s calibration succeeds", name));
    check(lock_time > 0.0 && lock_time < 200.0e-6, $sformatf("%s locks from reset within 200 us", name));
    check(falls == 0, $sformatf("%s holds lock once declared", name));
    if (end_band < 0)
      check(band >= slower - 1 && band <= slower + 1 && magnitude(at_level / (n_aim * 100.0e6) - 1.0) < 0.031,
            $sformatf("%s band within one of the fastest at or below the target", name));
    else
      check(band == end_band, $sformatf("%s band search ends on band %0d", name, end_band));
    check(magnitude(real'(level) - ideal_level) <= 1.0, $sformatf("%s level within one level step of the ideal", name));
    check(magnitude(real'(code) - level_code) <= 0.05 * level_code + 1.0,
          $sformatf("%s pump code within 5%% and one step of the trim target at the level found", name));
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

  // with spread on the searches count toward 64 N (1 - depth / 2) and the trim's target is that ratio times
  // trim_gain, not N's
  task automatic check_centre(input string name, input real ratio, input logic [15:0] count_target,
                              input logic [20:0] trim_target);
    real centre;
    centre = ratio * (1.0 - 0.5 * Depth);
    $display("%s: search target %0d (%0d at the centre, %0d at N), trim target %.2f counts (%.2f at the centre)",
             name, count_target, int'($floor(64.0 * centre + 0.5)), int'($floor(64.0 * ratio + 0.5)),
             real'(trim_target) / 256.0, centre * 5559.0 / 256.0);
    check(int'(count_target) == int'($floor(64.0 * centre + 0.5)), $sformatf("%s searches aim at the spread's centre", name));
    check(magnitude(real'(trim_target) - centre * 5559.0) <= 1.0, $sformatf("%s trim aims at the spread's centre", name));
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
  logic        bare_pfd_en, bare_force_up, bare_force_dn, bare_cal_force, bare_qnc_en, bare_track_hold, bare_lock;
  logic        bare_cal_fail;
  /* verilator lint_on UNUSEDSIGNAL */

  always #1818 bare_div_clk = !bare_div_clk;

  ronspire_ctrl bare (
    .ref_clk    (ref_clk),
    .div_clk    (bare_div_clk),
    .rst_n      (rst_n),
    .reg_addr   (bare_addr),
    .reg_wdata  (bare_wdata),
    .reg_we     (bare_we),
    .reg_rdata  (bare_rdata),
    .mod        (bare_mod),
    .dac_code   (bare_code),
    .band       (bare_band),
    .icp        (bare_icp),
    .pfd_en     (bare_pfd_en),
    .force_up   (bare_force_up),
    .force_dn   (bare_force_dn),
    .cal_force  (bare_cal_force),
    .level      (bare_level),
    .qnc_en     (bare_qnc_en),
    .track_hold (bare_track_hold),
    .track_high (1'b0),
    .track_low  (1'b0),
    .lock       (bare_lock),
    .cal_fail   (bare_cal_fail)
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
    bare_read(5'd13, value);
    check(value == 16'd32, $sformatf("level register reads mid-supply before the searches (%0d)", value));
    bare_write(5'd9, 16'h0008);
    bare_write(5'd15, 16'd1);
    bare_read(5'd9, status);
    check(status[3], "a write above address 14 is flagged");
    bare_read(5'd14, value);
    bare_read(5'd9, status);
    check(value == 16'd3906 && status[11:8] == 4'd0,
          $sformatf("flag time resets to 3906 x 256 cycles (%0d), restart and flag bits clear (%b)", value,
                    status[11:8]));
    bare_write(5'd9, 16'h0008);
    bare_write(5'd14, 16'd0);
    bare_read(5'd14, value);
    bare_read(5'd9, status);
    check(value == 16'd1 && status[3], $sformatf("flag time 0 is clamped to 1 and flagged (%0d)", value));
    bare_write(5'd9, 16'h0008);
    bare_write(5'd0, 16'h0013);
    bare_read(5'd0, value);
    bare_read(5'd9, status);
    check(value == 16'h0013 && !status[3] && !bare.automatic_restart,
          $sformatf("control bit 4 turns the automatic restart off (%h)", value));
    bare_write(5'd0, 16'h0033);
    bare_read(5'd9, status);
    check(status[3], "a control bit above the fifth is flagged");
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
    #(180.0e-6 / Picosecond - $realtime);
    disturbed.model.ring.frequency = disturbed.model.ring.frequency * 1.08;

    #(230.0e-6 / Picosecond - $realtime);

    check_calibrated("N 11.25", ring(1.6558e9, Kappa, 0.0, VMid), typical.target() / 100.0e6, 1.0, -1,
                     typical.lock_time, typical.lock_falls, typical.cal_fail, int'(typical.band), int'(typical.level),
                     int'(typical.icp));
    $display("N 11.25: %0d DAC pulses in lock, %0d off the pump's pulse by more than 1.5 codes, worst %.2f",
             typical.code_cycles, typical.code_misses, typical.code_worst);
    check(typical.code_cycles > 1000 && typical.code_misses * 100 < typical.code_cycles,
          "DAC code matches the pump pulse of the edge it follows in 99% of cycles");

    check_calibrated("N 9.95, gain 1.66 times, R 1.2 times", ring(1.6558e9, Kappa * 1.66, 0.0, VMid),
                     low_ratio_high_gain.target() / 100.0e6, 1.2, -1, low_ratio_high_gain.lock_time,
                     low_ratio_high_gain.lock_falls, low_ratio_high_gain.cal_fail, int'(low_ratio_high_gain.band),
                     int'(low_ratio_high_gain.level), int'(low_ratio_high_gain.icp));
    check_calibrated("N 12.5, gain 0.59 times, R 0.8 times", ring(1.6558e9, Kappa * 0.59, 0.0, VMid),
                     high_ratio_low_gain.target() / 100.0e6, 0.8, -1, high_ratio_low_gain.lock_time,
                     high_ratio_low_gain.lock_falls, high_ratio_low_gain.cal_fail, int'(high_ratio_low_gain.band),
                     int'(high_ratio_low_gain.level), int'(high_ratio_low_gain.icp));

    check_calibrated("low end of the control range", ring(FastRing, Kappa, 0.0, VMid), low_end.target() / 100.0e6, 1.0,
                     63, low_end.lock_time, low_end.lock_falls, low_end.cal_fail, int'(low_end.band),
                     int'(low_end.level), int'(low_end.icp));
    check_calibrated("high end of the control range", ring(SlowRing, Kappa, 0.0, VMid), high_end.target() / 100.0e6,
                     1.0, 0, high_end.lock_time, high_end.lock_falls, high_end.cal_fail, int'(high_end.band),
                     int'(high_end.level), int'(high_end.icp));

    check_calibrated("two bands straddle the target below the faster band's floor",
                     stepped_ring(StraddleTop, StraddleRatio, StraddleKappa, StraddleCurvature, StraddleVMid),
                     straddle.target() / 100.0e6, 1.0, 2, straddle.lock_time, straddle.lock_falls, straddle.cal_fail,
                     int'(straddle.band), int'(straddle.level), int'(straddle.icp));

    // the trim takes the gain at the level, where the tracking path holds the loop, not at the lock point
    begin
      ring_t r;
      real at_level, at_lock;
      r = ring(1.6558e9, CurvedKappa, CurvedCurvature, CurvedVMid);
      check_calibrated("gain falling with vctrl", r, curved.target() / 100.0e6, 1.0, -1, curved.lock_time,
                       curved.lock_falls, curved.cal_fail, int'(curved.band), int'(curved.level), int'(curved.icp));
      at_level = ideal_code(curved.target() / 100.0e6, band_gain(r, int'(curved.band), level_volts(real'(curved.level))),
                            1.0);
      at_lock = ideal_code(curved.target() / 100.0e6, band_gain(r, int'(curved.band),
                           lock_volts(r, int'(curved.band), curved.target())), 1.0);
      $display("gain falling with vctrl: trimmed at %.4f V, locked at %.4f V (vctrl %.4f V), code %0d against %.2f for the gain at the level and %.2f at lock, D %0d",
               level_volts(real'(curved.level)), lock_volts(r, int'(curved.band), curved.target()), curved.vctrl,
               curved.icp, at_level, at_lock, curved.ctrl.trim.difference);
      check(magnitude(real'(curved.icp) - at_level) <= 1.0,
            "gain falling with vctrl: pump code within one step of the code for the gain at the level");
    end

    $display("no band reaches the target: cal_fail %0d, state %0d, band %0d, level %0d, code %0d, lock at %.1f us",
             no_band.cal_fail, no_band.ctrl.state_code, no_band.band, no_band.level, no_band.icp,
             no_band.lock_time * 1.0e6);
    check(no_band.cal_fail && no_band.ctrl.state_code == 4'd6 && no_band.band == 6'd0 && no_band.level == 6'd42
          && no_band.icp == 8'(PumpPreset),
          "a ring too slow in every band and level sets cal_fail and closes on band 0, level 42 and the preset code");
    check(no_band.lock_time < 0.0, "a ring too slow in every band never shows lock");

    $display("0.05%% slip: lock at %.1f us, window misses %0d", slip.lock_time * 1.0e6, slip.ctrl.window_misses);
    check(slip.lock_time < 0.0, "a loop slipping 0.05% never shows lock");

    check_spread("spread at N 10.000", spread_10.target(), spread_10.lock_time, spread_10.lock_falls,
                 spread_10.lowest, spread_10.highest, spread_10.largest_step);
    check_spread("spread at N 11.000", spread_11.target(), spread_11.lock_time, spread_11.lock_falls,
                 spread_11.lowest, spread_11.highest, spread_11.largest_step);
    check_spread("spread at N 12.000", spread_12.target(), spread_12.lock_time, spread_12.lock_falls,
                 spread_12.lowest, spread_12.highest, spread_12.largest_step);
    check_centre("spread at N 11.000", 11.0, spread_11.ctrl.count_target, spread_11.ctrl.trim_target);
    check_calibrated("spread at N 11.000", ring(1.6558e9, Kappa, 0.0, VMid), 11.0 * (1.0 - 0.5 * Depth), 1.0, -1,
                     spread_11.lock_time, spread_11.lock_falls, spread_11.cal_fail, int'(spread_11.band),
                     int'(spread_11.level), int'(spread_11.icp));

    $display("8%% ring jump at 180 us: %0d drops, lock at the end %0d, lost flag %0d",
             disturbed.lock_falls, disturbed.lock, disturbed.ctrl.registers.lock_lost_flag);
    check(disturbed.lock_falls >= 1 && disturbed.ctrl.registers.lock_lost_flag,
          "an 8% ring jump drops lock and sets the lost flag");
    check(disturbed.lock, "the loop locks again after the jump");
    $display("restart off: low flag from %.1f us, %0d flag time expiries, %0d restarts, state %0d, status %h",
             disturbed.flag_time * 1.0e6, disturbed.expiries, disturbed.restarts, disturbed.ctrl.state_code,
             disturbed.ctrl.registers.read_data);
    check(disturbed.expiries >= 1 && disturbed.track_low && disturbed.ctrl.registers.track_low,
          "restart off: the drift holds the low flag past the flag time");
    check(disturbed.restarts == 0 && disturbed.ctrl.state_code == 4'd5 && disturbed.trims == 1
          && !disturbed.ctrl.registers.flag_restart_flag && !disturbed.ctrl.registers.lost_restart_flag,
          "restart off: neither the held flag nor lost lock restarts calibration");
    check(disturbed.open_track_offset == 0.0 && disturbed.release_time > disturbed.close_time
          && disturbed.release_time - disturbed.close_time < 2.5 * ReferencePeriod,
          $sformatf("vtrack held at vdd / 2 through calibration (%.2f mV off) and released %.0f ns after the close",
                    disturbed.open_track_offset * 1.0e3, (disturbed.release_time - disturbed.close_time) * 1.0e9));

    begin
      real period, mean_phase, mean_residue, spread, expected;
      period = 1.0 / window_edge.target();
      mean_phase = edge_count > 0 ? edge_phase_sum / real'(edge_count) : 0.0;
      mean_residue = edge_count > 0 ? edge_residue_sum / real'(edge_count) : 0.0;
      spread = edge_count > 0 ? $sqrt(edge_residue_squares / real'(edge_count) - mean_residue * mean_residue) : 0.0;
      // charge balance: Icp (offset + p T) = (1 + g) (2 + p) T Icp - leakage x reference period, on average
      expected = EdgeGainError * (2.0 + mean_phase) * period
               - EdgeLeakage * ReferencePeriod / (real'(window_edge.icp) * 1.0e-6);
      $display("N 11.28, DAC 3%% low, 300 nA into Cs: lock at %.1f us, %0d drops, %0d reference cycles in lock; band %0d, level %0d, code %0d",
               window_edge.lock_time * 1.0e6, window_edge.lock_falls, edge_lock_cycles, window_edge.band,
               window_edge.level, window_edge.icp);
      $display("N 11.28, DAC 3%% low, 300 nA into Cs: %0d of %0d divider edges in lock before their reference edge, highest p among them %.3f, %0d at p of -1.5 or above; lowest p %.3f, earliest edge %.1f ps after its reference edge",
               edge_early, edge_count, edge_early_highest_phase, edge_early_judged, edge_lowest_phase,
               edge_earliest / Picosecond);
      $display("N 11.28, DAC 3%% low, 300 nA into Cs: edge offset from (2 + p) periods %.1f ps against %.1f ps expected (mean p %.4f), %.1f ps rms about it",
               mean_residue / Picosecond, expected / Picosecond, mean_phase, spread / Picosecond);
      check(window_edge.lock_time > 0.0 && window_edge.lock_time < 200.0e-6,
            "N 11.28, DAC 3% low, 300 nA into Cs: locks from reset within 200 us");
      check(window_edge.lock_falls == 0 && window_edge.lock,
            "N 11.28, DAC 3% low, 300 nA into Cs: holds lock to the end once declared");
      check(edge_lock_cycles >= 5000, "N 11.28, DAC 3% low, 300 nA into Cs: at least 5,000 reference cycles in lock");
      check(magnitude(mean_residue / expected - 1.0) < 0.1 && spread < 0.1 * period,
            "N 11.28, DAC 3% low, 300 nA into Cs: edge offset within 10% of the charge balance's, spread under a tenth of a period");
      check(edge_early > 0, "N 11.28, DAC 3% low, 300 nA into Cs: divider edges fall before their reference edge");
      check(edge_early_judged == 0, "N 11.28, DAC 3% low, 300 nA into Cs: every edge before its reference edge has p below -1.5");
    end

    $display("failures = %0d", bench_checks::failed);
    $finish;
  end

endmodule
