module ronspire_ctrl (
  input  logic        div_clk,
  input  logic        rst_n,
  input  logic        qnc_en,
  input  logic [4:0]  n_int,
  input  logic [23:0] n_frac,
  output logic [4:0]  modulus,
  output logic [7:0]  dac_code
);

  logic signed [3:0]  offset;
  logic signed [26:0] phase_next;

  ronspire_mash mash (
    .clock      (div_clk),
    .reset_n    (rst_n),
    .fraction   (n_frac),
    .offset     (offset),
    .phase_next (phase_next)
  );

  // the code registered at edge k is for edge k + 1, so it takes p after this edge's modulus
  ronspire_requantiser requantiser (
    .clock   (div_clk),
    .reset_n (rst_n),
    .enable  (qnc_en),
    .phase   (phase_next),
    .code    (dac_code)
  );

  // n_int is static configuration, so only the offset needs a register
  assign modulus = n_int + 5'(offset);

endmodule
