// Corner parameters and delay equations of the real-number loop model
package bhitti_model_pkg;

  // Line, per segment, rising edges (ps)
  real t0_ps = 130.0;
  real tc_ps = 100.0;
  real tf_ps = 1.378;
  real bow = 0.10;

  // Line, per segment, falling edges (ps)
  real t0_fall_ps = 130.0;
  real tc_fall_ps = 100.0;
  real tf_fall_ps = 1.378;
  real bow_fall = 0.10;

  // Fine delay from coarse 1 up over the fine delay at coarse 0, each edge. At coarse 0 the
  // slower tap edge enters the entry cell's turn NAND, and from coarse 1 its forward NAND.
  real fine_gain = 1.0;
  real fine_gain_fall = 1.0;

  // Steps of the first coarse elements, each measured on its own (ps). Elements from
  // MeasuredElements up take the mean of the rest, which keeps D(15, 0) at t0 + 15 tc.
  localparam int MeasuredElements = 3;
  localparam int CoarseCodes = 15;
  real element0_ps = 100.0;
  real element1_ps = 100.0;
  real element2_ps = 100.0;
  real element0_fall_ps = 100.0;
  real element1_fall_ps = 100.0;
  real element2_fall_ps = 100.0;

  // Slow supply or temperature drift scales every line delay
  real drift = 1.0;

  // Blocks around the line (ps)
  real gate_ps = 90.0;
  real gate_fall_ps = 90.0;
  real flop_a_ps = 180.0;
  real flop_b_ps = 180.0;
  real div_clk_ps = 150.0;
  real div_launch_ps = 150.0;
  real div_sample_ps = 150.0;
  real code_ps = 200.0;
  real pd_ps = 150.0;
  real pd_offset_ps = 4.0;
  real pd_aperture_ps = 0.5;

  localparam int FineCodes = 127;

  // Fine delay: unit_ps a code up to the knee, unit_ps * (1 + bend) a code above it
  localparam int FineKnee = 32;

  function automatic real bowed_ps(int fine, real unit_ps, real bend);
    if (fine <= FineKnee) return real'(fine) * unit_ps;
    return FineKnee * unit_ps + real'(fine - FineKnee) * unit_ps * (1.0 + bend);
  endfunction

  function automatic real gained_ps(int coarse, int fine, real unit_ps, real bend, real gain);
    return (coarse > 0 ? gain : 1.0) * bowed_ps(fine, unit_ps, bend);
  endfunction

  // Rising edges: the trial step, the detector and the quarter tap all hang on them
  function automatic real fine_delay_ps(int coarse, int fine);
    return gained_ps(coarse, fine, tf_ps, bow, fine_gain);
  endfunction

  // Coarse delay through the first `coarse` elements
  function automatic real coarse_path_ps(int coarse, real mean_ps, real first_ps, real second_ps,
                                         real third_ps);
    real measured_ps = first_ps + second_ps + third_ps;
    real rest_ps = (CoarseCodes * mean_ps - measured_ps) / (CoarseCodes - MeasuredElements);
    real total_ps = 0.0;
    if (coarse > 0) total_ps += first_ps;
    if (coarse > 1) total_ps += second_ps;
    if (coarse > 2) total_ps += third_ps;
    if (coarse > MeasuredElements) total_ps += (coarse - MeasuredElements) * rest_ps;
    return total_ps;
  endfunction

  function automatic real coarse_delay_ps(int coarse);
    return coarse_path_ps(coarse, tc_ps, element0_ps, element1_ps, element2_ps);
  endfunction

  function automatic real coarse_fall_delay_ps(int coarse);
    return coarse_path_ps(coarse, tc_fall_ps, element0_fall_ps, element1_fall_ps, element2_fall_ps);
  endfunction

  // Step of one element, rising edge
  function automatic real element_step_ps(int element);
    return coarse_delay_ps(element + 1) - coarse_delay_ps(element);
  endfunction

  function automatic real segment_delay_ps(int coarse, int fine);
    return drift * (t0_ps + coarse_delay_ps(coarse) + fine_delay_ps(coarse, fine));
  endfunction

  function automatic real line_delay_ps(int coarse, int fine);
    return 4.0 * segment_delay_ps(coarse, fine);
  endfunction

  function automatic real segment_fall_delay_ps(int coarse, int fine);
    return drift * (t0_fall_ps + coarse_fall_delay_ps(coarse)
                    + gained_ps(coarse, fine, tf_fall_ps, bow_fall, fine_gain_fall));
  endfunction

  // A segment cannot pass a pulse narrower than half its least delay (two NANDs and the tap
  // stage). This is the model's own rule, not a measured figure.
  function automatic real segment_shortest_ps();
    return 0.5 * (t0_ps < t0_fall_ps ? t0_ps : t0_fall_ps);
  endfunction

  // Trims move both edges alike
  function automatic void shift_line_ps(real shift_ps);
    t0_ps += shift_ps;
    t0_fall_ps += shift_ps;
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
