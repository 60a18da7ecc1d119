module ronspire_divider_model #(
  parameter real   DELAY   = 40.0e-12,
  parameter string PLUSARG = ""
) (
  input  logic       ck,
  input  logic [4:0] mod,
  output logic       div
);
  timeunit 1ps;
  timeprecision 1fs;

  localparam real Picosecond = 1.0e-12;

  real  delay = ronspire_model_settings::setting(PLUSARG, "delay", DELAY);
  logic count;

  ronspire_divider_count count_logic (
    .ck  (ck),
    .mod (mod),
    .out (count)
  );

  // the fitted clock-to-output delay, one delayed assignment for each edge
  initial div = 1'b0;
  /* verilator lint_off ZERODLY */
  always @(posedge count) div <= #(delay / Picosecond) 1'b1;
  always @(negedge count) div <= #(delay / Picosecond) 1'b0;
  /* verilator lint_on ZERODLY */

endmodule
