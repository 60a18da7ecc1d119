module ronspire_window_counter (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        start,
  input  logic [9:0]  wait_cycles,
  input  logic [11:0] window_cycles,
  input  logic [15:0] divider_count,
  output logic        done,
  output logic [15:0] count
);

  typedef enum logic [1:0] {Idle, Waiting, Counting} phase_t;

  phase_t      phase;
  logic [11:0] cycles_left;
  logic [15:0] first_count;

  // divider edges over window_cycles reference cycles, after wait_cycles for the loop to settle
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      phase       <= Idle;
      cycles_left <= '0;
      first_count <= '0;
      count       <= '0;
      done        <= 1'b0;
    end else begin
      done <= 1'b0;
      unique case (phase)
        Idle:
          if (start) begin
            phase       <= Waiting;
            cycles_left <= {2'd0, wait_cycles};
          end
        Waiting:
          if (cycles_left == '0) begin
            phase       <= Counting;
            cycles_left <= window_cycles - 1'b1;
            first_count <= divider_count;
          end else begin
            cycles_left <= cycles_left - 1'b1;
          end
        Counting:
          if (cycles_left == '0) begin
            phase <= Idle;
            count <= divider_count - first_count;
            done  <= 1'b1;
          end else begin
            cycles_left <= cycles_left - 1'b1;
          end
        default: phase <= Idle;
      endcase
    end
  end

endmodule
