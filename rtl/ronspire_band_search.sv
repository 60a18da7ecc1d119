module ronspire_band_search (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        start,
  input  logic [28:0] ratio,
  input  logic [15:0] divider_count,
  output logic [5:0]  band,
  output logic        done,
  output logic        fail
);

  localparam logic [9:0]  SettleCycles = 10'd16;
  localparam logic [11:0] WindowCycles = 12'd256;

  logic        searching, measure, fastest;
  logic [5:0]  kept, trial, best_band;
  logic [2:0]  bit_index;
  logic [15:0] target, count, error, best_error;
  logic        counted;

  // at modulus 4 a 256-cycle window counts 64 N divider edges
  assign target = 16'((ratio + 29'd131072) >> 18);

  ronspire_window_counter window (
    .clock         (clock),
    .reset_n       (reset_n),
    .start         (measure),
    .wait_cycles   (SettleCycles),
    .window_cycles (WindowCycles),
    .divider_count (divider_count),
    .done          (counted),
    .count         (count)
  );

  assign error = count > target ? count - target : target - count;

  // binary search on a frequency that falls as the code rises, keeping the nearest band measured;
  // band 0 is measured in a seventh window only when every trial was too slow
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      searching  <= 1'b0;
      measure    <= 1'b0;
      fastest    <= 1'b0;
      kept       <= '0;
      trial      <= '0;
      bit_index  <= '0;
      best_band  <= '0;
      best_error <= '1;
      done       <= 1'b0;
      fail       <= 1'b0;
    end else begin
      measure <= 1'b0;
      done    <= 1'b0;
      if (start) begin
        searching  <= 1'b1;
        measure    <= 1'b1;
        fastest    <= 1'b0;
        kept       <= '0;
        trial      <= 6'b100000;
        bit_index  <= 3'd5;
        best_error <= '1;
        fail       <= 1'b0;
      end else if (searching && counted) begin
        if (error < best_error) begin
          best_error <= error;
          best_band  <= trial;
        end
        if (bit_index == 3'd0 && count < target && kept == '0 && !fastest) begin
          fastest <= 1'b1;
          trial   <= '0;
          measure <= 1'b1;
        end else if (bit_index == 3'd0) begin
          searching <= 1'b0;
          done      <= 1'b1;
          fail      <= (error < best_error ? error : best_error) > (target >> 5);
        end else begin
          kept      <= count >= target ? trial : kept;
          trial     <= (count >= target ? trial : kept) | (6'd1 << (bit_index - 1'b1));
          bit_index <= bit_index - 1'b1;
          measure   <= 1'b1;
        end
      end
    end
  end

  assign band = searching ? trial : best_band;

endmodule
