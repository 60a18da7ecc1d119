module ronspire_mash (
  input  logic               clock,
  input  logic               reset_n,
  input  logic               clear,
  input  logic [23:0]        fraction,
  output logic signed [3:0]  offset,
  output logic signed [26:0] phase_next
);

  logic [23:0] accumulator1, accumulator2, accumulator3;
  logic [24:0] sum1, sum2, sum3;
  logic        carry2_delayed, carry3_delayed, carry3_delayed2;
  logic signed [3:0]  offset_next;
  logic signed [26:0] phase;

  // three cascaded first-order stages
  assign sum1 = {1'b0, accumulator1} + {1'b0, fraction};
  assign sum2 = {1'b0, accumulator2} + {1'b0, sum1[23:0]};
  assign sum3 = {1'b0, accumulator3} + {1'b0, sum2[23:0]};

  // noise cancellation network
  assign offset_next = $signed({3'b000, sum1[24]})
                     + $signed({3'b000, sum2[24]}) - $signed({3'b000, carry2_delayed})
                     + $signed({3'b000, sum3[24]}) - $signed({2'b00, carry3_delayed, 1'b0})
                     + $signed({3'b000, carry3_delayed2});

  // running sum of offset minus fraction, 24 fractional bits
  // the terms may wrap in 27 bits because the sum itself stays within -2 to +2
  assign phase_next = phase + {offset_next[2:0], 24'd0} - $signed({3'b000, fraction});

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      accumulator1    <= '0;
      accumulator2    <= '0;
      accumulator3    <= '0;
      carry2_delayed  <= 1'b0;
      carry3_delayed  <= 1'b0;
      carry3_delayed2 <= 1'b0;
      offset          <= '0;
      phase           <= '0;
    end else if (clear) begin
      accumulator1    <= '0;
      accumulator2    <= '0;
      accumulator3    <= '0;
      carry2_delayed  <= 1'b0;
      carry3_delayed  <= 1'b0;
      carry3_delayed2 <= 1'b0;
      offset          <= '0;
      phase           <= '0;
    end else begin
      accumulator1    <= sum1[23:0];
      accumulator2    <= sum2[23:0];
      accumulator3    <= sum3[23:0];
      carry2_delayed  <= sum2[24];
      carry3_delayed  <= sum3[24];
      carry3_delayed2 <= carry3_delayed;
      offset          <= offset_next;
      phase           <= phase_next;
    end
  end

endmodule
