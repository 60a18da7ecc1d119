module ronspire_loop_model #(
  parameter string PLUSARG_PREFIX     = "ronspire_",
  parameter real   BIAS_IREF          = 10.0e-6,
  parameter real   BIAS_SETTLE_TIME   = 3.4e-9,
  parameter real   PFD_WIDTH          = 80.0e-12,
  parameter real   PFD_RESET_DELAY    = 80.0e-12,
  parameter real   PUMP_SCALE         = 1.0,
  parameter real   PUMP_MISMATCH      = 0.0,
  parameter real   PUMP_TIME_CONSTANT = 10.8e-6,
  parameter real   DAC_GAIN_ERROR     = 0.0,
  parameter real   FILTER_CS          = 3.0e-12,
  parameter real   FILTER_C2          = 1.0e-12,
  parameter real   FILTER_R1          = 4.0e3,
  parameter real   FILTER_C1          = 330.0e-12,
  parameter real   FILTER_R3          = 1.0e3,
  parameter real   FILTER_C3          = 0.5e-12,
  parameter real   FILTER_RSCALE      = 1.0,
  parameter real   FILTER_CSCALE      = 1.0,
  parameter real   FILTER_FORCE_RATIO = 0.125,
  parameter real   FILTER_V_START     = 0.35,
  parameter real   FILTER_STEP        = 20.0e-12,
  parameter real   FILTER_LEAKAGE     = 0.0,
  parameter real   VDD                = 0.7,
  parameter real   RING_FREQUENCY     = 1.6558e9,
  parameter real   RING_RATIO         = 0.981578,
  parameter real   RING_KAPPA         = 0.8856,
  parameter real   RING_CURVATURE     = 0.0,
  parameter real   RING_V_MID         = 0.31,
  parameter real   RING_TRACK_GAIN    = 1.8,
  parameter real   RING_DRIFT         = 0.0,
  parameter real   TRACK_GM_C         = 300.0,
  parameter real   TRACK_STEP         = 10.0e-9,
  parameter real   DIVIDER_DELAY      = 40.0e-12,
  parameter real   RETIMER_FIRE_DELAY = 34.0e-12,
  parameter real   RETIMER_SAMPLE_DELAY = 38.0e-12
) (
  input  logic       ref_clk,
  input  logic [4:0] mod,
  input  logic [7:0] dac_code,
  input  logic [5:0] band,
  input  logic [7:0] icp,
  input  logic       pfd_en,
  input  logic       force_up,
  input  logic       force_dn,
  input  logic       cal_force,
  input  logic [5:0] level,
  input  logic       qnc_en,
  input  logic       bias_en,
  input  logic       track_hold,
  output logic       div_clk,
  output logic       ck,
  output logic       up,
  output logic       dn,
  output logic       fire,
  output logic       sample,
  output real        vctrl,
  output real        v_cs,
  output real        v_c1,
  output real        vtrack,
  output logic       track_high,
  output logic       track_low
);
  timeunit 1ps;
  timeprecision 1fs;

  real iref;
  real i_master;
  real i_pump;
  real i_dac;
  real i_cs;

  // the filter's supply plusarg sets the track's reference string and the ring's vtrack reference too
  real vdd = ronspire_model_settings::setting({PLUSARG_PREFIX, "filter_"}, "vdd", VDD);

  ronspire_bias_model #(
    .IREF        (BIAS_IREF),
    .SETTLE_TIME (BIAS_SETTLE_TIME),
    .PLUSARG     ({PLUSARG_PREFIX, "bias_"})
  ) bias (
    .en   (bias_en),
    .iref (iref)
  );

  ronspire_pfd_model #(
    .WIDTH       (PFD_WIDTH),
    .RESET_DELAY (PFD_RESET_DELAY),
    .PLUSARG     ({PLUSARG_PREFIX, "pfd_"})
  ) pfd (
    .ref_clk  (ref_clk),
    .div      (div_clk),
    .en       (pfd_en),
    .force_up (force_up),
    .force_dn (force_dn),
    .up       (up),
    .dn       (dn)
  );

  ronspire_pump_model #(
    .SCALE         (PUMP_SCALE),
    .MISMATCH      (PUMP_MISMATCH),
    .TIME_CONSTANT (PUMP_TIME_CONSTANT),
    .PLUSARG       ({PLUSARG_PREFIX, "pump_"})
  ) pump (
    .up       (up),
    .dn       (dn),
    .icp      (icp),
    .iref     (iref),
    .i_master (i_master),
    .i_out    (i_pump)
  );

  // the DAC unit mirrors the pump's master, so its current per code follows Icp
  ronspire_dac_model #(
    .GAIN_ERROR (DAC_GAIN_ERROR),
    .PLUSARG    ({PLUSARG_PREFIX, "dac_"})
  ) dac (
    .en       (qnc_en),
    .fire     (fire),
    .load     (sample),
    .code     (dac_code),
    .i_master (i_master),
    .i_sink   (i_dac)
  );

  assign i_cs = i_pump - i_dac;

  ronspire_filter_model #(
    .CS          (FILTER_CS),
    .C2          (FILTER_C2),
    .R1          (FILTER_R1),
    .C1          (FILTER_C1),
    .R3          (FILTER_R3),
    .C3          (FILTER_C3),
    .FORCE_RATIO (FILTER_FORCE_RATIO),
    .VDD         (VDD),
    .RSCALE      (FILTER_RSCALE),
    .CSCALE      (FILTER_CSCALE),
    .V_START     (FILTER_V_START),
    .STEP        (FILTER_STEP),
    .LEAKAGE     (FILTER_LEAKAGE),
    .PLUSARG     ({PLUSARG_PREFIX, "filter_"})
  ) filter (
    .i_in      (i_cs),
    .sample    (sample),
    .cal_force (cal_force),
    .level     (level),
    .vctrl     (vctrl),
    .v_cs      (v_cs),
    .v_c1      (v_c1)
  );

  ronspire_track_model #(
    .GM_C    (TRACK_GM_C),
    .STEP    (TRACK_STEP),
    .PLUSARG ({PLUSARG_PREFIX, "track_"})
  ) track (
    .vdd    (vdd),
    .en     (bias_en),
    .hold   (track_hold),
    .c1     (v_c1),
    .level  (level),
    .vtrack (vtrack),
    .high   (track_high),
    .low    (track_low)
  );

  ronspire_ring_model #(
    .FREQUENCY  (RING_FREQUENCY),
    .RATIO      (RING_RATIO),
    .KAPPA      (RING_KAPPA),
    .CURVATURE  (RING_CURVATURE),
    .V_MID      (RING_V_MID),
    .TRACK_GAIN (RING_TRACK_GAIN),
    .DRIFT      (RING_DRIFT),
    .PLUSARG    ({PLUSARG_PREFIX, "ring_"})
  ) ring (
    .vdd    (vdd),
    .vctrl  (vctrl),
    .vtrack (vtrack),
    .band   (band),
    .ck     (ck)
  );

  ronspire_divider_model #(
    .DELAY   (DIVIDER_DELAY),
    .PLUSARG ({PLUSARG_PREFIX, "divider_"})
  ) divider (
    .ck  (ck),
    .mod (mod),
    .div (div_clk)
  );

  ronspire_retimer_model #(
    .FIRE_DELAY   (RETIMER_FIRE_DELAY),
    .SAMPLE_DELAY (RETIMER_SAMPLE_DELAY),
    .PLUSARG      ({PLUSARG_PREFIX, "retimer_"})
  ) retimer (
    .ck     (ck),
    .div    (div_clk),
    .en     (bias_en),
    .fire   (fire),
    .sample (sample)
  );

endmodule
