module trim_bench;
  import bench_checks::*;
  timeunit 1ps;
  timeprecision 1ps;

  localparam logic [7:0]  Preset = 8'd47;
  localparam logic [20:0] Target = 21'd61000;

  logic        clock;
  logic        reset_n = 1'b0;
  logic        start = 1'b0;
  logic [15:0] divider_count;
  logic        force_up, force_dn, done, fail;
  logic [7:0]  pump_code;
  logic [15:0] difference;

  // divider edges per 2,048 reference cycles unforced, forced up and forced down
  longint unforced_rate = 5760, up_rate, down_rate, rate, edges;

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

  // one trim with counts c+ and c- in 2,048-cycle windows; returns cycles to done
  task automatic run_trim(input longint c_up, input longint c_down, output int cycles);
    up_rate   = c_up;
    down_rate = c_down;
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

  task automatic expect_code(input string name, input longint c_up, input longint c_down, input int code,
                             input bit failing);
    int cycles;
    run_trim(c_up, c_down, cycles);
    $display("%s: code %0d, fail %0d, D %0d, %0d cycles", name, pump_code, fail, difference, cycles);
    check(done && fail == failing && int'(pump_code) == code,
          $sformatf("%s gives code %0d%s", name, code, failing ? " and fails" : ""));
  endtask

  initial begin
    int cycles;
    #20000 reset_n = 1'b1;

    // code = 47 x (61,000 / 256) / D, rounded: 69.99 at D 160, 72.72 at 154, 67.47 at 166
    expect_code("D 160", 5840, 5680, 70, 1'b0);
    expect_code("D 154", 5837, 5683, 73, 1'b0);
    expect_code("D 166", 5843, 5677, 67, 1'b0);

    // the counts' curvature about the unforced rate no longer moves the code
    expect_code("D 160 with the gain falling", 5832, 5672, 70, 1'b0);

    // 255.03 at D 44, 260.9 at D 43, 0.95 at D 25,000
    expect_code("largest code", 5782, 5738, 255, 1'b0);
    expect_code("code beyond 255", 5781, 5738, 255, 1'b1);
    expect_code("code below 1", 30000, 5000, 1, 1'b1);
    expect_code("no forced difference", 5760, 5760, int'(Preset), 1'b1);
    expect_code("forced counts swapped", 5680, 5840, int'(Preset), 1'b1);

    run_trim(5840, 5680, cycles);
    $display("trim takes %0d cycles", cycles);
    check(cycles > 2 * (int'(ronspire_calibration::ForcedSettleCycles) + int'(ronspire_calibration::TrimWindowCycles))
          && cycles < 2 * (int'(ronspire_calibration::ForcedSettleCycles) + int'(ronspire_calibration::TrimWindowCycles)) + 64,
          "the trim counts two forced windows after their waits and no unforced window");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "trim bench failed");
    $finish;
  end

endmodule
