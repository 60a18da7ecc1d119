module ronspire_pump_model #(
  parameter real   UNIT_CURRENT = 1.0e-6,
  parameter real   IREF_NOMINAL = 10.0e-6,
  parameter real   SCALE        = 1.0,
  parameter real   MISMATCH     = 0.0,
  parameter string PLUSARG      = ""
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

  real scale = ronspire_model_settings::setting(PLUSARG, "scale", SCALE);
  real mismatch = ronspire_model_settings::setting(PLUSARG, "mismatch", MISMATCH);

  // mismatch is (UP - DN) / Icp, split evenly about the master
  always_comb begin
    i_master = $itor(icp) * UNIT_CURRENT * scale * iref / IREF_NOMINAL;
    i_out = (up ? (1.0 + mismatch / 2.0) * i_master : 0.0)
          - (dn ? (1.0 - mismatch / 2.0) * i_master : 0.0);
  end

endmodule
