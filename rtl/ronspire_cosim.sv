module ronspire_cosim (
  input  logic [31:0] in,
  output logic [12:0] out
);

  // the settle and lock runs have no lock detection
  /* verilator lint_off UNUSEDSIGNAL */
  logic early;
  /* verilator lint_on UNUSEDSIGNAL */

  // one vector each way, because vlnggen orders separate ports its own way
  ronspire_modulator modulator (
    .clock        (in[0]),
    .reset_n      (in[1]),
    .run          (1'b1),
    .qnc_enable   (in[2]),
    .integer_part (in[7:3]),
    .fraction     (in[31:8]),
    .modulus      (out[4:0]),
    .dac_code     (out[12:5]),
    .early        (early)
  );

endmodule
