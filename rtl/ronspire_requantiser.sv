module ronspire_requantiser (
  input  logic               clock,
  input  logic               reset_n,
  input  logic               enable,
  input  logic signed [26:0] phase,
  output logic [7:0]         code
);

  // 64 p is phase read with 18 fractional bits, and code - 128 is 64 p rounded
  logic signed [18:0] error;
  logic signed [27:0] target;
  logic signed [9:0]  rounded;
  logic signed [18:0] error_next;
  logic signed [7:0]  level, level_next;

  assign target  = 28'(phase) + 28'(error);
  assign rounded = 10'((target + 28'sd131072) >>> 18);
  assign error_next = 19'(target - (28'(rounded) <<< 18));

  // clip without feeding the clipped part back, so a long excursion cannot wind up the error
  always_comb begin
    if (rounded > 10'sd127)
      level_next = 8'sd127;
    else if (rounded < -10'sd128)
      level_next = -8'sd128;
    else
      level_next = 8'(rounded);
  end

  // level holds code - 128, so the all-zero reset state reads as code 128
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      error <= '0;
      level <= '0;
    end else if (!enable) begin
      error <= '0;
      level <= '0;
    end else begin
      error <= error_next;
      level <= level_next;
    end
  end

  assign code = {~level[7], level[6:0]};

endmodule
