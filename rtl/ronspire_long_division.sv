module ronspire_long_division #(
  parameter int DividendWidth = 32,
  parameter int DivisorWidth = 24
) (
  input  logic                     clock,
  input  logic                     reset_n,
  input  logic                     start,
  input  logic [DividendWidth-1:0] dividend,
  input  logic [DivisorWidth-1:0]  divisor,
  output logic                     busy,
  output logic                     done,
  output logic [DividendWidth-1:0] quotient,
  output logic [DivisorWidth-1:0]  remainder
);

  localparam int StepWidth = $clog2(DividendWidth + 1);

  logic [DivisorWidth-1:0] partial;
  logic [DivisorWidth:0]   difference;
  logic [DivisorWidth-1:0] held_divisor;
  logic [StepWidth-1:0]    steps_left;

  // restoring division, one quotient bit per cycle, most significant first
  assign difference = {partial, quotient[DividendWidth-1]} - {1'b0, held_divisor};

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      partial      <= '0;
      held_divisor <= '0;
      quotient     <= '0;
      steps_left   <= '0;
      busy         <= 1'b0;
      done         <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start && !busy) begin
        partial      <= '0;
        held_divisor <= divisor;
        quotient     <= dividend;
        steps_left   <= StepWidth'(DividendWidth);
        busy         <= 1'b1;
      end else if (busy) begin
        if (!difference[DivisorWidth]) begin
          partial  <= difference[DivisorWidth-1:0];
          quotient <= {quotient[DividendWidth-2:0], 1'b1};
        end else begin
          partial  <= {partial[DivisorWidth-2:0], quotient[DividendWidth-1]};
          quotient <= {quotient[DividendWidth-2:0], 1'b0};
        end
        steps_left <= steps_left - 1'b1;
        if (steps_left == StepWidth'(1)) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

  assign remainder = partial;

endmodule
