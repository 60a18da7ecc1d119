module ronspire_sequencer (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       start,
  input  logic       restart,
  input  logic       manual,
  input  logic       automatic_restart,
  input  logic       flag_expired,
  input  logic       lock_lost,
  input  logic       setup_ready,
  input  logic [5:0] band_preset,
  input  logic [7:0] pump_preset,

  output logic       search_start,
  input  logic       search_done,
  input  logic [5:0] search_band,
  output logic       level_start,
  input  logic       level_done,
  input  logic       level_fail,
  input  logic [5:0] search_level,
  output logic       trim_start,
  input  logic       trim_done,
  input  logic       trim_fail,
  input  logic [7:0] trim_code,

  output logic [3:0] state_code,
  output logic [5:0] band,
  output logic [5:0] level,
  output logic [7:0] icp,
  output logic       cal_force,
  output logic       loop_closed,
  output logic       track_hold,
  output logic       flag_restart,
  output logic       lost_restart,
  output logic       cal_fail
);

  localparam logic [8:0] BiasCycles = 9'd256;

  typedef enum logic [3:0] {
    Idle        = 4'd0,
    BiasSettle  = 4'd1,
    BandSearch  = 4'd2,
    LevelSearch = 4'd3,
    Trim        = 4'd4,
    Closed      = 4'd5,
    Failed      = 4'd6
  } state_t;

  state_t     state;
  logic [8:0] bias_left;
  logic [5:0] band_chosen, level_chosen;
  logic [7:0] code_chosen;
  logic       recalibrate;

  // only a closed loop restarts on its own: a failed calibration waits for a new start
  assign recalibrate = automatic_restart && state == Closed && (flag_expired || lock_lost);

  // bias settle also waits for the setup's centre ratio and trim target after a register write; an automatic
  // restart skips its wait, since the bias stays up. Every restart reloads the preset pump code: the trim
  // scales the preset by the gain it counts at the code in use.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state        <= Idle;
      bias_left    <= '0;
      band_chosen  <= '0;
      level_chosen <= ronspire_calibration::IdleLevel;
      code_chosen  <= '0;
      cal_fail     <= 1'b0;
      search_start <= 1'b0;
      level_start  <= 1'b0;
      trim_start   <= 1'b0;
      track_hold   <= 1'b1;
      flag_restart <= 1'b0;
      lost_restart <= 1'b0;
    end else begin
      search_start <= 1'b0;
      level_start  <= 1'b0;
      trim_start   <= 1'b0;
      flag_restart <= 1'b0;
      lost_restart <= 1'b0;
      track_hold   <= state != Closed;
      if (!start) begin
        state <= Idle;
      end else if (restart || state == Idle || recalibrate) begin
        state        <= BiasSettle;
        bias_left    <= restart || state == Idle ? BiasCycles - 1'b1 : '0;
        band_chosen  <= band_preset;
        level_chosen <= ronspire_calibration::IdleLevel;
        code_chosen  <= pump_preset;
        cal_fail     <= 1'b0;
        flag_restart <= !restart && recalibrate && flag_expired;
        lost_restart <= !restart && recalibrate && lock_lost;
      end else begin
        unique case (state)
          BiasSettle:
            if (bias_left != '0) begin
              bias_left <= bias_left - 1'b1;
            end else if (manual) begin
              state <= Closed;
            end else if (setup_ready) begin
              state        <= BandSearch;
              search_start <= 1'b1;
            end
          BandSearch:
            if (search_done) begin
              band_chosen <= search_band;
              state       <= LevelSearch;
              level_start <= 1'b1;
            end
          LevelSearch:
            if (level_done) begin
              level_chosen <= search_level;
              if (level_fail) begin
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

  // the trial band and level show while the searches run
  always_comb begin
    band  = band_chosen;
    level = level_chosen;
    if (state == BandSearch) begin
      band  = search_band;
      level = ronspire_calibration::BandSearchLevel;
    end else if (state == LevelSearch) begin
      level = search_level;
    end
  end

  assign icp         = code_chosen;
  assign cal_force   = !(state == Closed || state == Failed);
  assign loop_closed = state == Closed || state == Failed;
  assign state_code  = 4'(state);

endmodule
