package loop_checks;

  localparam real TwoPi = 6.283185307179586;
  localparam real BandRatio = 0.981578;
  localparam real Kappa = 0.8856;
  localparam real VMid = 0.31;
  localparam real R1 = 4.0e3;
  localparam real Vdd = 0.7;
  localparam int  PumpPreset = 47;
  localparam real ReferencePeriod = 10.0e-9;

  // Restart cases. Their harnesses write a flag time of 2 (2 x 256 reference cycles, 5.12 us) in place of the
  // register's 10 ms, and run the tracking path at a gm / C of 5e5 per second in place of 300, so that it
  // follows a drift some ten thousand times faster than a die's at 1 C/ms: from the close the ring speeds up
  // 45% in 20 us, as on cooling after a calibration at 125 C, past the 39% that vtrack makes up at its low
  // flag with the plan's reach down, 28% over the 0.22 V from vdd / 2 to that flag.
  localparam int  FlagTime = 2;
  localparam real FastTrack = 5.0e5;
  localparam real ReachGain = 1.28;
  localparam real Cooling = 1.45;
  localparam real RampTime = 20.0e-6;

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real level_volts(input real level);
    return Vdd * level / 64.0;
  endfunction

  // the ring model's band table
  typedef struct {
    real top;
    real ratio;
    real kappa;
    real curvature;
    real v_mid;
  } ring_t;

  function automatic ring_t stepped_ring(input real top, input real ratio, input real kappa, input real curvature,
                                         input real v_mid);
    ring_t made;
    made.top = top;
    made.ratio = ratio;
    made.kappa = kappa;
    made.curvature = curvature;
    made.v_mid = v_mid;
    return made;
  endfunction

  function automatic ring_t ring(input real top, input real kappa, input real curvature, input real v_mid);
    return stepped_ring(top, BandRatio, kappa, curvature, v_mid);
  endfunction

  // flat past the turning point, as the model holds it
  function automatic real held_volts(input ring_t r, input real volts);
    real turn;
    if (r.curvature == 0.0) return volts;
    turn = r.v_mid - 0.5 * r.kappa / r.curvature;
    if ((r.curvature > 0.0 && volts < turn) || (r.curvature < 0.0 && volts > turn)) return turn;
    return volts;
  endfunction

  function automatic real band_frequency(input ring_t r, input int code, input real volts);
    real offset;
    offset = held_volts(r, volts) - r.v_mid;
    return r.top * $pow(r.ratio, code) * (1.0 + r.kappa * offset + r.curvature * offset * offset);
  endfunction

  function automatic real band_gain(input ring_t r, input int code, input real volts);
    if (held_volts(r, volts) != volts) return 0.0;
    return r.top * $pow(r.ratio, code) * (r.kappa + 2.0 * r.curvature * (volts - r.v_mid));
  endfunction

  // control voltage at which the band meets the target, by bisection below the curve's peak
  function automatic real lock_volts(input ring_t r, input int code, input real target);
    real low, high, middle;
    low = -0.2;
    high = r.curvature < 0.0 ? r.v_mid - 0.5 * r.kappa / r.curvature : 1.0;
    for (int step = 0; step < 60; step++) begin
      middle = 0.5 * (low + high);
      if (band_frequency(r, code, middle) < target) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // pump code that holds Icp R1 Kvco / N at 2 pi times 2.7 MHz, aimed at the ratio n_aim
  function automatic real ideal_code(input real n_aim, input real gain, input real rscale);
    return n_aim * TwoPi * 2.7e6 / (R1 * rscale * gain) / 1.0e-6;
  endfunction

endpackage
