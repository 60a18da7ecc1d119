module ronspire_dac_model #(
  parameter real   GAIN_ERROR = 0.0,
  parameter string PLUSARG    = ""
) (
  input  logic       en,
  input  logic       fire,
  input  logic       load,
  input  logic [7:0] code,
  input  real        i_master,
  output real        i_sink
);
  timeunit 1ps;
  timeprecision 1fs;

  real gain_error = ronspire_model_settings::setting(PLUSARG, "gain_error", GAIN_ERROR);

  logic [7:0] held;

  always_ff @(posedge load) held <= code;

  always_comb i_sink = (en && fire) ? $itor(held) * i_master / 64.0 * (1.0 + gain_error) : 0.0;

endmodule
