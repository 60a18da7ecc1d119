module ronspire_lock_detect (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        enable,
  input  logic [15:0] divider_count,
  input  logic [7:0]  window_misses,
  output logic        lock,
  output logic        lost
);

  localparam logic [10:0] LockCycles = 11'd1024;

  logic [15:0] reference_count, difference, start_difference, drift;
  logic [7:0]  misses_seen;
  logic [10:0] passed;
  logic        started, count_fails, window_fails;

  // the count difference is carried from the start of qualification, never restarted per window
  assign difference   = reference_count - divider_count;
  assign drift        = difference - start_difference;
  assign count_fails  = drift != 16'd0 && drift != 16'd1 && drift != 16'hffff;
  assign window_fails = window_misses != misses_seen;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      reference_count  <= '0;
      start_difference <= '0;
      misses_seen      <= '0;
      passed           <= '0;
      started          <= 1'b0;
      lock             <= 1'b0;
      lost             <= 1'b0;
    end else begin
      lost            <= 1'b0;
      reference_count <= reference_count + 1'b1;
      misses_seen     <= window_misses;
      if (!enable) begin
        started <= 1'b0;
        passed  <= '0;
        lock    <= 1'b0;
      end else if (!started || count_fails || window_fails) begin
        started          <= 1'b1;
        start_difference <= difference;
        passed           <= '0;
        lock             <= 1'b0;
        lost             <= lock;
      end else if (passed == LockCycles - 1'b1) begin
        lock <= 1'b1;
      end else begin
        passed <= passed + 1'b1;
      end
    end
  end

endmodule
