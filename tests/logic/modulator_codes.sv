module modulator_codes;

  localparam int Cycles = 4096;

  int    printout;
  string path;

  logic        div_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [4:0]  n_int = 5'd11;
  logic [23:0] n_frac = 24'd0;
  logic [4:0]  modulus;
  logic [7:0]  dac_code;
  /* verilator lint_off UNUSEDSIGNAL */
  logic        early;
  /* verilator lint_on UNUSEDSIGNAL */

  ronspire_modulator dut (
    .clock        (div_clk),
    .reset_n      (rst_n),
    .run          (1'b1),
    .qnc_enable   (1'b1),
    .fraction     (n_frac),
    .integer_part (n_int),
    .modulus      (modulus),
    .dac_code     (dac_code),
    .early        (early)
  );

  // one line per divider edge after reset: modulus and code as they stand after the edge
  task automatic run_ratio(input logic [4:0] integer_part, input logic [23:0] fraction);
    n_int  = integer_part;
    n_frac = fraction;
    #3 rst_n = 1'b0;
    #3 rst_n = 1'b1;
    $fdisplay(printout, "ratio %0d %0d", n_int, n_frac);
    for (int cycle = 0; cycle < Cycles; cycle++) begin
      #5 div_clk = 1'b1;
      #1 $fdisplay(printout, "%0d %0d", modulus, dac_code);
      #4 div_clk = 1'b0;
    end
  endtask

  // 11.25 and 9.95, the word of 9.95 rounded as the registers take it
  initial begin
    if (!$value$plusargs("printout=%s", path)) $fatal(1, "no +printout=FILE");
    printout = $fopen(path, "w");
    if (printout == 0) $fatal(1, "cannot open %s", path);
    run_ratio(5'd11, 24'd4194304);
    run_ratio(5'd9, 24'd15938355);
    $fdisplay(printout, "end");
    $fclose(printout);
    $finish;
  end

endmodule
