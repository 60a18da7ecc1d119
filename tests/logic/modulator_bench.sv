module modulator_bench;
  import bench_checks::*;

  localparam real Scale = 16777216.0;
  localparam int Cycles = 65536;

  logic        div_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        qnc_en = 1'b1;
  logic [4:0]  n_int = 5'd11;
  logic [23:0] n_frac = 24'd0;
  logic [4:0]  modulus;
  logic [7:0]  dac_code;
  logic        early;

  logic               unit_clock = 1'b0;
  logic               unit_reset_n = 1'b0;
  logic               unit_enable = 1'b1;
  logic signed [26:0] unit_phase = '0;
  logic [7:0]         unit_code;

  int lowest_offset = 0;
  int highest_offset = 0;

  ronspire_modulator dut (
    .clock        (div_clk),
    .reset_n      (rst_n),
    .run          (1'b1),
    .qnc_enable   (qnc_en),
    .fraction     (n_frac),
    .integer_part (n_int),
    .modulus      (modulus),
    .dac_code     (dac_code),
    .early        (early)
  );

  ronspire_requantiser unit (
    .clock   (unit_clock),
    .reset_n (unit_reset_n),
    .enable  (unit_enable),
    .phase   (unit_phase),
    .code    (unit_code)
  );

  // reference requantiser in real arithmetic, exact for 18 fractional bits
  class Requantiser;
    real error = 0.0;
    int  clipped = 0;
    int  excess = 0;
    function int next(real phase);
      real target;
      int  rounded;
      target  = 64.0 * (phase + 2.0) + error;
      rounded = $rtoi($floor(target + 0.5));
      error   = target - rounded;
      if (rounded > 255) begin
        clipped++;
        excess += rounded - 255;
        return 255;
      end
      if (rounded < 0) begin
        clipped++;
        excess -= rounded;
        return 0;
      end
      return rounded;
    endfunction
  endclass

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic clock_edge();
    #5 div_clk = 1'b1;
    #5 div_clk = 1'b0;
  endtask

  task automatic unit_edge();
    #5 unit_clock = 1'b1;
    #5 unit_clock = 1'b0;
  endtask

  task automatic start(input real ratio);
    n_int  = 5'($rtoi($floor(ratio)));
    n_frac = 24'($rtoi($floor((ratio - $floor(ratio)) * Scale + 0.5)));
    qnc_en = 1'b1;
    #3 rst_n = 1'b0;
    #3 rst_n = 1'b1;
  endtask

  // modulus minus N with 24 fractional bits, the fraction made odd as the modulator does
  function automatic longint phase_step();
    return (longint'(modulus) - longint'(n_int)) * 64'sd16777216 - longint'(n_frac) - 64'(!n_frac[0]);
  endfunction

  // mean, range, phase bound, code and shaping at one ratio
  task automatic run_ratio(input real ratio);
    longint      sum, worst;
    real         phase, shaped, worst_shaped, exact, mean_error;
    int          code, code_misses, range_misses, lowest, highest, early_misses, early_edges;
    Requantiser  model = new();

    start(ratio);

    sum = 0;
    worst = 0;
    shaped = 0.0;
    worst_shaped = 0.0;
    code_misses = 0;
    range_misses = 0;
    early_misses = 0;
    early_edges = 0;
    lowest = 31;
    highest = 0;
    for (int cycle = 0; cycle < Cycles; cycle++) begin
      clock_edge();

      // p for the next edge includes the modulus just put out
      sum += phase_step();
      phase = real'(sum) / Scale;
      if (sum > worst) worst = sum;
      if (-sum > worst) worst = -sum;
      if (int'(modulus) < int'(n_int) - 3 || int'(modulus) > int'(n_int) + 4) range_misses++;
      if (early != (phase < -1.5)) early_misses++;
      if (early) early_edges++;
      if (int'(modulus) < lowest) lowest = int'(modulus);
      if (int'(modulus) > highest) highest = int'(modulus);

      code = model.next(phase);
      if (int'(dac_code) != code) begin
        if (code_misses < 4) $display("  cycle %0d p %f code %0d expected %0d", cycle, phase, dac_code, code);
        code_misses++;
      end
      shaped += real'(dac_code) - 64.0 * (phase + 2.0);
      if (magnitude(shaped) > worst_shaped) worst_shaped = magnitude(shaped);
    end

    if (lowest - int'(n_int) < lowest_offset) lowest_offset = lowest - int'(n_int);
    if (highest - int'(n_int) > highest_offset) highest_offset = highest - int'(n_int);

    // the mean misses N by p / 65536, which is below one step of 1/65536 at these five ratios
    exact = real'(n_int) + real'(n_frac) / Scale;
    mean_error = real'(sum) / Scale / Cycles;
    $display("N %.4f: word %.9f, mean error %.3g (%.3f of 1/65536), moduli %0d to %0d, worst |p| %.6f, worst shaped sum %.4f LSB, %0d clipped",
             ratio, exact, mean_error, mean_error * Cycles, lowest, highest, real'(worst) / Scale, worst_shaped, model.clipped);
    check(magnitude(mean_error) < 1.0 / Cycles && magnitude(exact - ratio) <= 0.5 / Scale,
          $sformatf("N %.4f mean modulus equals N within 1/65536", ratio));
    check(range_misses == 0, $sformatf("N %.4f moduli within n_int - 3 to n_int + 4 (%0d misses)", ratio, range_misses));
    check(worst < 64'sd2 * 64'sd16777216, $sformatf("N %.4f p within -2 to +2", ratio));
    check(code_misses == 0, $sformatf("N %.4f code equals requantised p (%0d misses)", ratio, code_misses));
    check(early_misses == 0 && early_edges > 0,
          $sformatf("N %.4f early marks exactly the edges with p below -1.5 (%0d marked, %0d misses)", ratio, early_edges, early_misses));
    // a clipped step is not fed back, so the running sum may also carry what clipping cut off
    check(worst_shaped <= 0.5 + real'(model.excess),
          $sformatf("N %.4f running sum of code - 64 (p + 2) within half an LSB and the %0d LSB clipped", ratio, model.excess));
  endtask

  // the code after edge k belongs to edge k + 1, not to edge k
  task automatic run_timing(input real ratio, input int cycles);
    longint     sum;
    int         next_misses, current_misses;
    Requantiser next_model = new();
    Requantiser current_model = new();

    start(ratio);

    sum = 0;
    next_misses = 0;
    current_misses = 0;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      clock_edge();
      if (int'(dac_code) != current_model.next(real'(sum) / Scale)) current_misses++;
      sum += phase_step();
      if (int'(dac_code) != next_model.next(real'(sum) / Scale)) next_misses++;
    end
    $display("timing at N %.4f: %0d of %0d codes miss p of edge k + 1, %0d miss p of edge k",
             ratio, next_misses, cycles, current_misses);
    check(next_misses == 0, "code after edge k equals requantised p of edge k + 1");
    check(current_misses > cycles / 2, "code after edge k differs from requantised p of edge k");
  endtask

  // cancellation disabled and enabled again in mid-run
  task automatic run_disable(input real ratio);
    longint     sum;
    int         held_misses, resumed_misses, code;
    Requantiser model = new();

    start(ratio);

    sum = 0;
    held_misses = 0;
    resumed_misses = 0;
    for (int cycle = 0; cycle < 300; cycle++) begin
      qnc_en = !(cycle >= 100 && cycle < 200);
      clock_edge();
      sum += phase_step();
      if (!qnc_en) begin
        model = new();
        if (dac_code != 8'd128) held_misses++;
      end else begin
        code = model.next(real'(sum) / Scale);
        if (cycle >= 200 && int'(dac_code) != code) resumed_misses++;
      end
    end
    check(held_misses == 0, $sformatf("qnc_en low holds the code at 128 (%0d misses)", held_misses));
    check(resumed_misses == 0, $sformatf("qnc_en high again restarts the shaping from zero (%0d misses)", resumed_misses));
  endtask

  // asynchronous reset in mid-run restarts the same sequence
  task automatic run_reset(input real ratio);
    logic [4:0] first_moduli[64];
    logic [7:0] first_codes[64];
    int         held_misses, replay_misses;

    start(ratio);
    for (int cycle = 0; cycle < 64; cycle++) begin
      clock_edge();
      first_moduli[cycle] = modulus;
      first_codes[cycle] = dac_code;
    end
    for (int cycle = 0; cycle < 37; cycle++) clock_edge();

    #3 rst_n = 1'b0;
    #1;
    check(modulus == n_int && dac_code == 8'd128,
          $sformatf("reset acts without a clock edge (modulus %0d code %0d)", modulus, dac_code));
    held_misses = 0;
    for (int cycle = 0; cycle < 4; cycle++) begin
      clock_edge();
      if (modulus != n_int || dac_code != 8'd128) held_misses++;
    end
    check(held_misses == 0, "modulus n_int and code 128 while reset is held");

    rst_n = 1'b1;
    replay_misses = 0;
    for (int cycle = 0; cycle < 64; cycle++) begin
      clock_edge();
      if (modulus != first_moduli[cycle] || dac_code != first_codes[cycle]) replay_misses++;
    end
    check(replay_misses == 0, $sformatf("sequence after reset repeats the first one (%0d misses)", replay_misses));
  endtask

  // a rational fraction must not give a short repeating pattern of moduli
  task automatic run_pattern(input real ratio);
    logic [4:0] moduli[4096];
    int         shortest;

    start(ratio);
    for (int cycle = 0; cycle < 4096; cycle++) begin
      clock_edge();
      moduli[cycle] = modulus;
    end
    shortest = 0;
    for (int period = 64; period >= 1; period--) begin
      bit repeats = 1'b1;
      for (int cycle = 2048; cycle < 4096 - period; cycle++)
        if (moduli[cycle] != moduli[cycle + period]) repeats = 1'b0;
      if (repeats) shortest = period;
    end
    check(shortest == 0, $sformatf("N %.4f moduli do not repeat with a period up to 64 (shortest %0d)", ratio, shortest));
  endtask

  // requantiser driven to both ends and past them
  task automatic run_saturation();
    Requantiser model = new();
    real        phase;
    int         code, misses, lows, highs, wrong_end;

    unit_enable = 1'b1;
    #3 unit_reset_n = 1'b0;
    #3 unit_reset_n = 1'b1;

    misses = 0;
    lows = 0;
    highs = 0;
    wrong_end = 0;
    for (int step = 0; step < 4096; step++) begin
      phase = -4.0 + step * (8.0 / 4096.0);
      unit_phase = 27'($rtoi(phase * Scale));
      unit_edge();
      code = model.next(phase);
      if (int'(unit_code) != code) misses++;
      if (unit_code == 8'd0) lows++;
      if (unit_code == 8'd255) highs++;
      if ((phase < -2.02 && unit_code != 8'd0) || (phase > 2.0 && unit_code != 8'd255)) wrong_end++;
    end
    $display("saturation ramp: %0d codes at 0, %0d at 255, %0d misses", lows, highs, misses);
    check(misses == 0, "ramp of p from -4 to +4 gives the clipped requantised code");
    check(lows > 900 && highs > 900 && wrong_end == 0, "code holds 0 below p = -2 and 255 above p = +2, never wraps");

    misses = 0;
    unit_phase = -27'sd50331648;
    for (int step = 0; step < 64; step++) begin
      unit_edge();
      if (unit_code != 8'd0) misses++;
    end
    unit_phase = '0;
    unit_edge();
    check(misses == 0 && unit_code == 8'd128, $sformatf("p = -3 holds 0 and p = 0 then gives 128 at once (%0d)", unit_code));

    misses = 0;
    unit_phase = 27'sd65431142;
    for (int step = 0; step < 64; step++) begin
      unit_edge();
      if (unit_code != 8'd255) misses++;
    end
    unit_phase = '0;
    unit_edge();
    check(misses == 0 && unit_code == 8'd128, $sformatf("p = +3.9 holds 255 and p = 0 then gives 128 at once (%0d)", unit_code));

    unit_phase = 27'sd16777216;
    unit_edge();
    unit_enable = 1'b0;
    unit_edge();
    check(unit_code == 8'd128, "enable low gives code 128");
  endtask

  initial begin
    run_ratio(9.95);
    run_ratio(10.3);
    run_ratio(11.25);
    run_ratio(12.3);
    run_ratio(12.5);
    check(lowest_offset == -3 && highest_offset == 4,
          $sformatf("moduli reach n_int %0d and n_int + %0d over the five ratios", lowest_offset, highest_offset));
    run_timing(12.3, 4096);
    run_pattern(11.25);
    run_pattern(12.5);
    run_pattern(10.0);
    run_disable(10.3);
    run_reset(11.25);
    run_saturation();

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "modulator bench failed");
    $finish;
  end

endmodule
