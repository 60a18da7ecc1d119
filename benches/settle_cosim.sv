module settle_cosim (
  input  logic [31:0] in,
  output logic [13:0] out
);

  // start 11 edges before the first output edge, where the settle run places it
  ronspire_divider_count #(
    .START (5'd20)
  ) divider (
    .ck  (in[0]),
    .mod (out[4:0]),
    .out (out[13])
  );

  // one vector each way, because vlnggen orders separate ports its own way, and 32 bits at most, since
  // its shim sets bit 32 of an input as bit 0: bits 8 to 1 are ronspire_cosim's 7 to 0, the delayed
  // divider edge its clock, and the fraction's least bit is tied low, as the settle run's 0x400000 has it
  ronspire_cosim modulator (
    .in  ({in[31:9], 1'b0, in[8:1]}),
    .out (out[12:0])
  );

endmodule
