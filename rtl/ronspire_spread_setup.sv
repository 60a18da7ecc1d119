module ronspire_spread_setup (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        written,
  input  logic        qnc_enable,
  input  logic        spread_enable,
  input  logic [28:0] ratio,
  input  logic [15:0] spread_depth,
  input  logic [15:0] spread_half_period,
  input  logic        handshake_busy,
  output logic        send,
  output logic [85:0] word
);

  logic        pending, dividing, divide, divided;
  logic [22:0] amplitude, quotient;
  logic [15:0] remainder;

  // amplitude = N x depth / 2^16, at most 2% of 13 x 2^24, so 23 bits hold it
  assign amplitude = 23'((45'(ratio) * 45'(spread_depth)) >> 16);

  ronspire_long_division #(.DividendWidth(23), .DivisorWidth(16)) division (
    .clock     (clock),
    .reset_n   (reset_n),
    .start     (divide),
    .dividend  (amplitude),
    .divisor   (spread_half_period),
    .busy      (dividing),
    .done      (divided),
    .quotient  (quotient),
    .remainder (remainder)
  );

  // a write during the division marks the setup pending again, so the last write always lands
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      pending <= 1'b1;
      divide  <= 1'b0;
      send    <= 1'b0;
      word    <= '0;
    end else begin
      divide <= 1'b0;
      if (written) pending <= 1'b1;
      if (send && !handshake_busy) send <= 1'b0;
      if (pending && !dividing && !divide && !send) begin
        pending <= written;
        divide  <= 1'b1;
      end
      if (divided) begin
        send <= 1'b1;
        word <= {qnc_enable, spread_enable, ratio, quotient, remainder, spread_half_period};
      end
    end
  end

endmodule
