module divider_bench;
  timeunit 1ps;
  timeprecision 1fs;

  localparam int  Cycles = 12;
  localparam real Delay = 45.0e-12;
  localparam real Picosecond = 1.0e-12;

  // moduli across the range ends and the 7/8 and 15/16 boundaries, and the calibration modulus 4
  int moduli[Cycles] = '{11, 12, 7, 8, 15, 16, 31, 4, 16, 9, 14, 11};

  logic       ck = 1'b0;
  logic [4:0] mod = 5'd11;
  logic       div;
  int         edges = 0;
  int         passed = 0;
  int         failed = 0;

  ronspire_divider_model #(
    .DELAY (Delay)
  ) divider (
    .ck  (ck),
    .mod (mod),
    .div (div)
  );

  task automatic check(input bit ok, input string what);
    $display("%s: %s", ok ? "pass" : "miss", what);
    if (ok) passed++;
    else failed++;
  endtask

  /* verilator lint_off ZERODLY */
  initial forever #444 ck = !ck;
  /* verilator lint_on ZERODLY */

  real last_edge = 0.0;
  always @(posedge ck) begin
    edges++;
    last_edge = $realtime;
  end

  // a new modulus within the period after each output edge, as the modulator gives it
  initial begin
    int rise_edges, high_edges, start;
    real delay;
    @(posedge div);
    for (int cycle = 0; cycle < Cycles; cycle++) begin
      start = edges;
      #200 mod = 5'(moduli[cycle]);
      @(negedge div);
      high_edges = edges - start;
      @(posedge div);
      rise_edges = edges - start;
      delay = $realtime - last_edge;
      check(rise_edges == moduli[cycle], $sformatf("cycle %0d: %0d edges at modulus %0d", cycle, rise_edges,
                                                    moduli[cycle]));
      check(high_edges == 2, $sformatf("cycle %0d: output high for %0d edges", cycle, high_edges));
      check(delay > Delay / Picosecond - 0.01 && delay < Delay / Picosecond + 0.01,
            $sformatf("cycle %0d: output %.3f ps after the clock edge", cycle, delay));
    end
    $display("divider bench: %0d passed, %0d missed", passed, failed);
    if (failed != 0) $fatal(1, "divider bench failed");
    $finish;
  end

endmodule
