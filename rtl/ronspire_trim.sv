module ronspire_trim (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        start,
  input  logic        level_settled,
  input  logic [15:0] count_target,
  input  logic [20:0] target,
  input  logic [7:0]  pump_preset,
  input  logic [15:0] divider_count,
  output logic        force_up,
  output logic        force_dn,
  output logic [7:0]  pump_code,
  output logic [15:0] difference,
  output logic        done,
  output logic        fail
);

  typedef enum logic [2:0] {Idle, Unforced, Up, Down, Multiply, Correct, Divide} phase_t;

  phase_t      phase;
  logic        measure, counted;
  logic [9:0]  wait_cycles;
  logic [11:0] window_cycles;
  logic [15:0] count, unforced_count, up_count;
  logic [19:0] curvature, offset, curvature_size, offset_size;
  logic        multiply, multiplied, correction_negative, correction_fits;
  logic [31:0] product;
  logic [24:0] corrected;
  logic [23:0] corrected_difference;
  logic [29:0] dividend, addend;
  logic [22:0] rounding;
  logic [23:0] divisor;
  logic        divide, divided;
  logic [29:0] quotient;

  // the trim needs neither unit's busy flag, nor the division's remainder
  /* verilator lint_off UNUSEDSIGNAL */
  logic        multiplying, dividing;
  logic [23:0] remainder;
  /* verilator lint_on UNUSEDSIGNAL */

  // the unforced window waits only if the level search ended away from its last window's level
  assign wait_cycles   = phase == Unforced && level_settled ? '0 : ronspire_calibration::ForcedSettleCycles;
  assign window_cycles = phase == Unforced ? ronspire_calibration::UnforcedWindowCycles
                                           : ronspire_calibration::TrimWindowCycles;

  ronspire_window_counter window (
    .clock         (clock),
    .reset_n       (reset_n),
    .start         (measure),
    .wait_cycles   (wait_cycles),
    .window_cycles (window_cycles),
    .divider_count (divider_count),
    .done          (counted),
    .count         (count)
  );

  // On a quadratic curve the forced counts are c0 +- D/2 + S/2 about the unforced count c0, and the gain
  // where the loop locks, 2 (T - c0) / D forced steps from the level, gives D' = D + 4 S (T - c0) / D.
  // All counts are in 2,048-cycle windows: the unforced window is 1,024 cycles and counts double.
  assign curvature = {3'd0, up_count, 1'b0} - {4'd0, difference} - {2'd0, unforced_count, 2'd0};
  assign offset    = {4'd0, count_target} - {3'd0, unforced_count, 1'b0};

  assign curvature_size      = curvature[19] ? -curvature : curvature;
  assign offset_size         = offset[19] ? -offset : offset;
  assign correction_negative = curvature[19] ^ offset[19];

  ronspire_serial_multiplier #(.MultiplicandWidth(16), .MultiplierWidth(16)) multiplication (
    .clock        (clock),
    .reset_n      (reset_n),
    .start        (multiply),
    .multiplicand (curvature_size[15:0]),
    .multiplier   (offset_size[15:0]),
    .busy         (multiplying),
    .done         (multiplied),
    .product      (product)
  );

  // a product beyond 19 bits is a curvature that no quadratic near the level explains
  assign correction_fits = curvature_size[19:16] == '0 && offset_size[19:16] == '0 && product[31:19] == '0;

  // D' = D +- 4 |S (T - c0)| / D, rounded, with 8 fractional bits; a correction of 2^24 or more fails anyway
  assign corrected = correction_negative ? {1'b0, difference, 8'd0} - {1'b0, quotient[23:0]}
                                         : {1'b0, difference, 8'd0} + {1'b0, quotient[23:0]};

  // first pass: the correction, |S (T - c0)| x 1024 / D rounded; second pass: new code = preset x target / D',
  // rounded, with the target difference in 1/256 counts; one adder serves both
  assign addend   = phase == Correct ? {1'b0, product[18:0], 10'd0} : 30'(pump_preset) * 30'(target);
  assign rounding = phase == Correct ? {8'd0, difference[15:1]} : corrected_difference[23:1];
  assign dividend = addend + 30'(rounding);
  assign divisor  = phase == Correct ? {8'd0, difference} : corrected_difference;

  ronspire_long_division #(.DividendWidth(30), .DivisorWidth(24)) division (
    .clock     (clock),
    .reset_n   (reset_n),
    .start     (divide),
    .dividend  (dividend),
    .divisor   (divisor),
    .busy      (dividing),
    .done      (divided),
    .quotient  (quotient),
    .remainder (remainder)
  );

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      phase                <= Idle;
      measure              <= 1'b0;
      multiply             <= 1'b0;
      divide               <= 1'b0;
      unforced_count       <= '0;
      up_count             <= '0;
      difference           <= '0;
      corrected_difference <= '0;
      pump_code            <= '0;
      done                 <= 1'b0;
      fail                 <= 1'b0;
    end else begin
      measure  <= 1'b0;
      multiply <= 1'b0;
      divide   <= 1'b0;
      done     <= 1'b0;
      if (start) begin
        phase     <= Unforced;
        measure   <= 1'b1;
        pump_code <= pump_preset;
        fail      <= 1'b0;
      end else begin
        unique case (phase)
          Unforced:
            if (counted) begin
              unforced_count <= count;
              phase          <= Up;
              measure        <= 1'b1;
            end
          Up:
            if (counted) begin
              up_count <= count;
              phase    <= Down;
              measure  <= 1'b1;
            end
          Down:
            if (counted) begin
              difference <= up_count - count;
              if ($signed(up_count - count) <= 0) begin
                phase <= Idle;
                done  <= 1'b1;
                fail  <= 1'b1;
              end else begin
                phase    <= Multiply;
                multiply <= 1'b1;
              end
            end
          Multiply:
            if (multiplied) begin
              if (correction_fits) begin
                phase  <= Correct;
                divide <= 1'b1;
              end else begin
                phase <= Idle;
                done  <= 1'b1;
                fail  <= 1'b1;
              end
            end
          Correct:
            if (divided) begin
              corrected_difference <= corrected[23:0];
              if (quotient[29:24] != '0 || corrected[24] || corrected[23:0] == '0) begin
                phase <= Idle;
                done  <= 1'b1;
                fail  <= 1'b1;
              end else begin
                phase  <= Divide;
                divide <= 1'b1;
              end
            end
          Divide:
            if (divided) begin
              phase <= Idle;
              done  <= 1'b1;
              if (quotient > 30'd255) begin
                pump_code <= 8'd255;
                fail      <= 1'b1;
              end else if (quotient == '0) begin
                pump_code <= 8'd1;
                fail      <= 1'b1;
              end else begin
                pump_code <= quotient[7:0];
              end
            end
          default: ;
        endcase
      end
    end
  end

  assign force_up = phase == Up;
  assign force_dn = phase == Down;

endmodule
