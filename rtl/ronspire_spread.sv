module ronspire_spread (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        enable,
  input  logic [28:0] ratio,
  input  logic [22:0] step_quotient,
  input  logic [15:0] step_remainder,
  input  logic [15:0] half_period,
  output logic [28:0] spread_ratio
);

  logic [22:0] depth, depth_up, depth_down;
  logic [15:0] residue, residue_up, residue_down;
  logic [15:0] position;
  logic        falling;
  logic [16:0] residue_sum;
  logic        carry_up, borrow_down;

  // depth grows by step_remainder / half_period of a step per cycle, carried as a residue,
  // so half_period steps give exactly the amplitude and the fall retraces the rise
  assign residue_sum = {1'b0, residue} + {1'b0, step_remainder};
  assign carry_up    = residue_sum >= {1'b0, half_period};
  assign residue_up  = carry_up ? 16'(residue_sum - {1'b0, half_period}) : residue_sum[15:0];
  assign depth_up    = depth + step_quotient + 23'(carry_up);

  assign borrow_down  = residue < step_remainder;
  assign residue_down = borrow_down ? residue + half_period - step_remainder : residue - step_remainder;
  assign depth_down   = depth - step_quotient - 23'(borrow_down);

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      depth    <= '0;
      residue  <= '0;
      position <= '0;
      falling  <= 1'b0;
    end else if (!enable) begin
      depth    <= '0;
      residue  <= '0;
      position <= '0;
      falling  <= 1'b0;
    end else begin
      depth    <= falling ? depth_down : depth_up;
      residue  <= falling ? residue_down : residue_up;
      position <= position + 1'b1;
      if (position == half_period - 1'b1) begin
        position <= '0;
        falling  <= !falling;
      end
    end
  end

  // down-spread on the whole ratio, so at an integer ratio the integer part steps down instead of the fraction wrapping
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)
      spread_ratio <= '0;
    else
      spread_ratio <= ratio - 29'(depth);
  end

endmodule
