// One segment at coarse 0, fine 127, with one pulse of chosen width
module pulse_tb;
  import bhitti_model_pkg::*;

  logic in = 1'b0;
  logic start_high = 1'b0;
  wire out;
  logic [14:0] coarse = '0;
  logic [126:0] fine = '1;
  real width_ps = 400.0;
  real out_rise_ps = -1.0;
  real out_fall_ps = -1.0;
  real in_rise_ps = -1.0;
  real in_fall_ps = -1.0;

  segment_model u_seg (.in(in), .coarse_therm(coarse), .fine_therm(fine), .out(out));

  always @(posedge out) out_rise_ps = $realtime;
  always @(negedge out) out_fall_ps = $realtime;

  initial begin
    t0_ps = 200.0;
    tc_ps = 100.0;
    bow = 0.0;
    t0_fall_ps = 200.0;
    tc_fall_ps = 100.0;
    bow_fall = 0.0;
    tf_ps = 1.5;
    tf_fall_ps = 0.5;
    void'($value$plusargs("tf_ps=%f", tf_ps));
    void'($value$plusargs("tf_fall_ps=%f", tf_fall_ps));
    void'($value$plusargs("width_ps=%f", width_ps));
    start_high = $test$plusargs("low_pulse");

    // A low pulse starts from a line that has settled high
    in = start_high;
    #2000;
    in = ~start_high;
    if (start_high) in_fall_ps = $realtime;
    else in_rise_ps = $realtime;
    #(width_ps);
    in = start_high;
    if (start_high) in_rise_ps = $realtime;
    else in_fall_ps = $realtime;
    #3000;

    $display("figure rise_delay_ps = %0.2f", out_rise_ps < 0.0 ? -1.0 : out_rise_ps - in_rise_ps);
    $display("figure fall_delay_ps = %0.2f", out_fall_ps < 0.0 ? -1.0 : out_fall_ps - in_fall_ps);
    $display("figure lost = %0d", u_seg.u_delay.lost);
    $finish;
  end

endmodule
