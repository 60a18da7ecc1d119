module ronspire_serial_multiplier #(
  parameter int MultiplicandWidth = 29,
  parameter int MultiplierWidth = 16
) (
  input  logic                                      clock,
  input  logic                                      reset_n,
  input  logic                                      start,
  input  logic [MultiplicandWidth-1:0]              multiplicand,
  input  logic [MultiplierWidth-1:0]                multiplier,
  output logic                                      busy,
  output logic                                      done,
  output logic [MultiplicandWidth+MultiplierWidth-1:0] product
);

  localparam int StepWidth = $clog2(MultiplierWidth + 1);

  logic [MultiplicandWidth-1:0] held;
  logic [MultiplicandWidth:0]   sum;
  logic [StepWidth-1:0]         steps_left;

  // shift and add, one multiplier bit per cycle, least significant first; the multiplier's bits
  // leave the low end of the product as the sum moves in at the top
  assign sum = {1'b0, product[MultiplicandWidth+MultiplierWidth-1:MultiplierWidth]}
             + (product[0] ? {1'b0, held} : '0);

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      held       <= '0;
      product    <= '0;
      steps_left <= '0;
      busy       <= 1'b0;
      done       <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start && !busy) begin
        held       <= multiplicand;
        product    <= {{MultiplicandWidth{1'b0}}, multiplier};
        steps_left <= StepWidth'(MultiplierWidth);
        busy       <= 1'b1;
      end else if (busy) begin
        product    <= {sum, product[MultiplierWidth-1:1]};
        steps_left <= steps_left - 1'b1;
        if (steps_left == StepWidth'(1)) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
