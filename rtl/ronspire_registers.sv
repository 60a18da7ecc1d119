module ronspire_registers (
  input  logic        clock,
  input  logic        reset_n,
  input  logic [4:0]  address,
  input  logic [15:0] write_data,
  input  logic        write_enable,
  output logic [15:0] read_data,

  output logic        start,
  output logic        qnc_enable,
  output logic        spread_enable,
  output logic        manual,
  output logic        automatic_restart,
  output logic [28:0] ratio,
  output logic [15:0] spread_depth,
  output logic [15:0] spread_half_period,
  output logic [5:0]  band_preset,
  output logic [7:0]  pump_preset,
  output logic [15:0] trim_gain,
  output logic [15:0] flag_time,
  output logic        restart,
  output logic        configuration_written,

  input  logic        lock,
  input  logic        cal_fail,
  input  logic        lock_lost,
  input  logic        flag_restart,
  input  logic        lost_restart,
  input  logic        track_high,
  input  logic        track_low,
  input  logic [3:0]  state,
  input  logic [5:0]  band_result,
  input  logic [7:0]  pump_result,
  input  logic [15:0] trim_difference,
  input  logic [5:0]  level_result
);

  localparam logic [4:0] Control          = 5'd0;
  localparam logic [4:0] RatioInteger     = 5'd1;
  localparam logic [4:0] RatioFractionHigh = 5'd2;
  localparam logic [4:0] RatioFractionLow = 5'd3;
  localparam logic [4:0] SpreadDepth      = 5'd4;
  localparam logic [4:0] SpreadHalfPeriod = 5'd5;
  localparam logic [4:0] Band             = 5'd6;
  localparam logic [4:0] PumpCode         = 5'd7;
  localparam logic [4:0] TrimGain         = 5'd8;
  localparam logic [4:0] Status           = 5'd9;
  localparam logic [4:0] BandResult       = 5'd10;
  localparam logic [4:0] PumpResult       = 5'd11;
  localparam logic [4:0] TrimDifference   = 5'd12;
  localparam logic [4:0] LevelResult      = 5'd13;
  localparam logic [4:0] FlagTime         = 5'd14;

  logic [4:0]  control;
  logic [4:0]  ratio_integer;
  logic [23:0] ratio_fraction;
  logic        lock_lost_flag, write_clamped_flag, flag_restart_flag, lost_restart_flag;
  logic        clamped;
  logic [15:0] kept;

  function automatic logic [16:0] limited(input logic [15:0] value, input logic [15:0] low,
                                          input logic [15:0] high);
    if (value < low) return {1'b1, low};
    if (value > high) return {1'b1, high};
    return {1'b0, value};
  endfunction

  // range of each writable field; control bits above the fifth are dropped, not clamped
  always_comb begin
    {clamped, kept} = {1'b0, write_data};
    unique case (address)
      Control:           {clamped, kept} = {write_data[15:5] != '0, 11'd0, write_data[4:0]};
      RatioInteger:      {clamped, kept} = limited(write_data, 16'd9, 16'd12);
      RatioFractionHigh: {clamped, kept} = limited(write_data, 16'd0, 16'd255);
      SpreadDepth:       {clamped, kept} = limited(write_data, 16'd0, 16'd1311);
      SpreadHalfPeriod:  {clamped, kept} = limited(write_data, 16'd64, 16'hffff);
      Band:              {clamped, kept} = limited(write_data, 16'd0, 16'd63);
      PumpCode:          {clamped, kept} = limited(write_data, 16'd1, 16'd255);
      TrimGain:          {clamped, kept} = limited(write_data, 16'd1, 16'hffff);
      FlagTime:          {clamped, kept} = limited(write_data, 16'd1, 16'hffff);
      default: ;
    endcase
  end

  // reset values: 11.25, 0.5% at 32 kHz, cancellation on, start at once, restart on its own after a flag
  // held 3,906 x 256 reference cycles (10 ms, about the tracking loop's settling) or lost lock
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      control            <= 5'b00011;
      ratio_integer      <= 5'd11;
      ratio_fraction     <= 24'h400000;
      spread_depth       <= 16'd328;
      spread_half_period <= 16'd1562;
      band_preset        <= 6'd32;
      pump_preset        <= 8'd47;
      trim_gain          <= 16'd5559;
      flag_time          <= 16'd3906;
      lock_lost_flag     <= 1'b0;
      write_clamped_flag <= 1'b0;
      flag_restart_flag  <= 1'b0;
      lost_restart_flag  <= 1'b0;
    end else begin
      if (lock_lost) lock_lost_flag <= 1'b1;
      if (flag_restart) flag_restart_flag <= 1'b1;
      if (lost_restart) lost_restart_flag <= 1'b1;
      if (write_enable) begin
        if (clamped) write_clamped_flag <= 1'b1;
        unique case (address)
          Control:           control                <= kept[4:0];
          RatioInteger:      ratio_integer          <= kept[4:0];
          RatioFractionHigh: ratio_fraction[23:16]  <= kept[7:0];
          RatioFractionLow:  ratio_fraction[15:0]   <= kept;
          SpreadDepth:       spread_depth           <= kept;
          SpreadHalfPeriod:  spread_half_period     <= kept;
          Band:              band_preset            <= kept[5:0];
          PumpCode:          pump_preset            <= kept[7:0];
          TrimGain:          trim_gain              <= kept;
          FlagTime:          flag_time              <= kept;
          Status: begin
            if (write_data[2]) lock_lost_flag <= lock_lost;
            if (write_data[3]) write_clamped_flag <= 1'b0;
            if (write_data[8]) flag_restart_flag <= flag_restart;
            if (write_data[9]) lost_restart_flag <= lost_restart;
          end
          default: if (address > FlagTime) write_clamped_flag <= 1'b1;
        endcase
      end
    end
  end

  assign start             = control[0];
  assign qnc_enable        = control[1];
  assign spread_enable     = control[2];
  assign manual            = control[3];
  assign automatic_restart = !control[4];
  assign ratio             = {ratio_integer, ratio_fraction};

  assign restart = write_enable && address == Control && write_data[0];
  assign configuration_written = write_enable
    && (address == Control || address == RatioInteger || address == RatioFractionHigh
        || address == RatioFractionLow || address == SpreadDepth || address == SpreadHalfPeriod
        || address == TrimGain);

  always_comb begin
    unique case (address)
      Control:           read_data = {11'd0, control};
      RatioInteger:      read_data = {11'd0, ratio_integer};
      RatioFractionHigh: read_data = {8'd0, ratio_fraction[23:16]};
      RatioFractionLow:  read_data = ratio_fraction[15:0];
      SpreadDepth:       read_data = spread_depth;
      SpreadHalfPeriod:  read_data = spread_half_period;
      Band:              read_data = {10'd0, band_preset};
      PumpCode:          read_data = {8'd0, pump_preset};
      TrimGain:          read_data = trim_gain;
      Status:            read_data = {4'd0, track_low, track_high, lost_restart_flag, flag_restart_flag, state,
                                      write_clamped_flag, lock_lost_flag, cal_fail, lock};
      BandResult:        read_data = {10'd0, band_result};
      PumpResult:        read_data = {8'd0, pump_result};
      TrimDifference:    read_data = trim_difference;
      LevelResult:       read_data = {10'd0, level_result};
      FlagTime:          read_data = flag_time;
      default:           read_data = '0;
    endcase
  end

endmodule
