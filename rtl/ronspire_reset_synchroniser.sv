module ronspire_reset_synchroniser (
  input  logic clock,
  input  logic reset_n,
  output logic synchronised_n
);

  logic first_n;

  // asserted at once, released on the second clock edge
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      first_n        <= 1'b0;
      synchronised_n <= 1'b0;
    end else begin
      first_n        <= 1'b1;
      synchronised_n <= first_n;
    end
  end

endmodule
