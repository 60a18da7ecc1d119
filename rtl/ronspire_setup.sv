module ronspire_setup (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        written,
  input  logic        qnc_enable,
  input  logic        spread_enable,
  input  logic [28:0] ratio,
  input  logic [15:0] spread_depth,
  input  logic [15:0] spread_half_period,
  input  logic [15:0] trim_gain,
  input  logic        handshake_busy,
  output logic        ready,
  output logic [28:0] centre,
  output logic [20:0] trim_target,
  output logic        send,
  output logic [85:0] word
);

  typedef enum logic [1:0] {Idle, Amplitude, TrimTarget, Divide} phase_t;

  phase_t      phase;
  logic        pending, multiply, divide, multiplied, divided;
  logic [28:0] multiplicand;
  logic [15:0] multiplier;
  logic [22:0] amplitude, quotient;
  logic [15:0] remainder;

  // the setup needs neither unit's busy flag, nor the product's low bits
  /* verilator lint_off UNUSEDSIGNAL */
  logic        multiplying, dividing;
  logic [44:0] product;
  /* verilator lint_on UNUSEDSIGNAL */

  // one multiplier for the spread's amplitude and the trim's target
  assign multiplicand = phase == Amplitude ? ratio : centre;
  assign multiplier   = phase == Amplitude ? spread_depth : trim_gain;

  ronspire_serial_multiplier #(.MultiplicandWidth(29), .MultiplierWidth(16)) multiplication (
    .clock        (clock),
    .reset_n      (reset_n),
    .start        (multiply),
    .multiplicand (multiplicand),
    .multiplier   (multiplier),
    .busy         (multiplying),
    .done         (multiplied),
    .product      (product)
  );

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

  // amplitude = N x depth / 2^16, at most 2% of 13 x 2^24, so 23 bits hold it; the centre lies half of it
  // below N when spread is on; the trim's target is the centre times trim_gain, with 8 fractional bits.
  // A write during the run marks the setup pending again, so the last write always lands.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      phase       <= Idle;
      pending     <= 1'b1;
      multiply    <= 1'b0;
      divide      <= 1'b0;
      amplitude   <= '0;
      centre      <= '0;
      trim_target <= '0;
      send        <= 1'b0;
      word        <= '0;
    end else begin
      multiply <= 1'b0;
      divide   <= 1'b0;
      if (written) pending <= 1'b1;
      if (send && !handshake_busy) send <= 1'b0;
      unique case (phase)
        Idle:
          if (pending && !send) begin
            pending  <= written;
            phase    <= Amplitude;
            multiply <= 1'b1;
          end
        Amplitude:
          if (multiplied) begin
            amplitude <= product[38:16];
            centre    <= spread_enable ? ratio - 29'(product[38:17]) : ratio;
            phase     <= TrimTarget;
            multiply  <= 1'b1;
          end
        TrimTarget:
          if (multiplied) begin
            trim_target <= product[44:24];
            phase       <= Divide;
            divide      <= 1'b1;
          end
        Divide:
          if (divided) begin
            phase <= Idle;
            send  <= 1'b1;
            word  <= {qnc_enable, spread_enable, ratio, quotient, remainder, spread_half_period};
          end
        default: phase <= Idle;
      endcase
    end
  end

  assign ready = phase == Idle && !pending;

endmodule
