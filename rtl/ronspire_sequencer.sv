module ronspire_sequencer (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       start,
  input  logic       restart,
  input  logic       manual,
  input  logic [5:0] band_preset,
  input  logic [7:0] pump_preset,

  output logic       search_start,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic [5:0] search_band,
  output logic       trim_start,
  input  logic       trim_done,
  input  logic       trim_fail,
  input  logic [7:0] trim_code,

  output logic [3:0] state_code,
  output logic [5:0] band,
  output logic [7:0] icp,
  output logic       cal_force,
  output logic       loop_closed,
  output logic       cal_fail
);

  localparam logic [8:0] BiasCycles = 9'd256;

  typedef enum logic [3:0] {
    Idle       = 4'd0,
    BiasSettle = 4'd1,
    BandSearch = 4'd2,
    Trim       = 4'd3,
    Closed     = 4'd4,
    Failed     = 4'd5
  } state_t;

  state_t     state;
  logic [8:0] bias_left;
  logic [5:0] band_chosen;
  logic [7:0] code_chosen;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state        <= Idle;
      bias_left    <= '0;
      band_chosen  <= '0;
      code_chosen  <= '0;
      cal_fail     <= 1'b0;
      search_start <= 1'b0;
      trim_start   <= 1'b0;
    end else begin
      search_start <= 1'b0;
      trim_start   <= 1'b0;
      if (!start) begin
        state <= Idle;
      end else if (restart || state == Idle) begin
        state       <= BiasSettle;
        bias_left   <= BiasCycles - 1'b1;
        band_chosen <= band_preset;
        code_chosen <= pump_preset;
        cal_fail    <= 1'b0;
      end else begin
        unique case (state)
          BiasSettle:
            if (bias_left != '0) begin
              bias_left <= bias_left - 1'b1;
            end else if (manual) begin
              state <= Closed;
            end else begin
              state        <= BandSearch;
              search_start <= 1'b1;
            end
          BandSearch:
            if (search_done) begin
              band_chosen <= search_band;
              if (search_fail) begin
                state    <= Failed;
                cal_fail <= 1'b1;
              end else begin
                state      <= Trim;
                trim_start <= 1'b1;
              end
            end
          Trim:
            if (trim_done) begin
              code_chosen <= trim_code;
              cal_fail    <= trim_fail;
              if (trim_fail)
                state <= Failed;
              else
                state <= Closed;
            end
          default: ;
        endcase
      end
    end
  end

  // the trial band shows while the search runs
  assign band        = state == BandSearch ? search_band : band_chosen;
  assign icp         = code_chosen;
  assign cal_force   = !(state == Closed || state == Failed);
  assign loop_closed = state == Closed || state == Failed;
  assign state_code  = 4'(state);

endmodule
