module reset_bench;

  logic        div_clk = 1'b0;
  logic        rst_n;
  logic        qnc_en = 1'b1;
  logic [4:0]  n_int = 5'd11;
  logic [23:0] n_frac = 24'h400000;
  logic [4:0]  modulus;
  logic [7:0]  dac_code;

  logic [12:0] unknown_in_reset = '0;
  logic [12:0] unknown_after = '0;
  logic [31:0] moduli_seen = '0;
  int          value_misses = 0;
  int          passed = 0;
  int          failed = 0;

  ronspire_ctrl dut (
    .div_clk  (div_clk),
    .rst_n    (rst_n),
    .qnc_en   (qnc_en),
    .n_int    (n_int),
    .n_frac   (n_frac),
    .modulus  (modulus),
    .dac_code (dac_code)
  );

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
      $display("pass: %s", what);
    end else begin
      failed++;
      $display("miss: %s", what);
    end
  endtask

  function automatic logic [12:0] unknown_bits();
    logic [12:0] outputs;
    logic [12:0] bits;
    outputs = {dac_code, modulus};
    for (int i = 0; i < 13; i++) bits[i] = $isunknown(outputs[i]);
    return bits;
  endfunction

  initial forever #5 div_clk = !div_clk;

  // every output bit is sampled at every time unit once reset is asserted
  initial begin
    #1 rst_n = 1'b0;
    repeat (60) begin
      #1;
      unknown_in_reset |= unknown_bits();
      if (modulus !== n_int || dac_code !== 8'd128) value_misses++;
    end

    #2 rst_n = 1'b1;
    repeat (4000) begin
      #1;
      unknown_after |= unknown_bits();
      if (!$isunknown(modulus)) moduli_seen[modulus] = 1'b1;
      if ($time > 2000 && $time < 2500) qnc_en = 1'b0;
      else qnc_en = 1'b1;
    end

    $display("unknown_outputs = %0d", $countones(unknown_in_reset | unknown_after));
    check(unknown_in_reset == '0, $sformatf("no unknown output bit while reset is held (%b)", unknown_in_reset));
    check(unknown_after == '0, $sformatf("no unknown output bit after release (%b)", unknown_after));
    check(value_misses == 0, $sformatf("modulus n_int and code 128 while reset is held (%0d misses)", value_misses));
    check($countones(moduli_seen) >= 4, $sformatf("modulator runs after release (%0d moduli seen)", $countones(moduli_seen)));
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "reset test failed");
    $finish;
  end

endmodule
