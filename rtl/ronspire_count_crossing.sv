module ronspire_count_crossing #(
  parameter int Width = 16
) (
  input  logic             source_clock,
  input  logic             source_reset_n,
  input  logic             increment,
  input  logic             destination_clock,
  input  logic             destination_reset_n,
  output logic [Width-1:0] count
);

  logic [Width-1:0] binary, binary_next, gray, gray_seen;

  // count in the source domain and pass it in Gray code, one bit changing per step
  assign binary_next = binary + Width'(increment);

  always_ff @(posedge source_clock or negedge source_reset_n) begin
    if (!source_reset_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  ronspire_synchroniser #(.Width(Width)) gray_sync (
    .clock        (destination_clock),
    .reset_n      (destination_reset_n),
    .data         (gray),
    .synchronised (gray_seen)
  );

  always_comb begin
    count[Width-1] = gray_seen[Width-1];
    for (int bit_index = Width - 2; bit_index >= 0; bit_index--)
      count[bit_index] = count[bit_index+1] ^ gray_seen[bit_index];
  end

endmodule
