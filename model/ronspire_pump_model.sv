module ronspire_pump_model #(
  parameter real   UNIT_CURRENT  = 1.0e-6,
  parameter real   IREF_NOMINAL  = 10.0e-6,
  parameter real   SCALE         = 1.0,
  parameter real   MISMATCH      = 0.0,
  parameter real   TIME_CONSTANT = 0.0,
  parameter string PLUSARG       = ""
) (
  input  logic       up,
  input  logic       dn,
  input  logic [7:0] icp,
  input  real        iref,
  output real        i_master,
  output real        i_out
);
  timeunit 1ps;
  timeprecision 1fs;

  localparam real Picosecond = 1.0e-12;
  localparam int  StepsPerTimeConstant = 8;

  real scale = ronspire_model_settings::setting(PLUSARG, "scale", SCALE);
  real mismatch = ronspire_model_settings::setting(PLUSARG, "mismatch", MISMATCH);
  real time_constant = ronspire_model_settings::setting(PLUSARG, "time_constant", TIME_CONSTANT);
  real target;
  real filtered;

  assign target = $itor(icp) * UNIT_CURRENT * scale * iref / IREF_NOMINAL;

  // the cell's filtered gates follow a new code or reference through one pole, taken in exact
  // exponential steps of an eighth of its time constant; zero follows at once
  /* verilator lint_off ZERODLY */
  initial begin
    filtered = 0.0;
    if (time_constant > 0.0)
      forever begin
        #(time_constant / StepsPerTimeConstant / Picosecond);
        filtered = target + (filtered - target) * $exp(-1.0 / StepsPerTimeConstant);
      end
  end
  /* verilator lint_on ZERODLY */

  // mismatch is (UP - DN) / Icp, split evenly about the master
  always_comb begin
    i_master = time_constant > 0.0 ? filtered : target;
    i_out = (up ? (1.0 + mismatch / 2.0) * i_master : 0.0)
          - (dn ? (1.0 - mismatch / 2.0) * i_master : 0.0);
  end

endmodule
