module restart_bench;
  import bench_checks::check;
  import loop_checks::*;
  timeunit 1ps;
  timeprecision 1fs;

  localparam real Picosecond = 1.0e-12;
  localparam real RunEnd = 400.0e-6;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;

  // a reference edge at time zero resets the controller, as in the logic bench
  initial ref_clk = 1'b1;
  always #5000 ref_clk = !ref_clk;

  // the ring's gain is 1.66 times, so its trimmed code, about 28, is far from the preset's 47, and a second
  // trim counted at it would give about 1.7 times the code
  loop_harness #(.RingKappa(Kappa * 1.66), .FlagTime(FlagTime), .TrackGmC(FastTrack), .RingTrackGain(ReachGain),
                 .DriftFactor(Cooling), .DriftTime(RampTime))
    drifting (.ref_clk(ref_clk), .rst_n(rst_n));

  loop_harness jumping (.ref_clk(ref_clk), .rst_n(rst_n));

  initial begin
    @(posedge jumping.lock);
    jumping.model.ring.frequency = jumping.model.ring.frequency * 1.08;
  end

  // an automatic restart: its cause, the flag time, the preset code in use at the second trim, the code that
  // trim chose for the ring as it now runs, and the time from the restart to lock
  task automatic check_restart(input string name, input ring_t r, input real n_aim, input bit by_flag,
                               input int restarts, input bit flag_bit, input bit lost_bit, input real restart_time,
                               input real flag_time, input real relock_time, input int trims,
                               input logic [7:0] first_code, input logic [7:0] second_in_use, input int band,
                               input int level, input int code, input bit lock, input bit failed_calibration,
                               input real open_offset);
    real   ideal, waited, relock;
    string cause;
    if (by_flag) cause = "flag";
    else cause = "lost lock";
    ideal = ideal_code(n_aim, band_gain(r, band, level_volts(level)), 1.0);
    waited = restart_time - flag_time;
    relock = relock_time < 0.0 ? -1.0 : (relock_time - restart_time) * 1.0e6;
    $display("%s: %0d restarts at %.1f us (status bits 8 and 9: %b%b)%s; trims %0d, first code %0d, code in use at the second trim %0d, band %0d, level %0d, code %0d (%.1f at the level); lock again %.1f us after the restart",
             name, restarts, restart_time * 1.0e6, flag_bit, lost_bit,
             flag_time < 0.0 ? ", no flag" : $sformatf(", %.2f us after the flag", waited * 1.0e6), trims, first_code,
             second_in_use, band, level, code, ideal, relock);
    $display("relock_us = %.4f", relock);
    check(restarts == 1 && flag_bit == by_flag && lost_bit == !by_flag,
          $sformatf("%s: one restart, with the %s status bit alone", name, cause));
    if (by_flag)
      check(waited >= real'(FlagTime) * 256.0 * ReferencePeriod
            && waited < (real'(FlagTime) * 256.0 + 4.0) * ReferencePeriod,
            $sformatf("%s: restart once the flag has stood the flag time", name));
    check(trims == 2 && int'(second_in_use) == PumpPreset,
          $sformatf("%s: the second trim starts from the preset code", name));
    check(!failed_calibration && magnitude(real'(code) - ideal) <= 0.05 * ideal + 1.0,
          $sformatf("%s: code after the second trim within 5%% and one step of the target for the ring as it runs",
                    name));
    check(relock > 0.0 && relock <= 200.0 && lock, $sformatf("%s: locks again within 200 us of the restart", name));
    check(open_offset == 0.0, $sformatf("%s: vtrack held at vdd / 2 through both calibrations", name));
  endtask

  initial begin
    #20000 rst_n = 1'b1;
    while ((drifting.relock_time < 0.0 || jumping.relock_time < 0.0) && $realtime < RunEnd / Picosecond)
      #(1.0e-6 / Picosecond);

    check_restart("drift past the reach", ring(1.6558e9 * drifting.model.ring.drifted, Kappa * 1.66, 0.0, VMid),
                  drifting.target() / 100.0e6, 1'b1, drifting.restarts, drifting.ctrl.registers.flag_restart_flag,
                  drifting.ctrl.registers.lost_restart_flag, drifting.restart_time, drifting.flag_time,
                  drifting.relock_time, drifting.trims, drifting.trimmed_code[0], drifting.code_at_trim[1],
                  int'(drifting.band), int'(drifting.level), int'(drifting.icp), drifting.lock, drifting.cal_fail,
                  drifting.open_track_offset);
    check_restart("8% ring jump at lock", ring(1.6558e9 * 1.08, Kappa, 0.0, VMid), jumping.target() / 100.0e6, 1'b0,
                  jumping.restarts, jumping.ctrl.registers.flag_restart_flag,
                  jumping.ctrl.registers.lost_restart_flag, jumping.restart_time, jumping.flag_time,
                  jumping.relock_time, jumping.trims, jumping.trimmed_code[0], jumping.code_at_trim[1],
                  int'(jumping.band), int'(jumping.level), int'(jumping.icp), jumping.lock, jumping.cal_fail,
                  jumping.open_track_offset);

    $display("failures = %0d", bench_checks::failed);
    $finish;
  end

endmodule
