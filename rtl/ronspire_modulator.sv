module ronspire_modulator (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        run,
  input  logic        qnc_enable,
  input  logic [23:0] fraction,
  input  logic [4:0]  integer_part,
  output logic [4:0]  modulus,
  output logic [7:0]  dac_code,
  output logic        early
);

  logic [23:0]        odd_fraction;
  logic signed [3:0]  offset;
  logic signed [26:0] phase_next;

  // an odd fraction gives a sequence of period 2^24, so rational ratios give shaped noise, not tones
  assign odd_fraction = fraction | 24'd1;

  ronspire_mash mash (
    .clock      (clock),
    .reset_n    (reset_n),
    .clear      (!run),
    .fraction   (odd_fraction),
    .offset     (offset),
    .phase_next (phase_next)
  );

  // the code registered at edge k is for edge k + 1, so it takes p after this edge's modulus
  ronspire_requantiser requantiser (
    .clock   (clock),
    .reset_n (reset_n),
    .enable  (run && qnc_enable),
    .phase   (phase_next),
    .code    (dac_code)
  );

  // the coming edge carries p below -1.5, so it may fall within half a period of the reference edge
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)
      early <= 1'b0;
    else
      early <= phase_next < -27'sd25165824;
  end

  // integer_part must pair with the fraction of the previous cycle, as offset does
  assign modulus = run ? integer_part + 5'(offset) : 5'd4;

endmodule
