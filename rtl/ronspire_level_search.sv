module ronspire_level_search (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        start,
  input  logic [15:0] target,
  input  logic [15:0] divider_count,
  output logic [5:0]  level,
  output logic        done,
  output logic        fail
);

  localparam logic [5:0] Lowest = ronspire_calibration::LowestLevel;
  localparam logic [5:0] Highest = ronspire_calibration::HighestLevel;

  logic        searching, measure, end_check, counted, better, beyond_end;
  logic [5:0]  kept, probe, trial, best_level, nearest_level;
  logic [2:0]  bit_index;
  logic [15:0] count, error, best_error, best_count, nearest_count;
  logic [16:0] end_step;

  // every window waits for C1 to follow the new level through R1 + R1/8
  ronspire_window_counter window (
    .clock         (clock),
    .reset_n       (reset_n),
    .start         (measure),
    .wait_cycles   (ronspire_calibration::ForcedSettleCycles),
    .window_cycles (ronspire_calibration::SearchWindowCycles),
    .divider_count (divider_count),
    .done          (counted),
    .count         (count)
  );

  // the end check measures one level inside the end level the search kept
  assign trial = !end_check ? ronspire_calibration::control_range(probe)
               : best_level == Lowest ? Lowest + 1'b1 : Highest - 1'b1;

  assign error = count > target ? count - target : target - count;

  // nearest count so far, ties to the lower level
  assign better        = error < best_error || (error == best_error && trial < best_level);
  assign nearest_level = better ? trial : best_level;
  assign nearest_count = better ? count : best_count;
  assign beyond_end    = (nearest_level == Lowest && nearest_count > target)
                      || (nearest_level == Highest && nearest_count < target);

  // count difference of one level step at the end of the control range
  assign end_step = best_level == Lowest ? {1'b0, count} - {1'b0, best_count}
                                         : {1'b0, best_count} - {1'b0, count};

  // binary search on a frequency that rises with the level, every trial clamped into the control range;
  // if the nearest level is an end of the range and the target lies beyond it, a seventh window one level
  // inside tells whether the target is within one level step of that end
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      searching  <= 1'b0;
      measure    <= 1'b0;
      end_check  <= 1'b0;
      kept       <= '0;
      probe      <= '0;
      bit_index  <= '0;
      best_level <= '1;
      best_error <= '1;
      best_count <= '0;
      done       <= 1'b0;
      fail       <= 1'b0;
    end else begin
      measure <= 1'b0;
      done    <= 1'b0;
      if (start) begin
        searching  <= 1'b1;
        measure    <= 1'b1;
        end_check  <= 1'b0;
        kept       <= '0;
        probe      <= 6'b100000;
        bit_index  <= 3'd5;
        best_level <= '1;
        best_error <= '1;
        fail       <= 1'b0;
      end else if (searching && counted && end_check) begin
        searching <= 1'b0;
        done      <= 1'b1;
        fail      <= $signed({1'b0, best_error}) > $signed(end_step);
      end else if (searching && counted) begin
        best_level <= nearest_level;
        best_error <= better ? error : best_error;
        best_count <= nearest_count;
        if (bit_index == 3'd0 && beyond_end) begin
          end_check <= 1'b1;
          measure   <= 1'b1;
        end else if (bit_index == 3'd0) begin
          searching <= 1'b0;
          done      <= 1'b1;
        end else begin
          kept      <= count < target ? probe : kept;
          probe     <= (count < target ? probe : kept) | (6'd1 << (bit_index - 1'b1));
          bit_index <= bit_index - 1'b1;
          measure   <= 1'b1;
        end
      end
    end
  end

  assign level = searching ? trial : best_level;

endmodule
