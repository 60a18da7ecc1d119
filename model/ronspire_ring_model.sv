module ronspire_ring_model #(
  parameter real   FREQUENCY  = 1.6558e9,
  parameter real   RATIO      = 0.981578,
  parameter real   KAPPA      = 0.8856,
  parameter real   CURVATURE  = 0.0,
  parameter real   V_MID      = 0.31,
  parameter real   TRACK_GAIN = 1.8,
  parameter real   DRIFT      = 0.0,
  parameter real   FLOOR      = 10.0e6,
  parameter string PLUSARG    = ""
) (
  input  real        vdd,
  input  real        vctrl,
  input  real        vtrack,
  input  logic [5:0] band,
  output logic       ck
);
  timeunit 1ps;
  timeprecision 1fs;

  localparam real Picosecond = 1.0e-12;
  localparam int  Bands = 64;

  real frequency = ronspire_model_settings::setting(PLUSARG, "frequency", FREQUENCY);
  real ratio = ronspire_model_settings::setting(PLUSARG, "ratio", RATIO);
  real kappa = ronspire_model_settings::setting(PLUSARG, "kappa", KAPPA);
  real curvature = ronspire_model_settings::setting(PLUSARG, "curvature", CURVATURE);
  real v_mid = ronspire_model_settings::setting(PLUSARG, "v_mid", V_MID);
  real track_gain = ronspire_model_settings::setting(PLUSARG, "track_gain", TRACK_GAIN);
  real drift = ronspire_model_settings::setting(PLUSARG, "drift", DRIFT);
  real drifted = 1.0;

  // fitted curves, c0 + c1 v + c2 v^2 in Hz for each band, when a curve file is given
  bit  curves_given = 1'b0;
  real curve [Bands][3];

  // band 0 runs at frequency at v_mid, each band step multiplies it by ratio
  // defaults: band 19 gives 1.163 GHz and 1.03 GHz/V at 0.31 V, as the transistor ring at tt; the ratio spreads
  // the ring's span of 0.52 to 2.04 GHz over 63 steps, so both ends sit 11% low because its steps are not geometric
  // Hold either form flat past its turning point: the quadratic turns back there while the ring's frequency
  // does not, and a control voltage that strays past it would latch the loop.
  function automatic real band_frequency(input int code, input real v);
    real offset, turn, held;
    held = v;
    if (curves_given) begin
      if (curve[code][2] != 0.0) begin
        turn = -curve[code][1] / (2.0 * curve[code][2]);
        if ((curve[code][2] > 0.0 && v < turn) || (curve[code][2] < 0.0 && v > turn)) held = turn;
      end
      return curve[code][0] + curve[code][1] * held + curve[code][2] * held * held;
    end
    if (curvature != 0.0) begin
      turn = v_mid - 0.5 * kappa / curvature;
      if ((curvature > 0.0 && v < turn) || (curvature < 0.0 && v > turn)) held = turn;
    end
    offset = held - v_mid;
    return frequency * $pow(ratio, code) * (1.0 + kappa * offset + curvature * offset * offset);
  endfunction

  function automatic int words(input string line);
    int  found;
    bit  in_word;
    byte character;
    found = 0;
    in_word = 1'b0;
    for (int i = 0; i < line.len(); i++) begin
      character = line[i];
      if (character == " " || character == "\t" || character == "\n" || character == "\r") begin
        in_word = 1'b0;
      end else if (!in_word) begin
        in_word = 1'b1;
        found++;
      end
    end
    return found;
  endfunction

  // a file of 64 lines "band c0 c1 c2", each band once; anything else stops the run
  task automatic read_curves(input string path);
    int    file, code, lines;
    string line;
    real   c0, c1, c2;
    bit    seen [Bands];
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "ring curves: cannot open %s", path);
    lines = 0;
    while ($fgets(line, file) != 0) begin
      if (words(line) == 0) continue;
      if (words(line) != 4 || $sscanf(line, "%d %f %f %f", code, c0, c1, c2) != 4)
        $fatal(1, "ring curves: garbled line in %s: %s", path, line);
      if (code < 0 || code >= Bands || seen[code])
        $fatal(1, "ring curves: band %0d out of range or repeated in %s", code, path);
      seen[code] = 1'b1;
      curve[code][0] = c0;
      curve[code][1] = c1;
      curve[code][2] = c2;
      lines++;
    end
    $fclose(file);
    if (lines != Bands) $fatal(1, "ring curves: %0d bands in %s, %0d wanted", lines, path, Bands);
    curves_given = 1'b1;
  endtask

  // vtrack scales every band by 1 + track_gain (vtrack - vdd / 2), its calibration value giving 1; the
  // default is the plan's reach, 39% up over the 0.22 V from vdd / 2 to the high flag at 0.7 V
  function automatic real frequency_now();
    return band_frequency(int'(band), vctrl) * (1.0 + track_gain * (vtrack - 0.5 * vdd)) * drifted;
  endfunction

  // hold a floor so that a fitted gain cannot stop the clock
  function automatic real half_period();
    real f;
    f = frequency_now();
    if (f < FLOOR) f = FLOOR;
    return 0.5 / f;
  endfunction

  // delays come from parameters or plusargs at run time and are never zero
  /* verilator lint_off ZERODLY */
  initial begin
    string path;
    ck = 1'b0;
    if (PLUSARG != "" && $value$plusargs({PLUSARG, "curves=%s"}, path)) read_curves(path);
    forever begin
      real half;
      half = half_period();
      #(half / Picosecond);
      ck = !ck;
      // temperature drift, d(drifted)/dt = drift x drifted, as a relative frequency change per second
      drifted = drifted * $exp(drift * half);
    end
  end
  /* verilator lint_on ZERODLY */

endmodule
