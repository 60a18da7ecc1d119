module ronspire_synchroniser #(
  parameter int Width = 1,
  parameter logic [Width-1:0] ResetValue = '0
) (
  input  logic             clock,
  input  logic             reset_n,
  input  logic [Width-1:0] data,
  output logic [Width-1:0] synchronised
);

  logic [Width-1:0] first;

  // each bit is synchronised alone, so only single-bit or Gray-coded buses may pass
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      first        <= ResetValue;
      synchronised <= ResetValue;
    end else begin
      first        <= data;
      synchronised <= first;
    end
  end

endmodule
