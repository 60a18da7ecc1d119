// SpreadRun builds the spread harness alone, which runs the whole length; the three ratios end their
// run once all of them have locked, since nothing after lock is measured there
module model_bench #(
  parameter bit SpreadRun = 1'b0
);
  timeunit 1ps;
  timeprecision 1fs;

  localparam real Picosecond = 1.0e-12;
  localparam real RunLength = 220.0e-6;
  localparam real ResetRelease = 20.0e-9;
  localparam real Poll = 1.0e-6;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;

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
    loop_harness #(.RatioInteger(9), .RatioFraction('hf33333)) ratio_low (.ref_clk(ref_clk), .rst_n(rst_n));
    loop_harness ratio_typical (.ref_clk(ref_clk), .rst_n(rst_n));
    loop_harness #(.RatioInteger(12), .RatioFraction('h800000)) ratio_high (.ref_clk(ref_clk), .rst_n(rst_n));

    initial begin
      #(ResetRelease / Picosecond) rst_n = 1'b1;
      while ((ratio_low.lock_time < 0.0 || ratio_typical.lock_time < 0.0 || ratio_high.lock_time < 0.0)
             && $realtime + Poll / Picosecond <= RunLength / Picosecond)
        #(Poll / Picosecond);
      $display("model lock_us 9.95 = %.4f", since_reset(ratio_low.lock_time));
      $display("model lock_us 11.25 = %.4f", since_reset(ratio_typical.lock_time));
      $display("model lock_us 12.5 = %.4f", since_reset(ratio_high.lock_time));
      $display("model cal_fail 9.95 = %0d", ratio_low.cal_fail);
      $display("model cal_fail 11.25 = %0d", ratio_typical.cal_fail);
      $display("model cal_fail 12.5 = %0d", ratio_high.cal_fail);
      $finish;
    end
  end

endmodule
