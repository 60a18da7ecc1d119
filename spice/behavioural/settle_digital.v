`timescale 1ps/1fs
// d_cosim hands the first node of each vector list to the MSB, so the deck lists ck, rst_n, qnc_en
// and div, modulus, code in that order
module settle_digital #(parameter N_INT = 11, parameter N_FRAC = 24'h400000)
  (input [2:0] in, output [13:0] out);
  wire ck = in[2];
  wire rst_n = in[1];
  wire qnc_en = in[0];
  wire div;
  wire [12:0] logic_out;

  divider_model divider (.in({ck, logic_out[4:0]}), .out(div));

  ronspire_cosim modulator (
    .in({N_FRAC[23:0], N_INT[4:0], qnc_en, rst_n, div}),
    .out(logic_out));

  assign out = {div, logic_out[4:0], logic_out[12:5]};
endmodule
