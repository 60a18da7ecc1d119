module ronspire_cosim (
  input  logic [31:0] in,
  output logic [12:0] out
);

  // one vector each way, because vlnggen orders separate ports its own way
  ronspire_ctrl ctrl (
    .div_clk  (in[0]),
    .rst_n    (in[1]),
    .qnc_en   (in[2]),
    .n_int    (in[7:3]),
    .n_frac   (in[31:8]),
    .modulus  (out[4:0]),
    .dac_code (out[12:5])
  );

endmodule
