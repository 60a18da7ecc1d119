module loop_harness #(
  parameter int  RatioInteger  = 11,
  parameter int  RatioFraction = 'h400000,
  parameter bit  Spread        = 1'b0,
  parameter bit  Manual        = 1'b0,
  parameter int  BandPreset    = 32,
  parameter real RingFrequency = 1.6558e9,
  parameter real RingRatio     = 0.981578,
  parameter real RingKappa     = 0.8856,
  parameter real RingCurvature = 0.0,
  parameter real RingVMid      = 0.31,
  parameter real FilterRscale  = 1.0,
  parameter real PumpScale     = 1.0,
  parameter real DacGainError  = 0.0,
  parameter real FilterLeakage = 0.0,
  parameter real SpreadDepth   = 328.0 / 65536.0,
  parameter real RingTrackGain = 1.8,
  parameter real TrackGmC      = 300.0,
  parameter bit  RestartOff    = 1'b0,
  parameter int  FlagTime      = 0,
  parameter real DriftFactor   = 1.0,
  parameter real DriftTime     = 20.0e-6,
  parameter bit  Snapshot      = 1'b0
) (
  input logic ref_clk,
  input logic rst_n
);
  timeunit 1ps;
  timeprecision 1fs;

  localparam real Picosecond = 1.0e-12;

  logic [4:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0] reg_rdata;
  logic [4:0]  mod;
  logic [7:0]  dac_code;
  logic [5:0]  band, level;
  logic [7:0]  icp;
  logic        pfd_en, force_up, force_dn, cal_force, qnc_en, track_hold, lock, cal_fail;
  logic        div_clk, ck, up, dn, fire, sample;
  real         vctrl, v_cs, v_c1, vtrack;
  logic        track_high, track_low;
  /* verilator lint_on UNUSEDSIGNAL */

  // A snapshot run starts in lock at a state that plusargs give: band and pump code through the registers,
  // manual mode closing the loop at them. Manual mode holds the idle level, so the level lines into the model
  // carry the state's level, which the level search would have left there.
  /* verilator lint_off UNUSEDSIGNAL */
  int         snapshot_band = 0, snapshot_code = 0, snapshot_level = 0;
  /* verilator lint_on UNUSEDSIGNAL */
  real        snapshot_vctrl = 0.0, snapshot_vtrack = 0.0;
  logic [5:0] model_level;

  initial if (Snapshot) begin
    if (!$value$plusargs("snapshot_band=%d", snapshot_band) || !$value$plusargs("snapshot_code=%d", snapshot_code)
        || !$value$plusargs("snapshot_level=%d", snapshot_level)
        || !$value$plusargs("snapshot_vctrl=%f", snapshot_vctrl)
        || !$value$plusargs("snapshot_vtrack=%f", snapshot_vtrack))
      $fatal(1, "snapshot run: +snapshot_band, _code, _level, _vctrl and _vtrack are all needed");
  end

  assign model_level = Snapshot ? 6'(snapshot_level) : level;

  ronspire_ctrl ctrl (
    .ref_clk    (ref_clk),
    .div_clk    (div_clk),
    .rst_n      (rst_n),
    .reg_addr   (reg_addr),
    .reg_wdata  (reg_wdata),
    .reg_we     (reg_we),
    .reg_rdata  (reg_rdata),
    .mod        (mod),
    .dac_code   (dac_code),
    .band       (band),
    .icp        (icp),
    .pfd_en     (pfd_en),
    .force_up   (force_up),
    .force_dn   (force_dn),
    .cal_force  (cal_force),
    .level      (level),
    .qnc_en     (qnc_en),
    .track_hold (track_hold),
    .track_high (track_high),
    .track_low  (track_low),
    .lock       (lock),
    .cal_fail   (cal_fail)
  );

  ronspire_loop_model #(
    .RING_FREQUENCY  (RingFrequency),
    .RING_RATIO      (RingRatio),
    .RING_KAPPA      (RingKappa),
    .RING_CURVATURE  (RingCurvature),
    .RING_V_MID      (RingVMid),
    .RING_TRACK_GAIN (RingTrackGain),
    .FILTER_RSCALE   (FilterRscale),
    .FILTER_LEAKAGE  (FilterLeakage),
    .PUMP_SCALE      (PumpScale),
    .DAC_GAIN_ERROR  (DacGainError),
    .TRACK_GM_C      (TrackGmC)
  ) model (
    .ref_clk    (ref_clk),
    .mod        (mod),
    .dac_code   (dac_code),
    .band       (band),
    .icp        (icp),
    .pfd_en     (pfd_en),
    .force_up   (force_up),
    .force_dn   (force_dn),
    .cal_force  (cal_force),
    .level      (model_level),
    .qnc_en     (qnc_en),
    .bias_en    (1'b1),
    .track_hold (track_hold),
    .div_clk    (div_clk),
    .ck         (ck),
    .up         (up),
    .dn         (dn),
    .fire       (fire),
    .sample     (sample),
    .vctrl      (vctrl),
    .v_cs       (v_cs),
    .v_c1       (v_c1),
    .vtrack     (vtrack),
    .track_high (track_high),
    .track_low  (track_low)
  );

  // a temperature drift from the close: the ring's frequency moves by DriftFactor over DriftTime, then stays
  initial if (DriftFactor != 1.0) begin
    @(negedge track_hold);
    model.ring.drift = $ln(DriftFactor) / DriftTime;
    #(DriftTime / Picosecond);
    model.ring.drift = 0.0;
  end

  // at the close the filter's nodes, vtrack and the pump's filtered gates take the locked state; one
  // picosecond later, so that the track's step at the close cannot set vtrack back to vdd / 2
  initial if (Snapshot) begin
    @(negedge track_hold);
    #1;
    model.filter.v_sample = snapshot_vctrl;
    model.filter.v_c2 = snapshot_vctrl;
    model.filter.v_c1 = snapshot_vctrl;
    model.filter.v_c3 = snapshot_vctrl;
    model.track.vtrack = snapshot_vtrack;
    model.pump.filtered = model.pump.target;
  end

  // register writes from the reference clock's falling edge
  task automatic write(input logic [4:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  initial begin
    @(posedge rst_n);
    repeat (4) @(posedge ref_clk);
    write(5'd1, 16'(RatioInteger));
    write(5'd2, 16'(RatioFraction >> 16));
    write(5'd3, 16'(RatioFraction & 'hffff));
    write(5'd6, 16'(Snapshot ? snapshot_band : BandPreset));
    if (Snapshot) write(5'd7, 16'(snapshot_code));
    if (FlagTime > 0) write(5'd14, 16'(FlagTime));
    write(5'd0, {11'd0, RestartOff, Manual, Spread, 1'b1, 1'b1});
  end

  function automatic real target();
    return (real'(RatioInteger) + real'(RatioFraction | 1) / 16777216.0) * 100.0e6;
  endfunction

  // lock events
  real lock_time = -1.0;
  int  lock_falls = 0;

  // read $realtime into a variable before scaling it: Verilator truncates $realtime times a real
  // to whole picoseconds
  always @(posedge lock) begin
    real now;
    now = $realtime;
    if (lock_time < 0.0) lock_time = now * Picosecond;
  end
  always @(negedge lock) lock_falls++;

  // automatic restarts, the first lock after the last one, and the code in use and chosen at each trim
  /* verilator lint_off UNUSEDSIGNAL */
  real  restart_time = -1.0, relock_time = -1.0;
  int   restarts = 0, trims = 0;
  logic [7:0] code_at_trim [2], trimmed_code [2];
  /* verilator lint_on UNUSEDSIGNAL */

  always @(posedge ctrl.flag_restart or posedge ctrl.lost_restart) begin
    real now;
    now = $realtime;
    restart_time = now * Picosecond;
    relock_time = -1.0;
    restarts++;
  end
  always @(posedge lock) begin
    real now;
    now = $realtime;
    if (restart_time >= 0.0 && relock_time < 0.0) relock_time = now * Picosecond;
  end
  always @(posedge ctrl.trim_start) if (trims < 2) code_at_trim[trims] = icp;
  always @(posedge ctrl.trim_done) begin
    if (trims < 2) trimmed_code[trims] = ctrl.trim_code;
    trims++;
  end

  // vtrack's largest distance from vdd / 2 while the loop is open, once the hold has stood two cycles; the
  // last close and release; the last rise of either flag and the flag timer's expiries
  /* verilator lint_off UNUSEDSIGNAL */
  real open_track_offset = 0.0, close_time = -1.0, release_time = -1.0, flag_time = -1.0;
  int  held_cycles = 0, expiries = 0;
  /* verilator lint_on UNUSEDSIGNAL */

  always @(posedge ref_clk) begin
    real offset;
    held_cycles = track_hold ? held_cycles + 1 : 0;
    offset = vtrack - 0.5 * model.vdd;
    if (offset < 0.0) offset = -offset;
    if (cal_force && held_cycles > 2 && offset > open_track_offset) open_track_offset = offset;
  end
  always @(posedge pfd_en) begin
    real now;
    now = $realtime;
    close_time = now * Picosecond;
  end
  always @(negedge track_hold) begin
    real now;
    now = $realtime;
    release_time = now * Picosecond;
  end
  always @(posedge track_high or posedge track_low) begin
    real now;
    now = $realtime;
    flag_time = now * Picosecond;
  end
  always @(posedge ctrl.flag_expired) expiries++;

  // net pump pulse of each cycle against the code that the DAC fires after it
  real last_edge = 0.0, period = 0.0, up_rise = 0.0, up_width = 0.0, dn_rise = 0.0, dn_width = 0.0;
  int  code_cycles = 0, code_misses = 0;
  real code_worst = 0.0;

  always @(posedge ck) begin
    real now;
    now = $realtime;
    period = (now - last_edge) * Picosecond;
    last_edge = now;
  end
  always @(posedge up) up_rise = $realtime;
  always @(negedge up) begin
    real now;
    now = $realtime;
    up_width = (now - up_rise) * Picosecond;
  end
  always @(posedge dn) dn_rise = $realtime;
  always @(negedge dn) begin
    real now;
    now = $realtime;
    dn_width = (now - dn_rise) * Picosecond;
  end

  always @(posedge fire) begin
    real pulse_code, deviation;
    if (lock) begin
      pulse_code = 64.0 * (up_width - dn_width) / period;
      deviation = real'(model.dac.held) - pulse_code;
      if (deviation < 0.0) deviation = -deviation;
      code_cycles++;
      if (deviation > 1.5) code_misses++;
      if (deviation > code_worst) code_worst = deviation;
    end
  end

  // oscillator frequency over windows of 100 reference cycles, from 5 us after lock; the spread
  // period is the mean spacing of the falling crossings of the triangle's middle
  real window_first = 0.0, window_last = 0.0;
  int  window_edges = 0, windows = 0;
  real lowest = 1.0e12, highest = 0.0, largest_step = 0.0, previous = 0.0, previous_centre = 0.0;
  real first_crossing = 0.0, last_crossing = 0.0;
  int  crossings = 0;

  always @(posedge ck) begin
    if (window_edges == 0) window_first = $realtime;
    window_last = $realtime;
    window_edges++;
  end

  initial forever begin
    real frequency, step, now, centre, middle, crossing;
    repeat (100) @(posedge ref_clk);
    now = $realtime;
    if (window_edges > 1) begin
      frequency = real'(window_edges - 1) / ((window_last - window_first) * Picosecond);
      centre = 0.5 * (window_first + window_last) * Picosecond;
      middle = target() * (1.0 - 0.5 * SpreadDepth);
      if (lock_time > 0.0 && now * Picosecond > lock_time + 5.0e-6) begin
        if (frequency < lowest) lowest = frequency;
        if (frequency > highest) highest = frequency;
        if (windows > 0) begin
          step = frequency - previous;
          if (step < 0.0) step = -step;
          if (step > largest_step) largest_step = step;
          if (previous > middle && frequency <= middle) begin
            crossing = previous_centre + (centre - previous_centre) * (previous - middle) / (previous - frequency);
            if (crossings == 0) first_crossing = crossing;
            last_crossing = crossing;
            crossings++;
          end
        end
        windows++;
      end
      previous = frequency;
      previous_centre = centre;
    end
    window_edges = 0;
  end

  function automatic real spread_rate();
    return crossings > 1 ? real'(crossings - 1) / (last_crossing - first_crossing) : 0.0;
  endfunction

endmodule
