// SpreadRun builds the spread harness alone, which runs the whole length; the ratio run ends once all of its
// harnesses have locked, since nothing after lock is measured there
module model_bench #(
  parameter bit SpreadRun = 1'b0
);
  timeunit 1ps;
  timeprecision 1fs;

  localparam real Picosecond = 1.0e-12;
  localparam real RunLength = 300.0e-6;
  localparam real ResetRelease = 20.0e-9;
  localparam real Poll = 1.0e-6;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;

  // a reference edge at time zero resets the controller, whose reset synchronisers start low in this
  // two-state simulator and so never fall; until then its level of 0 would pull the filter down
  initial ref_clk = 1'b1;
  always #5000 ref_clk = !ref_clk;

  function automatic real since_reset(input real lock_time);
    return lock_time < 0.0 ? -1.0 : (lock_time - ResetRelease) * 1.0e6;
  endfunction

  if (SpreadRun) begin : spread_run
    loop_harness #(.Spread(1'b1)) spread (.ref_clk(ref_clk), .rst_n(rst_n));

    initial begin
      #(ResetRelease / Picosecond) rst_n = 1'b1;
      #(RunLength / Picosecond - $realtime);
      if (spread.lock_time > 0.0 && spread.crossings > 2) begin
        $display("model spread_depth_pct 11.25 = %.5f", 100.0 * (1.0 - spread.lowest / spread.target()));
        $display("model spread_rate_khz 11.25 = %.5f", spread.spread_rate() / 1.0e3);
      end else begin
        $display("spread run: lock at %.1f us, %0d crossings of the triangle's middle", spread.lock_time * 1.0e6,
                 spread.crossings);
      end
      $finish;
    end
  end else begin : ratio_run
    loop_harness #(.RatioInteger(9), .RatioFraction('hf33333)) low (.ref_clk(ref_clk), .rst_n(rst_n));
    loop_harness typical (.ref_clk(ref_clk), .rst_n(rst_n));
    loop_harness #(.RatioInteger(12), .RatioFraction('h800000)) high (.ref_clk(ref_clk), .rst_n(rst_n));
    loop_harness #(.RatioInteger(9), .RatioFraction('hf33333), .Spread(1'b1)) low_spread (.ref_clk(ref_clk), .rst_n(rst_n));
    loop_harness #(.Spread(1'b1)) typical_spread (.ref_clk(ref_clk), .rst_n(rst_n));
    loop_harness #(.RatioInteger(12), .RatioFraction('h800000), .Spread(1'b1)) high_spread (.ref_clk(ref_clk), .rst_n(rst_n));

    task automatic report(input string ratio, input string suffix, input real lock_time, input logic cal_fail,
                          input logic [5:0] band, input logic [5:0] level, input logic [7:0] code);
      $display("model lock_us%s %s = %.4f", suffix, ratio, since_reset(lock_time));
      $display("model cal_fail%s %s = %0d", suffix, ratio, cal_fail);
      $display("model band%s %s = %0d", suffix, ratio, band);
      $display("model level%s %s = %0d", suffix, ratio, level);
      $display("model code%s %s = %0d", suffix, ratio, code);
    endtask

    task automatic report_trim(input string ratio, input string suffix, input logic [15:0] difference);
      $display("model trim_difference%s %s = %0d", suffix, ratio, difference);
    endtask

    initial begin
      #(ResetRelease / Picosecond) rst_n = 1'b1;
      while ((low.lock_time < 0.0 || typical.lock_time < 0.0 || high.lock_time < 0.0 || low_spread.lock_time < 0.0
              || typical_spread.lock_time < 0.0 || high_spread.lock_time < 0.0)
             && $realtime + Poll / Picosecond <= RunLength / Picosecond)
        #(Poll / Picosecond);
      report("9.95", "", low.lock_time, low.cal_fail, low.band, low.level, low.icp);
      report("11.25", "", typical.lock_time, typical.cal_fail, typical.band, typical.level, typical.icp);
      report("12.5", "", high.lock_time, high.cal_fail, high.band, high.level, high.icp);
      report("9.95", "_spread", low_spread.lock_time, low_spread.cal_fail, low_spread.band, low_spread.level,
             low_spread.icp);
      report("11.25", "_spread", typical_spread.lock_time, typical_spread.cal_fail, typical_spread.band,
             typical_spread.level, typical_spread.icp);
      report("12.5", "_spread", high_spread.lock_time, high_spread.cal_fail, high_spread.band, high_spread.level,
             high_spread.icp);
      report_trim("9.95", "", low.ctrl.trim.difference);
      report_trim("11.25", "", typical.ctrl.trim.difference);
      report_trim("12.5", "", high.ctrl.trim.difference);
      report_trim("9.95", "_spread", low_spread.ctrl.trim.difference);
      report_trim("11.25", "_spread", typical_spread.ctrl.trim.difference);
      report_trim("12.5", "_spread", high_spread.ctrl.trim.difference);
      $finish;
    end
  end

endmodule
