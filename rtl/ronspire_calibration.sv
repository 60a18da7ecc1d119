package ronspire_calibration;

  // band search at about 0.28 V, the middle of the window that the pump's compliance leaves where slow
  // transistors meet low passives
  localparam logic [5:0] BandSearchLevel = 6'd26;
  localparam logic [5:0] IdleLevel = 6'd32;

  // control range: 0.2 V plus the preset code's forced step, up to the UP source's compliance less the Cs swing
  localparam logic [5:0] LowestLevel = 6'd22;
  localparam logic [5:0] HighestLevel = 6'd42;

  // C1 follows a new level or a forced step through R1 + R1/8: five time constants at ss
  localparam logic [9:0]  ForcedSettleCycles = 10'd750;
  localparam logic [9:0]  BandSettleCycles = 10'd16;
  localparam logic [11:0] SearchWindowCycles = 12'd256;
  localparam logic [11:0] TrimWindowCycles = 12'd2048;

  // at modulus 4 a 256-cycle window counts 64 N divider edges and a 2,048-cycle window 512 N; the ratio has
  // 24 fractional bits
  function automatic logic [15:0] count_target(input logic [28:0] ratio);
    return 16'((ratio + 29'd131072) >> 18);
  endfunction

  function automatic logic [5:0] control_range(input logic [5:0] level);
    if (level < LowestLevel) return LowestLevel;
    if (level > HighestLevel) return HighestLevel;
    return level;
  endfunction

endpackage
