module reset_bench;
  import bench_checks::*;

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n;
  logic [4:0]  reg_addr = 5'd9;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic [4:0]  mod;
  logic [7:0]  dac_code;
  logic [5:0]  band, level;
  logic [7:0]  icp;
  logic        pfd_en, force_up, force_dn, cal_force, qnc_en, track_hold, lock, cal_fail;
  logic        track_high = 1'b0;
  logic        track_low = 1'b0;

  logic [56:0] unknown_in_reset = '0;
  logic [56:0] unknown_after = '0;
  logic [56:0] unknown_any;
  logic [63:0] bands_seen = '0;
  logic [63:0] levels_seen = '0;
  int          value_misses = 0;

  ronspire_ctrl dut (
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

  function automatic logic [56:0] unknown_bits();
    logic [56:0] outputs;
    logic [56:0] bits;
    outputs = {reg_rdata, mod, dac_code, band, icp, pfd_en, force_up, force_dn, cal_force, level, qnc_en, track_hold,
               lock, cal_fail};
    for (int i = 0; i < 57; i++) bits[i] = $isunknown(outputs[i]);
    return bits;
  endfunction

  // reference at 100 MHz, divider output of a 1.1 GHz ring at modulus 4
  initial forever #5000 ref_clk = !ref_clk;
  initial forever #1818 div_clk = !div_clk;

  // every output bit is sampled every nanosecond once reset is asserted
  initial begin
    #100 rst_n = 1'b0;
    repeat (200) begin
      #1000;
      unknown_in_reset |= unknown_bits();
      if (mod !== 5'd4 || dac_code !== 8'd128 || pfd_en !== 1'b0 || cal_force !== 1'b1
          || force_up !== 1'b0 || force_dn !== 1'b0 || lock !== 1'b0 || cal_fail !== 1'b0 || track_hold !== 1'b1)
        value_misses++;
    end

    #300 rst_n = 1'b1;
    repeat (16000) begin
      #1000;
      unknown_after |= unknown_bits();
      if (!$isunknown(band)) bands_seen[band] = 1'b1;
      if (!$isunknown(level)) levels_seen[level] = 1'b1;
    end

    // Icarus miscounts $countones of a wide expression, so the union is formed first
    unknown_any = unknown_in_reset | unknown_after;
    $display("unknown_outputs = %0d", $countones(unknown_any));
    check(unknown_in_reset == '0, $sformatf("no unknown output bit while reset is held (%b)", unknown_in_reset));
    check(unknown_after == '0, $sformatf("no unknown output bit after release (%b)", unknown_after));
    check(value_misses == 0,
          $sformatf("loop open, modulus 4, code 128 and vtrack held while reset is held (%0d misses)", value_misses));
    check($countones(bands_seen) >= 3, $sformatf("band search starts after release (%0d bands seen)", $countones(bands_seen)));
    check(levels_seen[26], "band search forces level 26");
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "reset test failed");
    $finish;
  end

endmodule
