module ronspire_divider_model (
  input  logic       ck,
  input  logic [4:0] mod,
  output logic       div
);
  timeunit 1ps;
  timeprecision 1fs;

  logic [4:0] edges;
  logic [4:0] length;

  initial begin
    edges = 5'd1;
    length = 5'd31;
    div = 1'b0;
  end

  // take the modulus on the second edge after the output edge, as the transistor divider does
  always @(posedge ck) begin
    if (edges + 5'd1 == length) begin
      div <= 1'b1;
      edges <= 5'd0;
    end else begin
      edges <= edges + 5'd1;
      if (edges == 5'd1) begin
        length <= mod;
        div <= 1'b0;
      end
    end
  end

endmodule
