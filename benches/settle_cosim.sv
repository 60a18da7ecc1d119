module settle_cosim (
  input  logic [31:0] in,
  output logic [13:0] out
);

  // the settle run has no lock detection
  /* verilator lint_off UNUSEDSIGNAL */
  logic early;
  /* verilator lint_on UNUSEDSIGNAL */

  // start 11 edges before the first output edge, where the settle run places it
  ronspire_divider_count #(
    .START (5'd20)
  ) divider (
    .ck  (in[0]),
    .mod (out[4:0]),
    .out (out[13])
  );

  // one vector each way, because vlnggen orders separate ports its own way, and 32 bits at most, since
  // its shim sets bit 32 of an input as bit 0; so the fraction's least bit is tied low, as the settle
  // run's fraction 0x400000 has it. The modulator runs on the divider edge after the deck's fitted delay.
  ronspire_modulator modulator (
    .clock        (in[1]),
    .reset_n      (in[2]),
    .run          (1'b1),
    .qnc_enable   (in[3]),
    .integer_part (in[8:4]),
    .fraction     ({in[31:9], 1'b0}),
    .modulus      (out[4:0]),
    .dac_code     (out[12:5]),
    .early        (early)
  );

endmodule
