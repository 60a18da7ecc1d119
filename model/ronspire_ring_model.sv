module ronspire_ring_model #(
  parameter real   FREQUENCY = 1.6558e9,
  parameter real   RATIO     = 0.981578,
  parameter real   KAPPA     = 0.8856,
  parameter real   V_MID     = 0.31,
  parameter real   FLOOR     = 10.0e6,
  parameter string PLUSARG   = ""
) (
  input  real        vctrl,
  input  logic [5:0] band,
  output logic       ck
);
  timeunit 1ps;
  timeprecision 1fs;

  localparam real Picosecond = 1.0e-12;

  real frequency = ronspire_model_settings::setting(PLUSARG, "frequency", FREQUENCY);
  real ratio = ronspire_model_settings::setting(PLUSARG, "ratio", RATIO);
  real kappa = ronspire_model_settings::setting(PLUSARG, "kappa", KAPPA);
  real v_mid = ronspire_model_settings::setting(PLUSARG, "v_mid", V_MID);

  // band 0 runs at frequency at v_mid, each band step multiplies it by ratio
  // defaults: band 19 gives 1.163 GHz and 1.03 GHz/V at 0.31 V, as the transistor ring at tt; the ratio spreads
  // the ring's span of 0.52 to 2.04 GHz over 63 steps, so both ends sit 11% low because its steps are not geometric
  function automatic real band_frequency(input int code, input real v);
    return frequency * $pow(ratio, code) * (1.0 + kappa * (v - v_mid));
  endfunction

  // hold a floor so that a fitted gain cannot stop the clock
  function automatic real half_period();
    real f;
    f = band_frequency(int'(band), vctrl);
    if (f < FLOOR) f = FLOOR;
    return 0.5 / f;
  endfunction

  // delays come from parameters or plusargs at run time and are never zero
  /* verilator lint_off ZERODLY */
  initial begin
    ck = 1'b0;
    forever begin
      #(half_period() / Picosecond);
      ck = !ck;
    end
  end
  /* verilator lint_on ZERODLY */

endmodule
