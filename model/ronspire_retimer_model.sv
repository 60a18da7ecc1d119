module ronspire_retimer_model #(
  parameter real   FIRE_DELAY   = 34.0e-12,
  parameter real   SAMPLE_DELAY = 38.0e-12,
  parameter string PLUSARG      = ""
) (
  input  logic ck,
  input  logic div,
  input  logic en,
  output logic fire,
  output logic sample
);
  timeunit 1ps;
  timeprecision 1fs;

  localparam real Picosecond = 1.0e-12;

  real fire_delay = ronspire_model_settings::setting(PLUSARG, "fire_delay", FIRE_DELAY);
  real sample_delay = ronspire_model_settings::setting(PLUSARG, "sample_delay", SAMPLE_DELAY);

  logic captured;
  logic previous;
  logic firing;
  logic waited;
  logic sampling;

  initial {captured, previous, firing, waited, sampling, fire, sample} = '0;

  // the retimer runs on the ring's opposite phase: capture div on the first falling ck edge after it,
  // fire on the second for one period and sample on the fourth
  always @(negedge ck or negedge en) begin
    if (!en) begin
      {captured, previous, firing, waited, sampling} <= '0;
    end else begin
      captured <= div;
      previous <= captured;
      firing <= captured && !previous;
      waited <= firing;
      sampling <= waited;
    end
  end

  // each flop's fitted delay from its clock edge to the output, one delayed assignment for each edge
  /* verilator lint_off ZERODLY */
  always @(posedge firing) fire <= #(fire_delay / Picosecond) 1'b1;
  always @(negedge firing) fire <= #(fire_delay / Picosecond) 1'b0;
  always @(posedge sampling) sample <= #(sample_delay / Picosecond) 1'b1;
  always @(negedge sampling) sample <= #(sample_delay / Picosecond) 1'b0;
  /* verilator lint_on ZERODLY */

endmodule
