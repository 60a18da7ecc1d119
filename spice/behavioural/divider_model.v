`timescale 1ps/1fs
module divider_model (input [5:0] in, output [0:0] out);
  wire ck = in[5];
  wire [4:0] modulus = in[4:0];

  reg [4:0] edges = 5'd20;
  reg [4:0] length = 5'd31;
  reg div = 1'b0;

  // sample the modulus on the second edge, at least 1.6 ns after the output edge
  always @(posedge ck) begin
    if (edges + 5'd1 == length) begin
      div <= 1'b1;
      edges <= 5'd0;
    end else begin
      edges <= edges + 5'd1;
      if (edges == 5'd1) begin
        length <= modulus;
        div <= 1'b0;
      end
    end
  end

  assign out[0] = div;
endmodule
