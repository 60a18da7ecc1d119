module ronspire_band_search (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        start,
  input  logic [15:0] target,
  input  logic [15:0] divider_count,
  output logic [5:0]  band,
  output logic        done
);

  logic        searching, measure, fastest, settled;
  logic [5:0]  kept, trial, best_band;
  logic [2:0]  bit_index;
  logic [15:0] count;
  logic        counted;
  logic [9:0]  wait_cycles;

  // the first window waits for C1 to follow the band search's level; later ones move only the band
  assign wait_cycles = settled ? ronspire_calibration::BandSettleCycles : ronspire_calibration::ForcedSettleCycles;

  ronspire_window_counter window (
    .clock         (clock),
    .reset_n       (reset_n),
    .start         (measure),
    .wait_cycles   (wait_cycles),
    .window_cycles (ronspire_calibration::SearchWindowCycles),
    .divider_count (divider_count),
    .done          (counted),
    .count         (count)
  );

  // binary search on a frequency that falls as the code rises, keeping the fastest band measured that is
  // not faster than the target, so that the level search reaches it from level 26 upwards; band 0 is
  // measured in a seventh window only when every trial was too slow
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      searching  <= 1'b0;
      measure    <= 1'b0;
      fastest    <= 1'b0;
      settled    <= 1'b0;
      kept       <= '0;
      trial      <= '0;
      bit_index  <= '0;
      best_band  <= '0;
      done       <= 1'b0;
    end else begin
      measure <= 1'b0;
      done    <= 1'b0;
      if (start) begin
        searching  <= 1'b1;
        measure    <= 1'b1;
        fastest    <= 1'b0;
        settled    <= 1'b0;
        kept       <= '0;
        trial      <= 6'b100000;
        bit_index  <= 3'd5;
        best_band  <= '1;
      end else if (searching && counted) begin
        settled <= 1'b1;
        // where every band is faster than the target band 63 stays, the slowest
        if (count <= target && trial < best_band) best_band <= trial;
        if (bit_index == 3'd0 && count < target && kept == '0 && !fastest) begin
          fastest <= 1'b1;
          trial   <= '0;
          measure <= 1'b1;
        end else if (bit_index == 3'd0) begin
          searching <= 1'b0;
          done      <= 1'b1;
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
