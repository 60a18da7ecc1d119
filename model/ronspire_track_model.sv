module ronspire_track_model #(
  parameter real   GM_C    = 300.0,
  parameter real   STEP    = 10.0e-9,
  parameter string PLUSARG = ""
) (
  input  real        vdd,
  input  logic       en,
  input  logic       hold,
  input  real        c1,
  input  logic [5:0] level,
  output real        vtrack,
  output logic       high,
  output logic       low
);
  timeunit 1ps;
  timeprecision 1fs;

  localparam real Picosecond = 1.0e-12;

  // the default gm / C puts the tracking path's unity gain near 100 Hz with the ring model's default gains
  real gm_c = ronspire_model_settings::setting(PLUSARG, "gm_c", GM_C);
  real step = ronspire_model_settings::setting(PLUSARG, "step", STEP);
  real offset = ronspire_model_settings::setting(PLUSARG, "offset", 0.0);

  // dvtrack/dt = gm / C (c1 - vdd level / 64 - offset) between the rails, the input offset on the c1 side;
  // hold sets vtrack to vdd / 2, the reference string's middle tap; en low stops the integrator and clears
  // the flags
  /* verilator lint_off ZERODLY */
  initial begin
    vtrack = 0.0;
    high = 1'b0;
    low = 1'b0;
    forever begin
      #(step / Picosecond);
      if (en && hold) begin
        vtrack = 0.5 * vdd;
      end else if (en) begin
        vtrack = vtrack + gm_c * (c1 - vdd * $itor(level) / 64.0 - offset) * step;
        if (vtrack < 0.0) vtrack = 0.0;
        if (vtrack > vdd) vtrack = vdd;
      end
      high = en && vtrack > vdd * 52.0 / 64.0;
      low = en && vtrack < vdd * 12.0 / 64.0;
    end
  end
  /* verilator lint_on ZERODLY */

endmodule
