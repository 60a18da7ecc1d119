module model_smoke;
  import bench_checks::*;
  timeunit 1ps;
  timeprecision 1fs;

  localparam real Picosecond = 1.0e-12;
  localparam real Microsecond = 1.0e6;
  localparam real Target = 1.1e9;
  localparam real Icp = 47.0e-6;
  localparam real R1 = 4.0e3;
  localparam logic [5:0] ForceLevel = 6'd32;
  localparam real VForce = 0.35;
  localparam real Cs = 3.0e-12;
  localparam real Leakage = 300.0e-9;
  localparam real TrackGmC = 1.0e5;

  logic       ref_clk;
  logic [4:0] mod = 5'd11;
  logic [7:0] dac_code = 8'd128;
  logic [5:0] band;
  logic [7:0] icp = 8'd47;
  logic       pfd_en;
  logic       force_up;
  logic       force_dn;
  logic       cal_force;
  logic       qnc_en;
  logic       bias_en;
  logic       div_clk;
  logic       ck;
  /* verilator lint_off UNUSEDSIGNAL */
  logic       up;
  logic       dn;
  logic       fire;
  logic       sample;
  real        vctrl;
  real        v_cs;
  real        v_c1;
  real        vtrack;
  logic       track_high;
  logic       track_low;

  logic unit_up;
  logic unit_dn;
  real  unit_iref = 10.0e-6;
  real  unit_master;
  real  lagged_master;
  real  lagged_current;
  real  unit_current;
  real  no_current = 0.0;
  real  leaky_vctrl;
  real  leaky_v_cs;
  real  unit_vctrl;
  real  unit_v_cs;
  real  unit_v_c1;
  real  leaky_v_c1;
  real  track_vtrack;
  /* verilator lint_on UNUSEDSIGNAL */

  // the bench's waits are computed delays
  /* verilator lint_off ZERODLY */

  ronspire_loop_model loop (
    .ref_clk    (ref_clk),
    .mod        (mod),
    .dac_code   (dac_code),
    .band       (band),
    .icp        (icp),
    .pfd_en     (pfd_en),
    .force_up   (force_up),
    .force_dn   (force_dn),
    .cal_force  (cal_force),
    .level      (ForceLevel),
    .qnc_en     (qnc_en),
    .bias_en    (bias_en),
    .track_hold (1'b1),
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

  ronspire_pump_model unit_pump (
    .up       (unit_up),
    .dn       (unit_dn),
    .icp      (8'd47),
    .iref     (unit_iref),
    .i_master (unit_master),
    .i_out    (unit_current)
  );

  ronspire_pump_model #(.TIME_CONSTANT(10.0e-6)) lagged_pump (
    .up       (1'b0),
    .dn       (1'b0),
    .icp      (8'd47),
    .iref     (unit_iref),
    .i_master (lagged_master),
    .i_out    (lagged_current)
  );

  ronspire_filter_model unit_filter (
    .i_in      (unit_current),
    .sample    (1'b0),
    .cal_force (1'b0),
    .level     (ForceLevel),
    .vctrl     (unit_vctrl),
    .v_cs      (unit_v_cs),
    .v_c1      (unit_v_c1)
  );

  ronspire_filter_model #(.LEAKAGE(Leakage)) leaky_filter (
    .i_in      (no_current),
    .sample    (1'b0),
    .cal_force (1'b0),
    .level     (ForceLevel),
    .vctrl     (leaky_vctrl),
    .v_cs      (leaky_v_cs),
    .v_c1      (leaky_v_c1)
  );

  real  track_vdd = 0.7;
  real  track_c1 = 0.35;
  logic track_en = 1'b1;
  logic track_hold = 1'b1;
  logic track_flag_high, track_flag_low;

  ronspire_track_model #(.GM_C(TrackGmC)) unit_track (
    .vdd    (track_vdd),
    .en     (track_en),
    .hold   (track_hold),
    .c1     (track_c1),
    .level  (ForceLevel),
    .vtrack (track_vtrack),
    .high   (track_flag_high),
    .low    (track_flag_low)
  );

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // read $realtime alone: Verilator truncates it to whole picoseconds inside a product
  function automatic real now();
    real picoseconds;
    picoseconds = $realtime;
    return picoseconds * Picosecond;
  endfunction

  function automatic int nearest_band(input real frequency);
    int best = 0;
    for (int code = 1; code < 64; code++)
      if (magnitude(loop.ring.band_frequency(code, loop.ring.v_mid) - frequency)
          < magnitude(loop.ring.band_frequency(best, loop.ring.v_mid) - frequency))
        best = code;
    return best;
  endfunction

  real last_ck;
  real ck_period;

  initial begin
    last_ck = 0.0;
    ck_period = 0.0;
    forever begin
      @(posedge ck);
      ck_period = now() - last_ck;
      last_ck = now();
    end
  end

  initial begin
    ref_clk = 1'b0;
    forever #(5.0e-9 / Picosecond) ref_clk = !ref_clk;
  end

  // divider edge against reference edge, in oscillator periods
  task automatic check_phase(input int cycles);
    real t_ref, offset, lowest, highest;
    int outside;
    lowest = 1.0e9;
    highest = -1.0e9;
    outside = 0;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(posedge ref_clk);
      t_ref = now();
      @(posedge div_clk);
      offset = (now() - t_ref) / ck_period;
      if (offset < lowest) lowest = offset;
      if (offset > highest) highest = offset;
      if (offset < 1.5 || offset > 2.5) outside++;
    end
    check(outside == 0, $sformatf("divider edge %.4f to %.4f periods after the reference edge over %0d cycles",
                                  lowest, highest, cycles));
  endtask

  task automatic check_frequency(input real window);
    real t_end, t_first, t_last, mean;
    int edges;
    t_end = now() + window;
    @(posedge ck);
    t_first = now();
    t_last = t_first;
    edges = 0;
    while (now() < t_end) begin
      @(posedge ck);
      t_last = now();
      edges++;
    end
    mean = edges / (t_last - t_first);
    check(magnitude(mean / Target - 1.0) < 1.0e-3,
          $sformatf("mean frequency %.6f GHz over %.2f us (%.4f%%)", mean * 1.0e-9,
                    (t_last - t_first) * Microsecond, (mean / Target - 1.0) * 100.0));
  endtask

  task automatic check_forced(input bit pump_up, input real settle);
    real expected;
    string direction;
    direction = pump_up ? "up" : "down";
    force_up = pump_up;
    force_dn = !pump_up;
    #(settle / Picosecond);
    expected = VForce + (pump_up ? Icp : -Icp) * R1 / 8.0;
    check(magnitude(vctrl - expected) < 1.0e-3,
          $sformatf("forced %s: vctrl %.5f V against %.5f V after %.1f us", direction,
                    vctrl, expected, settle * Microsecond));
    check(magnitude(v_c1 - expected) < 1.0e-3,
          $sformatf("forced %s: C1 %.5f V against %.5f V after %.1f us", direction, v_c1, expected,
                    settle * Microsecond));
  endtask

  // pulses into an isolated Cs, off the filter's step grid and off the picosecond grid
  task automatic check_pulses();
    real start, expected;
    unit_up = 1'b0;
    unit_dn = 1'b0;
    #(1.0134567e-9 / Picosecond);
    start = unit_v_cs;
    unit_up = 1'b1;
    #(2.0e-9 / Picosecond);
    unit_up = 1'b0;
    #(0.1e-9 / Picosecond);
    expected = Icp * 2.0e-9 / Cs;
    check(magnitude((unit_v_cs - start) / expected - 1.0) < 0.01,
          $sformatf("Cs rises %.4f mV for a 2 ns UP pulse at 47 uA, %.4f mV expected",
                    (unit_v_cs - start) * 1.0e3, expected * 1.0e3));

    // a width off the picosecond grid catches time read in whole picoseconds
    start = unit_v_cs;
    unit_dn = 1'b1;
    #(1.0005e-9 / Picosecond);
    unit_dn = 1'b0;
    #(0.1e-9 / Picosecond);
    expected = -Icp * 1.0005e-9 / Cs;
    check(magnitude((unit_v_cs - start) / expected - 1.0) < 1.0e-5,
          $sformatf("Cs falls %.5f mV for a 1.0005 ns DN pulse at 47 uA, %.5f mV expected",
                    (start - unit_v_cs) * 1.0e3, -expected * 1.0e3));
  endtask

  // leakage into an isolated Cs with no other current
  task automatic check_leakage();
    real start, expected;
    start = leaky_v_cs;
    #(10.0e-9 / Picosecond);
    expected = Leakage * 10.0e-9 / Cs;
    check(magnitude((leaky_v_cs - start) / expected - 1.0) < 0.01,
          $sformatf("Cs rises %.4f mV in 10 ns of 300 nA leakage, %.4f mV expected",
                    (leaky_v_cs - start) * 1.0e3, expected * 1.0e3));
  endtask

  // the filtered master reaches 1 - 1/e of its code's current one time constant after it starts
  task automatic check_lag();
    #(10.0e-6 / Picosecond + 1.0);
    check(magnitude(lagged_master / (Icp * (1.0 - $exp(-1.0))) - 1.0) < 1.0e-3,
          $sformatf("filtered master %.4f uA after one time constant, %.4f uA expected",
                    lagged_master * 1.0e6, Icp * (1.0 - $exp(-1.0)) * 1.0e6));
    #(40.0e-6 / Picosecond);
    check(magnitude(lagged_master / (Icp * (1.0 - $exp(-5.0))) - 1.0) < 1.0e-3,
          $sformatf("filtered master %.4f uA after five time constants, %.4f uA expected",
                    lagged_master * 1.0e6, Icp * (1.0 - $exp(-5.0)) * 1.0e6));
  endtask

  initial check_lag();

  // the track integrates C1 against the level at gm / C, holds to vdd / 2 and flags 12/64 and 52/64 of vdd
  task automatic check_track();
    real start, expected;
    #(20.0e-9 / Picosecond);
    check(track_vtrack == 0.35 && !track_flag_high && !track_flag_low,
          $sformatf("track held at %.4f V, flags %b%b", track_vtrack, track_flag_high, track_flag_low));
    track_c1 = 0.35 + 0.01;
    track_hold = 1'b0;
    start = track_vtrack;
    #(10.0e-6 / Picosecond);
    expected = TrackGmC * 0.01 * 10.0e-6;
    check(magnitude((track_vtrack - start) / expected - 1.0) < 0.01,
          $sformatf("vtrack rises %.4f mV in 10 us with C1 10 mV above the level, %.4f mV expected",
                    (track_vtrack - start) * 1.0e3, expected * 1.0e3));
    track_c1 = 0.35 + 0.1;
    #(30.0e-6 / Picosecond);
    check(track_flag_high && !track_flag_low && track_vtrack > 0.7 * 52.0 / 64.0,
          $sformatf("high flag at %.4f V", track_vtrack));
    track_c1 = 0.35 - 0.2;
    #(30.0e-6 / Picosecond);
    check(track_flag_low && !track_flag_high && track_vtrack < 0.7 * 12.0 / 64.0,
          $sformatf("low flag at %.4f V", track_vtrack));
    start = track_vtrack;
    track_en = 1'b0;
    #(1.0e-6 / Picosecond);
    check(!track_flag_low && !track_flag_high && track_vtrack == start,
          $sformatf("powered down: flags %b%b, vtrack %.4f V kept", track_flag_high, track_flag_low, track_vtrack));
    track_en = 1'b1;
    track_hold = 1'b1;
    #(20.0e-9 / Picosecond);
    check(track_vtrack == 0.35 && !track_flag_low, "hold brings vtrack back to vdd / 2 and clears the flag");
  endtask

  initial check_track();

  initial begin
    band = 6'(nearest_band(Target));
    pfd_en = 1'b1;
    force_up = 1'b0;
    force_dn = 1'b0;
    cal_force = 1'b0;
    qnc_en = 1'b1;
    bias_en = 1'b1;
    $display("band %0d, %.4f GHz at %.3f V", band, loop.ring.band_frequency(int'(band), loop.ring.v_mid) * 1.0e-9,
             loop.ring.v_mid);

    check_pulses();
    check_leakage();

    // the pump's current reaches its code through a 10.8 us pole from the start; six of them leave 0.25%
    #(65.0e-6 / Picosecond - $realtime);
    fork
      check_phase(100);
      check_frequency(1.0e-6);
    join
    $display("locked: vctrl %.4f V, Cs %.4f V", vctrl, v_cs);

    // trim runs with cancellation off, or the DAC would take back 2 of every 11 periods of forced charge
    pfd_en = 1'b0;
    qnc_en = 1'b0;
    cal_force = 1'b1;
    check_forced(1'b1, 7.5e-6);
    check_forced(1'b0, 7.5e-6);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "model smoke bench failed");
    $finish;
  end

endmodule
