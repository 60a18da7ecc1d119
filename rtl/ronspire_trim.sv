module ronspire_trim (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        start,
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

  typedef enum logic [2:0] {Idle, Up, Down, Divide} phase_t;

  phase_t      phase;
  logic        measure, counted;
  logic [15:0] count, up_count;
  logic [29:0] dividend;
  logic [23:0] divisor;
  logic        divide, divided;
  logic [29:0] quotient;

  // the trim needs neither the division's busy flag nor its remainder
  /* verilator lint_off UNUSEDSIGNAL */
  logic        dividing;
  logic [23:0] remainder;
  /* verilator lint_on UNUSEDSIGNAL */

  ronspire_window_counter window (
    .clock         (clock),
    .reset_n       (reset_n),
    .start         (measure),
    .wait_cycles   (ronspire_calibration::ForcedSettleCycles),
    .window_cycles (ronspire_calibration::TrimWindowCycles),
    .divider_count (divider_count),
    .done          (counted),
    .count         (count)
  );

  // new code = preset x target / difference, rounded, with the target difference in 1/256 counts; the gain
  // is the level's own, since the tracking path brings the loop back to the level
  assign dividend = 30'(pump_preset) * 30'(target) + {6'd0, difference, 7'd0};
  assign divisor  = {difference, 8'd0};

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
      phase      <= Idle;
      measure    <= 1'b0;
      divide     <= 1'b0;
      up_count   <= '0;
      difference <= '0;
      pump_code  <= '0;
      done       <= 1'b0;
      fail       <= 1'b0;
    end else begin
      measure <= 1'b0;
      divide  <= 1'b0;
      done    <= 1'b0;
      if (start) begin
        phase     <= Up;
        measure   <= 1'b1;
        pump_code <= pump_preset;
        fail      <= 1'b0;
      end else begin
        unique case (phase)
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
