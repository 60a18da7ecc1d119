module ronspire_pfd_model #(
  parameter real   WIDTH       = 80.0e-12,
  parameter real   RESET_DELAY = 80.0e-12,
  parameter string PLUSARG     = ""
) (
  input  logic ref_clk,
  input  logic div,
  input  logic en,
  input  logic force_up,
  input  logic force_dn,
  output logic up,
  output logic dn
);
  timeunit 1ps;
  timeprecision 1fs;

  localparam real Picosecond = 1.0e-12;

  real width = ronspire_model_settings::setting(PLUSARG, "width", WIDTH);
  real reset_delay = ronspire_model_settings::setting(PLUSARG, "reset_delay", RESET_DELAY);

  logic up_state;
  logic dn_state;
  logic clear;
  wire  hold = clear || !en;

  always_ff @(posedge ref_clk or posedge hold) up_state <= !hold;
  always_ff @(posedge div or posedge hold) dn_state <= !hold;

  // both outputs fall a pulse width after the later edge, and the reset holds the flops for the
  // reset path's delay after that
  /* verilator lint_off ZERODLY */
  initial begin
    clear = 1'b0;
    forever begin
      wait (up_state && dn_state);
      #(width / Picosecond);
      clear = 1'b1;
      #(reset_delay / Picosecond);
      clear = 1'b0;
    end
  end
  /* verilator lint_on ZERODLY */

  assign up = up_state || force_up;
  assign dn = dn_state || force_dn;

endmodule
