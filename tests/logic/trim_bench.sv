module trim_bench;
  import bench_checks::*;
  timeunit 1ps;
  timeprecision 1ps;

  localparam logic [7:0]  Preset = 8'd47;
  localparam logic [20:0] Target = 21'd61000;

  logic        clock;
  logic        reset_n = 1'b0;
  logic        start = 1'b0;
  logic        level_settled = 1'b1;
  logic [15:0] count_target = '0;
  logic [15:0] divider_count;
  logic        force_up, force_dn, done, fail;
  logic [7:0]  pump_code;
  logic [15:0] difference;

  // divider edges per 2,048 reference cycles unforced, forced up and forced down
  longint unforced_rate, up_rate, down_rate, rate, edges;

  initial begin
    clock = 1'b0;
    forever #5000 clock = !clock;
  end

  // exact counts: every window's cycles times its rate is a whole multiple of 2,048 edges
  assign rate = force_up ? up_rate : force_dn ? down_rate : unforced_rate;

  always_ff @(negedge clock or negedge reset_n) begin
    if (!reset_n) begin
      edges         <= 0;
      divider_count <= '0;
    end else begin
      edges         <= edges + rate;
      divider_count <= 16'((edges + rate) >> 11);
    end
  end

  ronspire_trim trim (
    .clock         (clock),
    .reset_n       (reset_n),
    .start         (start),
    .level_settled (level_settled),
    .count_target  (count_target),
    .target        (Target),
    .pump_preset   (Preset),
    .divider_count (divider_count),
    .force_up      (force_up),
    .force_dn      (force_dn),
    .pump_code     (pump_code),
    .difference    (difference),
    .done          (done),
    .fail          (fail)
  );

  // one trim with counts c0, c+ and c- in 2,048-cycle windows and the target count; returns cycles to done
  task automatic run_trim(input longint c0, input longint c_up, input longint c_down, input logic [15:0] t,
                          input bit settled, output int cycles);
    unforced_rate = c0;
    up_rate       = c_up;
    down_rate     = c_down;
    count_target  = t;
    level_settled = settled;
    @(negedge clock);
    start = 1'b1;
    @(negedge clock);
    start = 1'b0;
    cycles = 0;
    do begin
      @(posedge clock);
      #1;
      cycles++;
    end while (!done && cycles < 10000);
  endtask

  task automatic expect_code(input string name, input longint c0, input longint c_up, input longint c_down,
                             input logic [15:0] t, input int code);
    int cycles;
    run_trim(c0, c_up, c_down, t, 1'b1, cycles);
    $display("%s: code %0d, fail %0d, D %0d, D' %.2f, %0d cycles", name, pump_code, fail, difference,
             real'(trim.corrected_difference) / 256.0, cycles);
    check(done && !fail && int'(pump_code) == code, $sformatf("%s gives code %0d", name, code));
  endtask

  task automatic expect_fail(input string name, input longint c0, input longint c_up, input longint c_down,
                             input logic [15:0] t);
    int cycles;
    run_trim(c0, c_up, c_down, t, 1'b1, cycles);
    $display("%s: code %0d, fail %0d, D %0d, %0d cycles", name, pump_code, fail, difference, cycles);
    check(done && fail && pump_code == Preset, $sformatf("%s fails and keeps the preset code", name));
  endtask

  initial begin
    int settled_cycles, moved_cycles;
    #20000 reset_n = 1'b1;

    // D 160 at the level; codes for D 160, 153.6 and 166.4 are 70.0, 72.9 and 67.3
    expect_code("straight curve", 5760, 5840, 5680, 5776, 70);
    expect_code("gain falling, lock above the level", 5760, 5832, 5672, 5776, 73);
    expect_code("gain falling, lock below the level", 5760, 5832, 5672, 5744, 67);
    expect_code("gain rising, lock above the level", 5760, 5848, 5688, 5776, 67);

    // |S (T - c0)| of 524,000 is the largest below 2^19, 526,000 beyond it
    expect_code("largest correction", 5760, 6840, 6680, 6022, 1);
    expect_fail("correction beyond 19 bits", 5760, 6840, 6680, 6023);
    expect_fail("corrected difference below zero", 5760, 5640, 5480, 5860);
    expect_fail("corrected difference beyond 24 bits", 5760, 5961, 5959, 5860);
    expect_fail("no forced difference", 5760, 5760, 5760, 5776);

    run_trim(5760, 5832, 5672, 5776, 1'b1, settled_cycles);
    run_trim(5760, 5832, 5672, 5776, 1'b0, moved_cycles);
    $display("trim takes %0d cycles at a settled level, %0d after a level move", settled_cycles, moved_cycles);
    check(moved_cycles - settled_cycles == int'(ronspire_calibration::ForcedSettleCycles),
          "the unforced window waits for C1 only after a level move");
    check(int'(pump_code) == 73, "a level move leaves the code unchanged");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "trim bench failed");
    $finish;
  end

endmodule
