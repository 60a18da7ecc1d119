module ronspire_bias_model #(
  parameter real   IREF        = 10.0e-6,
  parameter real   SETTLE_TIME = 3.4e-9,
  parameter string PLUSARG     = ""
) (
  input  logic en,
  output real  iref
);
  timeunit 1ps;
  timeprecision 1fs;

  localparam real Picosecond = 1.0e-12;
  localparam int  StepsPerTimeConstant = 8;

  real current = ronspire_model_settings::setting(PLUSARG, "iref", IREF);
  real settle_time = ronspire_model_settings::setting(PLUSARG, "settle_time", SETTLE_TIME);
  real level;

  // step the start-up exponential, then hold the final value exactly so the pump stays piecewise constant
  /* verilator lint_off ZERODLY */
  initial begin
    level = 0.0;
    iref = 0.0;
    forever begin
      if (!en) begin
        level = 0.0;
        iref = 0.0;
        while (!en) @(en);
      end else if (level < 1.0) begin
        #(settle_time / StepsPerTimeConstant / Picosecond);
        if (en) begin
          level = 1.0 - (1.0 - level) * $exp(-1.0 / StepsPerTimeConstant);
          if (1.0 - level < 1.0e-9) level = 1.0;
          iref = level * current;
        end
      end else begin
        while (en) @(en);
      end
    end
  end
  /* verilator lint_on ZERODLY */

endmodule
