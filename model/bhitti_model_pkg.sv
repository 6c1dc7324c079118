// Corner parameters and delay equations of the real-number loop model
package bhitti_model_pkg;

  // Line, per segment (ps)
  real t0_ps = 130.0;
  real tc_ps = 100.0;
  real tf_ps = 1.378;
  real bow = 0.10;

  // Slow supply or temperature drift scales every line delay
  real drift = 1.0;

  // Blocks around the line (ps)
  real gate_ps = 90.0;
  real flop_ps = 180.0;
  real div_ps = 150.0;
  real code_ps = 200.0;
  real pd_ps = 150.0;
  real pd_offset_ps = 4.0;
  real pd_aperture_ps = 2.0;

  localparam int FineCodes = 127;

  function automatic real fine_delay_ps(int fine);
    real f = real'(fine);
    return f * tf_ps * (1.0 + bow * (1.0 - f / FineCodes));
  endfunction

  function automatic real segment_delay_ps(int coarse, int fine);
    return drift * (t0_ps + coarse * tc_ps + fine_delay_ps(fine));
  endfunction

  function automatic real line_delay_ps(int coarse, int fine);
    return 4.0 * segment_delay_ps(coarse, fine);
  endfunction

  // Number of ones in a thermometer code, or -1 when the ones are not contiguous from bit 0
  function automatic int therm_value(logic [126:0] code, int width);
    int ones = 0;
    for (int i = 0; i < width; i++) ones += int'(code[i]);
    for (int i = 0; i < width; i++)
      if (code[i] !== (i < ones)) return -1;
    return ones;
  endfunction

  // Detector tie-break inside the aperture
  int unsigned rng_state = 32'h1234_5678;

  function automatic bit random_bit();
    rng_state ^= rng_state << 13;
    rng_state ^= rng_state >> 17;
    rng_state ^= rng_state << 5;
    return rng_state[0];
  endfunction

endpackage
