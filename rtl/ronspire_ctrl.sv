module ronspire_ctrl (
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        rst_n,
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic [4:0]  mod,
  output logic [7:0]  dac_code,
  output logic [5:0]  band,
  output logic [7:0]  icp,
  output logic        pfd_en,
  output logic        force_up,
  output logic        force_dn,
  output logic        cal_force,
  output logic [5:0]  level,
  output logic        qnc_en,
  output logic        track_hold,
  input  logic        track_high,
  input  logic        track_low,
  output logic        lock,
  output logic        cal_fail
);

  logic        ref_reset_n, div_reset_n;

  logic        start, qnc_enable, spread_enable, manual, automatic_restart, restart, configuration_written;
  logic [28:0] ratio;
  logic [15:0] spread_depth, spread_half_period, trim_gain, trim_difference, flag_time;
  logic [5:0]  band_preset, search_band, search_level;
  logic [7:0]  pump_preset, trim_code;
  logic [3:0]  state_code;
  logic        search_start, search_done;
  logic        level_start, level_done, level_fail;
  logic        trim_start, trim_done, trim_fail;
  logic        loop_closed, lock_lost;
  logic        track_high_synchronised, track_low_synchronised, flag_expired, flag_restart, lost_restart;
  logic        setup_ready, setup_send, setup_busy;
  logic [85:0] setup_word;
  logic [28:0] centre_ratio;
  logic [20:0] trim_target;
  logic [15:0] count_target;

  logic [15:0] divider_count;
  logic [7:0]  window_misses;

  logic [85:0] div_setup;
  logic        div_run;
  logic        reference_high;
  logic        early, early_sampled, early_checked;
  logic        window_miss;
  logic [28:0] spread_ratio;
  logic [4:0]  integer_delayed;

  ronspire_reset_synchroniser ref_reset_sync (
    .clock          (ref_clk),
    .reset_n        (rst_n),
    .synchronised_n (ref_reset_n)
  );

  ronspire_reset_synchroniser div_reset_sync (
    .clock          (div_clk),
    .reset_n        (rst_n),
    .synchronised_n (div_reset_n)
  );

  // reference domain
  ronspire_registers registers (
    .clock                 (ref_clk),
    .reset_n               (ref_reset_n),
    .address               (reg_addr),
    .write_data            (reg_wdata),
    .write_enable          (reg_we),
    .read_data             (reg_rdata),
    .start                 (start),
    .qnc_enable            (qnc_enable),
    .spread_enable         (spread_enable),
    .manual                (manual),
    .automatic_restart     (automatic_restart),
    .ratio                 (ratio),
    .spread_depth          (spread_depth),
    .spread_half_period    (spread_half_period),
    .band_preset           (band_preset),
    .pump_preset           (pump_preset),
    .trim_gain             (trim_gain),
    .flag_time             (flag_time),
    .restart               (restart),
    .configuration_written (configuration_written),
    .lock                  (lock),
    .cal_fail              (cal_fail),
    .lock_lost             (lock_lost),
    .flag_restart          (flag_restart),
    .lost_restart          (lost_restart),
    .track_high            (track_high_synchronised),
    .track_low             (track_low_synchronised),
    .state                 (state_code),
    .band_result           (band),
    .pump_result           (icp),
    .trim_difference       (trim_difference),
    .level_result          (level)
  );

  ronspire_sequencer sequencer (
    .clock             (ref_clk),
    .reset_n           (ref_reset_n),
    .start             (start),
    .restart           (restart),
    .manual            (manual),
    .automatic_restart (automatic_restart),
    .flag_expired      (flag_expired),
    .lock_lost         (lock_lost),
    .setup_ready       (setup_ready),
    .band_preset       (band_preset),
    .pump_preset       (pump_preset),
    .search_start      (search_start),
    .search_done       (search_done),
    .search_band       (search_band),
    .level_start       (level_start),
    .level_done        (level_done),
    .level_fail        (level_fail),
    .search_level      (search_level),
    .trim_start        (trim_start),
    .trim_done         (trim_done),
    .trim_fail         (trim_fail),
    .trim_code         (trim_code),
    .state_code        (state_code),
    .band              (band),
    .level             (level),
    .icp               (icp),
    .cal_force         (cal_force),
    .loop_closed       (loop_closed),
    .track_hold        (track_hold),
    .flag_restart      (flag_restart),
    .lost_restart      (lost_restart),
    .cal_fail          (cal_fail)
  );

  // both searches and the trim aim at the spread's centre, or at N with spread off
  assign count_target = ronspire_calibration::count_target(centre_ratio);

  ronspire_band_search band_search (
    .clock         (ref_clk),
    .reset_n       (ref_reset_n),
    .start         (search_start),
    .target        (count_target),
    .divider_count (divider_count),
    .band          (search_band),
    .done          (search_done)
  );

  ronspire_level_search level_search (
    .clock         (ref_clk),
    .reset_n       (ref_reset_n),
    .start         (level_start),
    .target        (count_target),
    .divider_count (divider_count),
    .level         (search_level),
    .done          (level_done),
    .fail          (level_fail)
  );

  ronspire_trim trim (
    .clock         (ref_clk),
    .reset_n       (ref_reset_n),
    .start         (trim_start),
    .target        (trim_target),
    .pump_preset   (pump_preset),
    .divider_count (divider_count),
    .force_up      (force_up),
    .force_dn      (force_dn),
    .pump_code     (trim_code),
    .difference    (trim_difference),
    .done          (trim_done),
    .fail          (trim_fail)
  );

  ronspire_lock_detect lock_detect (
    .clock         (ref_clk),
    .reset_n       (ref_reset_n),
    .enable        (loop_closed),
    .divider_count (divider_count),
    .window_misses (window_misses),
    .lock          (lock),
    .lost          (lock_lost)
  );

  ronspire_setup setup (
    .clock              (ref_clk),
    .reset_n            (ref_reset_n),
    .written            (configuration_written),
    .qnc_enable         (qnc_enable),
    .spread_enable      (spread_enable),
    .ratio              (ratio),
    .spread_depth       (spread_depth),
    .spread_half_period (spread_half_period),
    .trim_gain          (trim_gain),
    .handshake_busy     (setup_busy),
    .ready              (setup_ready),
    .centre             (centre_ratio),
    .trim_target        (trim_target),
    .send               (setup_send),
    .word               (setup_word)
  );

  assign pfd_en = loop_closed;
  assign qnc_en = loop_closed;

  ronspire_flag_timer flag_timer (
    .clock   (ref_clk),
    .reset_n (ref_reset_n),
    .enable  (loop_closed),
    .flag    (track_high_synchronised || track_low_synchronised),
    .limit   (flag_time),
    .expired (flag_expired)
  );

  // crossings
  ronspire_synchroniser track_high_sync (
    .clock        (ref_clk),
    .reset_n      (ref_reset_n),
    .data         (track_high),
    .synchronised (track_high_synchronised)
  );

  ronspire_synchroniser track_low_sync (
    .clock        (ref_clk),
    .reset_n      (ref_reset_n),
    .data         (track_low),
    .synchronised (track_low_synchronised)
  );

  ronspire_handshake #(.Width(86)) setup_handshake (
    .source_clock        (ref_clk),
    .source_reset_n      (ref_reset_n),
    .send                (setup_send),
    .source_data         (setup_word),
    .busy                (setup_busy),
    .destination_clock   (div_clk),
    .destination_reset_n (div_reset_n),
    .destination_data    (div_setup)
  );

  ronspire_synchroniser run_sync (
    .clock        (div_clk),
    .reset_n      (div_reset_n),
    .data         (loop_closed),
    .synchronised (div_run)
  );

  ronspire_count_crossing #(.Width(16)) divider_edges (
    .source_clock        (div_clk),
    .source_reset_n      (div_reset_n),
    .increment           (1'b1),
    .destination_clock   (ref_clk),
    .destination_reset_n (ref_reset_n),
    .count               (divider_count)
  );

  // the first stage samples the reference level at each divider edge: in lock every edge falls
  // 0 to 4 periods after the reference edge, inside the reference's high half. Edges whose p is
  // below -1.5 may fall next to the reference edge and are not judged, so no sample is marginal.
  ronspire_synchroniser reference_level_sync (
    .clock        (div_clk),
    .reset_n      (div_reset_n),
    .data         (ref_clk),
    .synchronised (reference_high)
  );

  always_ff @(posedge div_clk or negedge div_reset_n) begin
    if (!div_reset_n) begin
      early_sampled <= 1'b0;
      early_checked <= 1'b0;
    end else begin
      early_sampled <= early;
      early_checked <= early_sampled;
    end
  end

  assign window_miss = !reference_high && !early_checked;

  ronspire_count_crossing #(.Width(8)) window_miss_count (
    .source_clock        (div_clk),
    .source_reset_n      (div_reset_n),
    .increment           (window_miss),
    .destination_clock   (ref_clk),
    .destination_reset_n (ref_reset_n),
    .count               (window_misses)
  );

  // divider domain
  ronspire_spread spread (
    .clock          (div_clk),
    .reset_n        (div_reset_n),
    .enable         (div_run && div_setup[84]),
    .ratio          (div_setup[83:55]),
    .step_quotient  (div_setup[54:32]),
    .step_remainder (div_setup[31:16]),
    .half_period    (div_setup[15:0]),
    .spread_ratio   (spread_ratio)
  );

  always_ff @(posedge div_clk or negedge div_reset_n) begin
    if (!div_reset_n)
      integer_delayed <= '0;
    else
      integer_delayed <= spread_ratio[28:24];
  end

  ronspire_modulator modulator (
    .clock        (div_clk),
    .reset_n      (div_reset_n),
    .run          (div_run),
    .qnc_enable   (div_setup[85]),
    .fraction     (spread_ratio[23:0]),
    .integer_part (integer_delayed),
    .modulus      (mod),
    .dac_code     (dac_code),
    .early        (early)
  );

endmodule
