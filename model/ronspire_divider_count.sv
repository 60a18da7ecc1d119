module ronspire_divider_count #(
  parameter logic [4:0] START = 5'd1
) (
  input  logic       ck,
  input  logic [4:0] mod,
  output logic       out
);
  timeunit 1ps;
  timeprecision 1fs;

  logic [4:0] edges;
  logic [4:0] length;

  initial begin
    edges = START;
    length = 5'd31;
    out = 1'b0;
  end

  // rise on the last edge of a cycle; take the modulus and fall on the second edge after it, as the
  // transistor divider's 2/3 chain samples it
  always @(posedge ck) begin
    if (edges + 5'd1 == length) begin
      out <= 1'b1;
      edges <= 5'd0;
    end else begin
      edges <= edges + 5'd1;
      if (edges == 5'd1) begin
        length <= mod;
        out <= 1'b0;
      end
    end
  end

endmodule
