module ronspire_flag_timer (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        enable,
  input  logic        flag,
  input  logic [15:0] limit,
  output logic        expired
);

  logic [7:0]  cycles;
  logic [15:0] units;

  // expires after the flag has stayed set for limit x 256 cycles; a flag that clears starts it again
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      cycles  <= '0;
      units   <= '0;
      expired <= 1'b0;
    end else if (!enable || !flag) begin
      cycles  <= '0;
      units   <= '0;
      expired <= 1'b0;
    end else if (!expired) begin
      cycles <= cycles + 1'b1;
      if (cycles == 8'hff) begin
        units   <= units + 1'b1;
        expired <= units + 1'b1 >= limit;
      end
    end
  end

endmodule
